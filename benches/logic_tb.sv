// Self-checking bench of the sequencer around the real-number core model.
// Each case runs whole measurements from reset and checks the results against the load, or
// for a bad input, the state and flag it must end in. The model runs with its built-in
// typical parameters, since the checks are on the sequencer's behaviour, not on a corner.
`timescale 1ns / 1ps

module logic_tb;

  localparam real PI = 3.14159265358979;
  // The whole-circuit harness raises start 0.2 us after clock 4, and done follows clock 6996,
  // so done comes 6992 clocks after the edge before start.
  localparam int  DONE_CLOCK = 6992;
  localparam int  PHASE_TOLERANCE = 41;   // 0.02 pi rad in units of pi/2048
  localparam real ZMAG_TOLERANCE = 0.08;

  logic        clk = 1'b0, clock_run = 1'b1, rst_n = 1'b0, start = 1'b0;
  logic        en, sign, el_rst, pk_rst, pk_trk, sel_ref, osc_en, gclk, comp, fosc;
  logic [7:0]  therm;
  logic [12:0] zratio, np, nref;
  logic [11:0] phase;
  logic        done, busy, ovr, nozc;

  real  vdd = 1.8, iin = 1e-6, vref = 0.1;
  real  vel, iel, gel, el_limit, hold;
  real  r_ohm = 10e3, c_farad = 16.3e-9, rs_ohm = 0.0;
  logic open = 1'b0, short = 1'b0, discharge = 1'b1;

  sarzo_seq seq (
    .clk, .rst_n, .start, .comp, .fosc, .en, .therm, .sign, .el_rst, .pk_rst, .pk_trk,
    .sel_ref, .osc_en, .gclk, .zratio, .phase, .np, .nref, .done, .busy, .ovr, .nozc
  );

  sarzo_core_model core (
    .vdd, .iin, .vref, .vel, .gclk, .en, .therm, .sign, .el_rst, .pk_rst, .pk_trk,
    .sel_ref, .osc_en, .iel, .gel, .el_limit, .hold, .comp, .fosc
  );

  electrode_model electrode (
    .iel, .gel, .el_limit, .r_ohm, .c_farad, .rs_ohm, .open, .short, .discharge, .vel
  );

  // 1 MHz clock, rising at 1, 2, 3 ... us, held low while clock_run is low
  initial begin
    #500;
    forever begin
      #500 clk = clock_run ? ~clk : 1'b0;
    end
  end

  int failures = 0, checks = 0;
  int clocks = 0, start_clock = 0, done_clock = -1;

  always @(posedge clk) clocks++;
  always @(posedge done) done_clock = clocks - start_clock;

  task automatic check(input string name, input bit ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", name);
    end
  endtask

  // |Z| and lag of the load that is set
  function automatic real load_zmag();
    real omega = 2.0 * PI * 1e6 / 1024.0;
    if (r_ohm <= 0.0)
      return 1.0 / (omega * c_farad);
    return r_ohm / $sqrt(1.0 + (omega * r_ohm * c_farad) ** 2);
  endfunction

  function automatic real load_lag();
    real omega = 2.0 * PI * 1e6 / 1024.0;
    if (r_ohm <= 0.0)
      return PI / 2.0;
    return $atan(omega * r_ohm * c_farad);
  endfunction

  task automatic set_load(input real zmag, input real lag);
    r_ohm   = sarzo_load_pkg::load_r(zmag, lag);
    c_farad = sarzo_load_pkg::load_c(zmag, lag);
    open    = 1'b0;
    short   = 1'b0;
  endtask

  task automatic reset_sequencer();
    @(posedge clk);
    #200 rst_n = 1'b0;
    discharge = 1'b1;
    #2000 rst_n = 1'b1;
    discharge = 1'b0;
  endtask

  task automatic pulse_start();
    @(posedge clk);
    #200 start = 1'b1;
    start_clock = clocks;
    done_clock = -1;
    #1000 start = 1'b0;
  endtask

  task automatic wait_done(input int limit);
    fork
      wait (done === 1'b1);
      repeat (limit) @(posedge clk);
    join_any
    disable fork;
    repeat (2) @(posedge clk);
  endtask

  task automatic measurement();
    pulse_start();
    wait_done(8000);
  endtask

  // results against the load within the specification's limits
  task automatic check_result(input string name);
    real zmag = load_zmag(), lag = load_lag();
    real want_ratio = zmag / 10e3 * 1024.0;
    int  want_phase = $rtoi(lag / PI * 2048.0 + 0.5);
    $display("%s: |Z| %0.0f Ohm lag %0.4f pi, zratio %0d (%0.1f), phase %0d (%0d), ovr %0d nozc %0d done clock %0d",
             name, zmag, lag / PI, zratio, want_ratio, $signed(phase), want_phase, ovr, nozc, done_clock);
    check({name, ": done on its clock"}, done === 1'b1 && done_clock == DONE_CLOCK);
    check({name, ": no flag"}, ovr === 1'b0 && nozc === 1'b0);
    check({name, ": |Z| within 8%"}, zratio >= want_ratio * (1.0 - ZMAG_TOLERANCE)
                                     && zratio <= want_ratio * (1.0 + ZMAG_TOLERANCE));
    check({name, ": phase within 0.02 pi rad"}, $signed(phase) >= want_phase - PHASE_TOLERANCE
                                              && $signed(phase) <= want_phase + PHASE_TOLERANCE);
    check({name, ": idle after done"}, busy === 1'b0 && en === 1'b0);
  endtask

  logic [12:0] first_zratio;
  logic [11:0] first_phase;

  initial begin
    // lags at the reference magnitude
    set_load(7.07e3, 0.0);
    reset_sequencer();
    measurement();
    check_result("lag 0");

    set_load(7.07e3, PI / 4.0);
    reset_sequencer();
    measurement();
    check_result("lag pi/4");
    first_zratio = zratio;
    first_phase  = phase;

    set_load(7.07e3, PI / 2.0);
    reset_sequencer();
    measurement();
    check_result("lag pi/2");

    // magnitudes at the ends of the range, and over it
    set_load(5e3, PI / 4.0);
    reset_sequencer();
    measurement();
    check_result("5 kOhm");

    set_load(40e3, PI / 4.0);
    reset_sequencer();
    measurement();
    check_result("40 kOhm");

    set_load(50e3, PI / 4.0);
    reset_sequencer();
    measurement();
    $display("50 kOhm: zratio %0d ovr %0d nozc %0d done clock %0d", zratio, ovr, nozc, done_clock);
    check("50 kOhm: done on its clock", done === 1'b1 && done_clock == DONE_CLOCK);
    check("50 kOhm: ovr", ovr === 1'b1);

    // two measurements back to back on a capacitor, which keeps what the first leaves
    set_load(7.07e3, PI / 2.0);
    reset_sequencer();
    measurement();
    check_result("capacitor, first");
    measurement();
    check_result("capacitor, second");

    // open electrode: el runs into its compliance limit, and the held peak is over range
    set_load(7.07e3, PI / 4.0);
    open = 1'b1;
    reset_sequencer();
    measurement();
    $display("open: zratio %0d ovr %0d nozc %0d done clock %0d", zratio, ovr, nozc, done_clock);
    check("open: done on its clock", done === 1'b1 && done_clock == DONE_CLOCK);
    check("open: ovr", ovr === 1'b1);

    // shorted electrode: no voltage, so no crossing and no peak
    set_load(7.07e3, PI / 4.0);
    short = 1'b1;
    reset_sequencer();
    measurement();
    $display("short: zratio %0d np %0d nref %0d ovr %0d nozc %0d done clock %0d", zratio, np, nref, ovr, nozc, done_clock);
    check("short: done on its clock", done === 1'b1 && done_clock == DONE_CLOCK);
    check("short: nozc", nozc === 1'b1);
    check("short: zratio near zero", zratio < 13'd16);

    // no input current: no sine, no oscillator, so no crossing and no reference count
    set_load(7.07e3, PI / 4.0);
    iin = 0.0;
    reset_sequencer();
    measurement();
    $display("no iin: nref %0d ovr %0d nozc %0d done clock %0d", nref, ovr, nozc, done_clock);
    check("no iin: done on its clock", done === 1'b1 && done_clock == DONE_CLOCK);
    check("no iin: nozc", nozc === 1'b1);
    check("no iin: ovr on an empty reference count", ovr === 1'b1 && nref == 13'd0);
    iin = 1e-6;

    // start while busy is ignored
    set_load(7.07e3, PI / 4.0);
    reset_sequencer();
    pulse_start();
    repeat (3000) @(posedge clk);
    #200 start = 1'b1;
    #1000 start = 1'b0;
    wait_done(8000);
    check_result("start while busy");
    check("start while busy: same results as alone", zratio == first_zratio && phase == first_phase);

    // reset in the middle of Measure: everything idle and off, then a clean measurement
    reset_sequencer();
    pulse_start();
    repeat (3000) @(posedge clk);
    #200 rst_n = 1'b0;
    #2000;
    check("reset in Measure: idle", busy === 1'b0 && done === 1'b0 && en === 1'b0);
    check("reset in Measure: sine off", therm === 8'd0 && pk_trk === 1'b0 && osc_en === 1'b0);
    check("reset in Measure: results cleared", zratio === 13'd0 && phase === 12'd0 && ovr === 1'b0 && nozc === 1'b0);
    #20000;
    check("reset in Measure: no electrode current", iel == 0.0);
    rst_n = 1'b1;
    measurement();
    check_result("after reset in Measure");

    // clock stopped in Measure: the guard turns the mirrors off while the sequencer waits
    reset_sequencer();
    pulse_start();
    repeat (3000) @(posedge clk);
    clock_run = 1'b0;
    #20000;
    check("clock stopped: no electrode current after 20 us", iel == 0.0);
    check("clock stopped: still busy, not done", busy === 1'b1 && done === 1'b0);
    #30000;
    check("clock stopped: no electrode current after 50 us", iel == 0.0);
    clock_run = 1'b1;
    wait_done(8000);
    $display("clock stopped: done %0d after restart, zratio %0d phase %0d ovr %0d nozc %0d",
             done, zratio, $signed(phase), ovr, nozc);
    check("clock stopped: done after the clock returns", done === 1'b1);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
