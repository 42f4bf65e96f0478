// Clock count of done for the whole-circuit harness's clock, reset and start.
`timescale 1ns / 1ps

module seq_done_tb;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, comp = 1'b0, fosc = 1'b0;
  logic en, sign, el_rst, pk_rst, pk_trk, sel_ref, osc_en, gclk, done, busy, ovr, nozc;
  logic [7:0]  therm;
  logic [12:0] zratio, np, nref;
  logic [11:0] phase;

  sarzo_seq dut (.*);

  // rising edges at 1, 2, 3 ... us, reset released at 2.2 us, start from 4.2 to 5.2 us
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

  // a crossing every 512 us after the sine starts and a 200 kHz oscillator while enabled
  always @(sign) comp <= #128000 sign;
  always #2500 fosc = osc_en ? ~fosc : 1'b0;

  integer clocks = 0;
  always @(posedge clk) clocks <= clocks + 1;

  initial begin
    @(posedge done);
    #1 $display("done on clock %0d", clocks);
    $finish;
  end

  initial begin
    #20ms $display("done never rose");
    $finish;
  end
endmodule
