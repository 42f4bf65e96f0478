// One whole measurement for the power report's switching activity, on the RTL or a netlist.
`timescale 1ns / 1ps

module power_tb;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, comp = 1'b0, fosc = 1'b0;
  wire en, sign, el_rst, pk_rst, pk_trk, sel_ref, osc_en, gclk, done, busy, ovr, nozc;
  wire [7:0]  therm;
  wire [12:0] zratio, np, nref;
  wire [11:0] phase;

  sarzo_seq dut (.*);

  // clock, reset and start as in seq_done_tb
  initial begin
    #1000;
    forever begin
      clk = 1'b1;
      #500 clk = 1'b0;
      #500;
    end
  end
  initial #2200 rst_n = 1'b1;
  initial begin
    #4200 start = 1'b1;
    #1000 start = 1'b0;
  end

  // crossings 128 us after the current's, and the oscillator at 100 kHz while enabled
  always @(sign) comp <= #128000 sign;
  always #5000 fosc = osc_en ? ~fosc : 1'b0;

  integer clocks = 0;
  always @(posedge clk) clocks <= clocks + 1;

  // The dump covers exactly start to done, because the power report averages over the
  // whole file. Depth 2 takes the cell pins of a netlist, which the report reads by name.
  string vcd;

  initial begin
    @(posedge start);
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(2, dut);
    end
    @(posedge done);
    #1 $display("done on clock %0d: zratio %0d phase %0d np %0d nref %0d ovr %b nozc %b",
                clocks, zratio, $signed(phase), np, nref, ovr, nozc);
    $finish;
  end

  initial begin
    #20ms $display("done never rose");
    $fatal(1, "no done");
  end
endmodule
