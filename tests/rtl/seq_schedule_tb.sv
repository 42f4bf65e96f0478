// Directed check of the sequencer schedule against a behavioural electrode and oscillator.
`timescale 1ns / 1ps

module seq_schedule_tb;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, comp = 1'b0, fosc = 1'b0;
  logic en, sign, el_rst, pk_rst, pk_trk, sel_ref, osc_en, gclk, done, busy, ovr, nozc;
  logic [7:0]  therm;
  logic [12:0] zratio, np, nref;
  logic [11:0] phase;

  sarzo_seq dut (.*);

  always #500 clk = ~clk;

  // voltage crossings follow the current crossings after the lag
  real lag_us;
  real f_peak_hz, f_ref_hz;
  always @(sign) comp <= #(lag_us * 1000.0) sign;
  always begin
    #(0.5e9 / ((sel_ref === 1'b1) ? f_ref_hz : f_peak_hz));
    fosc = osc_en ? ~fosc : 1'b0;
  end

  integer passed = 0, failed = 0;

  task automatic check(input string name, input bit ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic run(input real lag, input real f_peak, input real f_ref);
    real expect_ratio;
    lag_us = lag;
    f_peak_hz = f_peak;
    f_ref_hz = f_ref;
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    wait (!done);
    wait (done);
    @(posedge clk);
    #10;
    expect_ratio = 1024.0 * f_peak / f_ref;
    $display("lag %0.1f us: phase %0d (%0.1f), zratio %0d (%0.1f), np %0d, nref %0d, ovr %b, nozc %b",
             lag, $signed(phase), 4.0 * lag, zratio, expect_ratio, np, nref, ovr, nozc);
    check("phase", $signed(phase) >= $rtoi(4.0 * lag) - 3 && $signed(phase) <= $rtoi(4.0 * lag) + 3);
    check("zratio", zratio >= $rtoi(expect_ratio * 0.99) - 2 && zratio <= $rtoi(expect_ratio * 1.01) + 2);
    check("nozc", nozc == 1'b0);
    check("ovr", ovr == (f_peak / f_ref >= 4.5));
    check("en low after done", en == 1'b0);
    repeat (20) @(posedge clk);
    #10;
    check("return switch open when idle", el_rst == 1'b0);
  endtask

  // the return switch is open whenever the sine drives el, closed through the counts,
  // and open again once idle
  always @(posedge clk) begin
    if (el_rst && (therm != 8'h00 || sign))
      check("return switch open while the sine runs", 1'b0);
    if (dut.running && (dut.tick == 14'(dut.NP_OPEN) || dut.tick == 14'(dut.NREF_CLOSE)))
      check("return switch closed while counting", el_rst == 1'b1);
    if (dut.running && dut.tick == 14'(dut.SINE_START) - 14'd8)
      check("return switch closed in wake", el_rst == 1'b1);
  end

  // the sine stops only on its negative crest, with no edge window open
  always @(negedge sign) if (therm == 8'h00 && busy && pk_trk) begin
    failed++;
    $display("FAIL sine stopped while tracking");
  end

  // each count is read 64 clocks after its window closes, the first with the oscillator
  // still running and the second with it stopped, and no count moves in the last 16 of
  // those clocks
  logic [12:0] np_late, nref_late;
  always @(posedge clk) begin
    if (dut.running && dut.tick == 14'(dut.NP_READ - 16)) np_late <= dut.np_count;
    if (dut.running && dut.tick == 14'(dut.NREF_READ - 16)) nref_late <= dut.nref_count;
    if (dut.running && dut.tick == 14'(dut.NP_READ)) begin
      check("np read after its guard", dut.NP_READ - dut.NP_CLOSE >= 64);
      check("np stable before read", dut.np_count == np_late);
      check("oscillator on at np read", osc_en == 1'b1);
    end
    if (dut.running && dut.tick == 14'(dut.NREF_READ)) begin
      check("nref read after its guard", dut.NREF_READ - dut.NREF_CLOSE >= 64);
      check("nref stable before read", dut.nref_count == nref_late);
      check("oscillator stopped at nref read", osc_en == 1'b0 && fosc == 1'b0);
      check("reference still selected at nref read", sel_ref == 1'b1);
      check("en high at nref read", en == 1'b1);
    end
  end

  // the oscillator stops only with fosc low, and not before the nref read
  always @(negedge osc_en) if (rst_n) begin
    check("fosc low as the oscillator stops", fosc == 1'b0);
    check("oscillator stops after its stop clock", dut.tick >= 14'(dut.OSC_STOP) || !dut.running);
  end

  initial begin
    lag_us = 0.0;
    f_peak_hz = 70.7e3;
    f_ref_hz = 200e3;
    #2000 rst_n = 1'b1;
    run(128.5, 141.4e3, 200e3);
    run(0.5, 120.0e3, 200e3);
    run(250.5, 200e3, 200e3);
    run(30.5, 800e3, 200e3);
    run(30.5, 920e3, 200e3);
    // 5 kOhm and the reference at the slowest corner's rates
    run(30.5, 37.5e3, 75e3);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
