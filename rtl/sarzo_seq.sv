// Measurement sequencer of the Sarzo impedance monitor.
// One start runs a fixed schedule of about 7k clocks from a single time counter: wake,
// two settling periods of the stepped sine, a measure span that times four voltage zero
// crossings against the current crossings, then two equal oscillator counting windows on
// the held peak and on the reference. Each count is the sum of a rising-edge and a
// falling-edge counter in the fosc domain, read only after a guard span, and a restoring
// divider then forms zratio = 1024 Np / Nref. The counters and result registers sit behind
// the kit's clock gates (sky130_fd_sc_hd__dlclkp_1), so that each group is clocked only
// while it can change.
`timescale 1ns / 1ns

module sarzo_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        comp,
  input  logic        fosc,
  output logic        en,
  output logic [7:0]  therm,
  output logic        sign,
  output logic        el_rst,
  output logic        pk_rst,
  output logic        pk_trk,
  output logic        sel_ref,
  output logic        osc_en,
  output logic        gclk,
  output logic [12:0] zratio,
  output logic [11:0] phase,
  output logic [12:0] np,
  output logic [12:0] nref,
  output logic        done,
  output logic        busy,
  output logic        ovr,
  output logic        nozc
);

  // Schedule, in clocks from start
  localparam int SINE_START   = 128;
  localparam int MEASURE      = 2176;
  localparam int PEAK_RELEASE = MEASURE + 512;
  localparam int MEASURE_END  = MEASURE + 2304;
  localparam int SINE_STOP    = MEASURE_END + 256;
  localparam int NP_OPEN      = SINE_STOP + 32;
  localparam int NP_CLOSE     = NP_OPEN + 1024;
  localparam int NP_READ      = NP_CLOSE + 64;
  localparam int NREF_OPEN    = NP_READ + 32;
  localparam int NREF_CLOSE   = NREF_OPEN + 1024;
  localparam int NREF_READ    = NREF_CLOSE + 64;
  // The oscillator is told to stop 48 clocks after the last window closes, when both
  // synchronisers have long shut the counters, and stops on its next falling edge, at most
  // one period (13.3 us at 75 kHz) later, still ahead of the read.
  localparam int OSC_STOP     = NREF_READ - 16;
  // The guard clock runs only while the output mirrors may carry the sine: from the start
  // of Wake, because the guard turns the mirrors off 12 us after en without an edge and they
  // need Wake to reach their standby current, to 64 clocks after the last step. It is 1/16
  // of the clock, and the guard takes charge on both of its edges.
  localparam int GUARD_START  = 0;
  localparam int GUARD_STOP   = SINE_STOP + 64;
  localparam int WINDOW_LEAD  = 64;
  localparam int WINDOW_LAG   = 320;
  // The count is taken from the tick one clock before the capture edge, so of the
  // synchroniser's two clocks only one is left to take off.
  localparam int CAPTURE_LAG  = 1;
  // The electrode return switch stays closed this long after en falls, so that it takes
  // the charge of the output mirrors going off.
  localparam int RETURN_TAIL  = 16;

  logic [13:0] tick;
  logic [4:0]  tail;
  logic        running, finished, done_pending;

  // Time counter
  logic tick_clk;

  sky130_fd_sc_hd__dlclkp_1 tick_gate (.CLK(clk), .GATE(start || running), .GCLK(tick_clk));

  always_ff @(posedge tick_clk or negedge rst_n) begin
    if (!rst_n) begin
      tick    <= '0;
      running <= 1'b0;
    end else if (start && !running) begin
      tick    <= '0;
      running <= 1'b1;
    end else if (running && finished) begin
      running <= 1'b0;
    end else if (running) begin
      tick <= tick + 14'd1;
    end
  end

  wire sine_on = running && tick >= 14'(SINE_START) && tick < 14'(SINE_STOP);
  wire step_edge = sine_on && tick[4:0] == 5'd31;
  wire sine_begin = running && tick == 14'(SINE_START) - 14'd1;

  // Stepped sine: thermometer shift register and sign
  // The step index starts at 8, the crest, so that the start transient of an R-C load is
  // only -A cos(phi) e^(-t/tau). Level k of step s is s, 15 - s, s - 16 or 31 - s.
  logic [4:0] step;
  logic       step_clk;

  sky130_fd_sc_hd__dlclkp_1 step_gate (.CLK(clk), .GATE(sine_begin || step_edge), .GCLK(step_clk));

  always_ff @(posedge step_clk or negedge rst_n) begin
    if (!rst_n) begin
      step  <= 5'd8;
      therm <= '0;
      sign  <= 1'b0;
    end else if (sine_begin) begin
      step  <= 5'd8;
      therm <= 8'hff;
      sign  <= 1'b1;
    end else if (step_edge && tick != 14'(SINE_STOP) - 14'd1) begin
      step <= step + 5'd1;
      case (step[3:0] + 4'd1)
        4'd0:    sign <= ~sign;
        4'd8:    ;
        default: therm <= (step[3:0] + 4'd1 < 4'd8) ? {therm[6:0], 1'b1} : {1'b0, therm[7:1]};
      endcase
    end else begin
      therm <= '0;
      sign  <= 1'b0;
    end
  end

  // Analog controls
  logic osc_run, osc_hold;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en      <= 1'b0;
      pk_rst  <= 1'b1;
      pk_trk  <= 1'b0;
      osc_run <= 1'b0;
      sel_ref <= 1'b0;
      gclk    <= 1'b0;
      el_rst  <= 1'b0;
    end else begin
      en      <= running && !finished;
      pk_rst  <= !running || tick < 14'(PEAK_RELEASE) - 14'd1;
      pk_trk  <= running && tick >= 14'(MEASURE) - 14'd1 && tick < 14'(MEASURE_END) - 14'd1;
      osc_run <= running && tick >= 14'(MEASURE_END) - 14'd1 && tick < 14'(OSC_STOP);
      sel_ref <= running && tick >= 14'(NP_READ) - 14'd1 && tick < 14'(NREF_READ);
      gclk    <= running && tick[3] && tick >= 14'(GUARD_START) && tick < 14'(GUARD_STOP);

      // Electrode return: closed in Wake and from one clock after the sine stops, open
      // from one clock before the first step, and held RETURN_TAIL clocks after en falls.
      el_rst  <= (running && (tick < 14'(SINE_START) - 14'd2 || tick >= 14'(SINE_STOP)))
                 || (running && finished) || tail > 5'd1;
    end
  end

  // Oscillator stop
  // osc_en falls only after a falling fosc edge, because an oscillator stopped at a random
  // point of its period can cut a pulse short and leave a runt on fosc. The hold clears
  // while en is low, which reset brings low too, in case fosc has stopped high.
  always_ff @(negedge fosc or negedge en)
    if (!en)               osc_hold <= 1'b0;
    else                   osc_hold <= osc_run;

  assign osc_en = osc_run || osc_hold;

  // Return tail counter
  logic tail_clk;

  sky130_fd_sc_hd__dlclkp_1 tail_gate (
    .CLK(clk), .GATE((running && finished) || tail != '0), .GCLK(tail_clk)
  );

  always_ff @(posedge tail_clk or negedge rst_n)
    if (!rst_n)                   tail <= '0;
    else if (running && finished) tail <= 5'(RETURN_TAIL);
    else                          tail <= tail - 5'd1;

  // Comparator synchroniser
  logic [2:0] comp_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) comp_sync <= '0;
    else        comp_sync <= {comp_sync[1:0], comp};
  end

  wire comp_rise = comp_sync[1] && !comp_sync[2];
  wire comp_fall = !comp_sync[1] && comp_sync[2];

  // Edge windows around the current crossings at Measure +256, +768, +1280 and +1792
  // The crossing times are 512 apart and alternate falling, rising, falling, rising.
  wire [13:0] since_measure = tick - 14'(MEASURE + 256 - WINDOW_LEAD);
  wire [1:0]  crossing      = since_measure[10:9];
  wire [9:0]  offset        = {1'b0, since_measure[8:0]};
  wire        in_window     = running && tick >= 14'(MEASURE + 256 - WINDOW_LEAD)
                              && since_measure < 14'd2048 && offset < 10'(WINDOW_LEAD + WINDOW_LAG);

  logic        seen;
  logic [3:0]  found;
  logic signed [11:0] delay_sum;
  logic        edge_clk;

  sky130_fd_sc_hd__dlclkp_1 edge_gate (
    .CLK(clk), .GATE((start && !running) || in_window), .GCLK(edge_clk)
  );

  always_ff @(posedge edge_clk or negedge rst_n) begin
    if (!rst_n) begin
      seen      <= 1'b0;
      found     <= '0;
      delay_sum <= '0;
    end else if (start && !running) begin
      seen      <= 1'b0;
      found     <= '0;
      delay_sum <= '0;
    end else begin
      if (offset == 10'd0)
        seen <= 1'b0;
      if ((offset == 10'd0 || !seen) && (crossing[0] ? comp_rise : comp_fall)) begin
        seen            <= 1'b1;
        found[crossing] <= 1'b1;
        delay_sum       <= delay_sum + 12'(signed'({2'b00, offset})) - 12'(WINDOW_LEAD + CAPTURE_LAG);
      end
    end
  end

  // Edge counters in the fosc domain
  // Each window is brought into each edge's domain by two flops, and the counters clear
  // asynchronously from a clk-domain register, so no count is read while it can still
  // change. Counting both edges gives half-period resolution.
  logic np_window, nref_window, count_clear;
  logic [1:0]  np_sync_rise, nref_sync_rise, np_sync_fall, nref_sync_fall;
  logic [11:0] np_rise, nref_rise, np_fall, nref_fall;
  logic        np_rise_clk, nref_rise_clk, np_fall_clk, nref_fall_clk;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      np_window   <= 1'b0;
      nref_window <= 1'b0;
      count_clear <= 1'b1;
    end else begin
      np_window   <= running && tick >= 14'(NP_OPEN) - 14'd1 && tick < 14'(NP_CLOSE) - 14'd1;
      nref_window <= running && tick >= 14'(NREF_OPEN) - 14'd1 && tick < 14'(NREF_CLOSE) - 14'd1;
      count_clear <= start && !running;
    end
  end

  wire count_rst_n = rst_n && !count_clear;

  always_ff @(posedge fosc or negedge count_rst_n) begin
    if (!count_rst_n) begin
      np_sync_rise   <= '0;
      nref_sync_rise <= '0;
    end else begin
      np_sync_rise   <= {np_sync_rise[0], np_window};
      nref_sync_rise <= {nref_sync_rise[0], nref_window};
    end
  end

  always_ff @(negedge fosc or negedge count_rst_n) begin
    if (!count_rst_n) begin
      np_sync_fall   <= '0;
      nref_sync_fall <= '0;
    end else begin
      np_sync_fall   <= {np_sync_fall[0], np_window};
      nref_sync_fall <= {nref_sync_fall[0], nref_window};
    end
  end

  // A counter is clocked only from the fosc edge after its synchronised window opens to the
  // one on which it closes. The falling-edge counters take the falling edges of a gated
  // fosc rather than gating an inverted fosc, so that every gate's latch is open while the
  // oscillator idles low and takes the reset value of its window.
  sky130_fd_sc_hd__dlclkp_1 np_rise_gate (.CLK(fosc), .GATE(np_sync_rise[1]), .GCLK(np_rise_clk));
  sky130_fd_sc_hd__dlclkp_1 nref_rise_gate (.CLK(fosc), .GATE(nref_sync_rise[1]), .GCLK(nref_rise_clk));
  sky130_fd_sc_hd__dlclkp_1 np_fall_gate (.CLK(fosc), .GATE(np_sync_fall[1]), .GCLK(np_fall_clk));
  sky130_fd_sc_hd__dlclkp_1 nref_fall_gate (.CLK(fosc), .GATE(nref_sync_fall[1]), .GCLK(nref_fall_clk));

  always_ff @(posedge np_rise_clk or negedge count_rst_n)
    if (!count_rst_n)         np_rise <= '0;
    else if (np_rise != '1)   np_rise <= np_rise + 12'd1;

  always_ff @(posedge nref_rise_clk or negedge count_rst_n)
    if (!count_rst_n)         nref_rise <= '0;
    else if (nref_rise != '1) nref_rise <= nref_rise + 12'd1;

  always_ff @(negedge np_fall_clk or negedge count_rst_n)
    if (!count_rst_n)         np_fall <= '0;
    else if (np_fall != '1)   np_fall <= np_fall + 12'd1;

  always_ff @(negedge nref_fall_clk or negedge count_rst_n)
    if (!count_rst_n)         nref_fall <= '0;
    else if (nref_fall != '1) nref_fall <= nref_fall + 12'd1;

  wire [12:0] np_count   = 13'(np_rise) + 13'(np_fall);
  wire [12:0] nref_count = 13'(nref_rise) + 13'(nref_fall);
  wire        count_full = np_rise == '1 || np_fall == '1 || nref_rise == '1 || nref_fall == '1;

  // Reads, division and status
  logic [4:0]  div_step;
  logic [23:0] remainder;
  logic [12:0] quotient;

  wire np_read     = running && tick == 14'(NP_READ);
  wire nref_read   = running && tick == 14'(NREF_READ);
  wire dividing    = running && done_pending && !finished;
  wire divide_step = dividing && div_step != 0;
  wire divide_end  = dividing && div_step == 0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done         <= 1'b0;
      busy         <= 1'b0;
      done_pending <= 1'b0;
      finished     <= 1'b0;
    end else if (start && !running) begin
      done         <= 1'b0;
      busy         <= 1'b1;
      done_pending <= 1'b0;
      finished     <= 1'b0;
    end else if (nref_read) begin
      done_pending <= 1'b1;
    end else if (divide_end) begin
      done         <= 1'b1;
      busy         <= 1'b0;
      finished     <= 1'b1;
    end
  end

  // Results, each group clocked only on the edge that loads it
  logic np_clk, nref_clk, divide_clk, ratio_clk;

  sky130_fd_sc_hd__dlclkp_1 np_gate (.CLK(clk), .GATE(np_read), .GCLK(np_clk));
  sky130_fd_sc_hd__dlclkp_1 nref_gate (.CLK(clk), .GATE(nref_read), .GCLK(nref_clk));
  sky130_fd_sc_hd__dlclkp_1 divide_gate (.CLK(clk), .GATE(nref_read || divide_step), .GCLK(divide_clk));
  sky130_fd_sc_hd__dlclkp_1 ratio_gate (.CLK(clk), .GATE(divide_end), .GCLK(ratio_clk));

  always_ff @(posedge np_clk or negedge rst_n)
    if (!rst_n) np <= '0;
    else        np <= np_count;

  always_ff @(posedge nref_clk or negedge rst_n) begin
    if (!rst_n) begin
      nref  <= '0;
      phase <= '0;
      nozc  <= 1'b0;
    end else begin
      nref  <= nref_count;
      phase <= delay_sum - 12'sd2;
      nozc  <= found != 4'hf;
    end
  end

  // Restoring division, one quotient bit a clock: 8 Np / 8 Nref scaled by 1024
  always_ff @(posedge divide_clk or negedge rst_n) begin
    if (!rst_n) begin
      div_step  <= '0;
      remainder <= '0;
      quotient  <= '0;
    end else if (nref_read) begin
      div_step  <= 5'd13;
      remainder <= {11'd0, np};
      quotient  <= '0;
    end else begin
      if ({remainder[22:0], 1'b0} >= 24'({nref, 3'd0})) begin
        remainder <= {remainder[22:0], 1'b0} - 24'({nref, 3'd0});
        quotient  <= {quotient[11:0], 1'b1};
      end else begin
        remainder <= {remainder[22:0], 1'b0};
        quotient  <= {quotient[11:0], 1'b0};
      end
      div_step <= div_step - 5'd1;
    end
  end

  always_ff @(posedge ratio_clk or negedge rst_n) begin
    if (!rst_n) begin
      zratio <= '0;
      ovr    <= 1'b0;
    end else begin
      zratio <= quotient;
      ovr    <= nref == 0 || 17'(np) * 17'd2 >= 17'(nref) * 17'd9 || count_full;
    end
  end

endmodule
