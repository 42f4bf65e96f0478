// Outputs after an asynchronous reset applied with every other input unknown.
`timescale 1ns / 1ps

module seq_reset_tb;
  logic clk = 1'bx, rst_n = 1'b0, start = 1'bx, comp = 1'bx, fosc = 1'bx;
  logic en, sign, el_rst, pk_rst, pk_trk, sel_ref, osc_en, gclk, done, busy, ovr, nozc;
  logic [7:0]  therm;
  logic [12:0] zratio, np, nref;
  logic [11:0] phase;

  sarzo_seq dut (.*);

  // one bit a name, so every unknown bit can be listed
  localparam int WIDTH = 71;
  wire [WIDTH-1:0] outputs = {en, therm, sign, el_rst, pk_rst, pk_trk, sel_ref, osc_en, gclk,
                              zratio, phase, np, nref, done, busy, ovr, nozc};

  function automatic string bit_name(input int index);
    int position = WIDTH - 1 - index;
    if (position == 0)  return "en";
    if (position <= 8)  return $sformatf("therm[%0d]", 8 - position);
    if (position == 9)  return "sign";
    if (position == 10) return "el_rst";
    if (position == 11) return "pk_rst";
    if (position == 12) return "pk_trk";
    if (position == 13) return "sel_ref";
    if (position == 14) return "osc_en";
    if (position == 15) return "gclk";
    if (position <= 28) return $sformatf("zratio[%0d]", 28 - position);
    if (position <= 40) return $sformatf("phase[%0d]", 40 - position);
    if (position <= 53) return $sformatf("np[%0d]", 53 - position);
    if (position <= 66) return $sformatf("nref[%0d]", 66 - position);
    if (position == 67) return "done";
    if (position == 68) return "busy";
    if (position == 69) return "ovr";
    return "nozc";
  endfunction

  logic [WIDTH-1:0] unknown = '0;

  task automatic sample;
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown[i] = 1'b1;
  endtask

  // Comp and fosc stay unknown throughout, because an idle sequencer must not depend on
  // them. The clock starts low and start goes low before the reset is released.
  initial begin
    #5000;
    clk = 1'b0;
    start = 1'b0;
    repeat (2) begin
      #500 clk = 1'b1;
      #500 clk = 1'b0;
    end
    #200 rst_n = 1'b1;
    #300;
    repeat (8) begin
      sample();
      #500 clk = 1'b1;
      #100 sample();
      #400 clk = 1'b0;
    end
    sample();

    for (int i = WIDTH - 1; i >= 0; i--)
      if (unknown[i])
        $display("unknown after reset: %s", bit_name(i));
    $display("reset_unknowns = %0d", $countones(unknown));
    if (unknown != '0)
      $fatal(1, "outputs unknown after reset");
    $finish;
  end
endmodule
