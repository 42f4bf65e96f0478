// Sequencer around the core model: one measurement for each line of +loads=FILE
`timescale 1ns / 1ps

module model_tb;

  parameter real STEP_NS = 250.0;

  logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0;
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

  sarzo_core_model #(.STEP_NS(STEP_NS)) core (
    .vdd, .iin, .vref, .vel, .gclk, .en, .therm, .sign, .el_rst, .pk_rst, .pk_trk,
    .sel_ref, .osc_en, .iel, .gel, .el_limit, .hold, .comp, .fosc
  );

  electrode_model #(.STEP_NS(STEP_NS)) electrode (
    .iel, .gel, .el_limit, .r_ohm, .c_farad, .rs_ohm, .open, .short, .discharge, .vel
  );

  // 1 MHz clock, rising at 1, 2, 3 ... us as in the whole-circuit harness
  initial begin
    #500;
    forever #500 clk = ~clk;
  end

  // Loads
  // Each line: label mode a b rs_ohm [iin_a]. Mode rc takes a = R and b = C (R 0 leaves the
  // capacitor alone), zl takes a = |Z| and b = the lag in rad, and open and short ignore both.
  string loads_path, line, label, mode;
  int    handle, fields, base, done_cycle;
  real   iin_line, first, second;

  initial begin
    if (!$value$plusargs("loads=%s", loads_path))
      $fatal(1, "model_tb: no +loads=FILE");
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("vref=%f", vref));
    handle = $fopen(loads_path, "r");
    if (handle == 0)
      $fatal(1, "model_tb: cannot open %s", loads_path);

    while ($fgets(line, handle)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#")
        continue;
      fields = $sscanf(line, "%s %s %f %f %f %f", label, mode, first, second, rs_ohm, iin_line);
      if (fields < 5 || !(mode == "rc" || mode == "zl" || mode == "open" || mode == "short"))
        $fatal(1, "model_tb: cannot read load '%s'", line);
      r_ohm   = (mode == "zl") ? sarzo_load_pkg::load_r(first, second) : first;
      c_farad = (mode == "zl") ? sarzo_load_pkg::load_c(first, second) : second;
      iin   = (fields == 6) ? iin_line : 1e-6;
      open  = mode == "open";
      short = mode == "short";
      measure(label);
    end
    $fclose(handle);
    $finish;
  end

  // One measurement with the harness's timing from clock base: reset from base + 0.2 us to
  // base + 2.2 us, start from base + 4.2 us to base + 5.2 us
  task automatic measure(input string name);
    @(posedge clk);
    base = $rtoi($realtime / 1000.0 + 0.5);
    #200 rst_n = 1'b0;
    discharge = 1'b1;
    #2000 rst_n = 1'b1;
    discharge = 1'b0;
    #2000 start = 1'b1;
    #1000 start = 1'b0;
    done_cycle = -1;
    fork
      begin
        @(posedge done);
        done_cycle = $rtoi($realtime / 1000.0 + 0.5) - base;
      end
      begin
        repeat (8000) @(posedge clk);
      end
    join_any
    disable fork;
    repeat (4) @(posedge clk);
    $display("result %s zratio %0d phase %0d np %0d nref %0d ovr %0d nozc %0d done_clock %0d",
             name, zratio, $signed(phase), np, nref, ovr, nozc, done_cycle);
  endtask

endmodule
