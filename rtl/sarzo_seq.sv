// Measurement sequencer of the Sarzo impedance monitor.
// One start runs a fixed schedule of about 7k clocks from a single time counter: wake,
// two settling periods of the stepped sine, a measure span that times four voltage zero
// crossings against the current crossings, then two equal oscillator counting windows on
// the held peak and on the reference. Each count is the sum of a rising-edge and a
// falling-edge counter in the fosc domain, read only after a guard span, and a restoring
// divider then forms zratio = 1024 Np / Nref.
`timescale 1ns / 1ps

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
  always_ff @(posedge clk or negedge rst_n) begin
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

  // Stepped sine: thermometer shift register and sign
  // The step index starts at 8, the crest, so that the start transient of an R-C load is
  // only -A cos(phi) e^(-t/tau). Level k of step s is s, 15 - s, s - 16 or 31 - s.
  logic [4:0] step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step  <= 5'd8;
      therm <= '0;
      sign  <= 1'b0;
    end else if (running && tick == 14'(SINE_START) - 14'd1) begin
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
    end else if (step_edge) begin
      therm <= '0;
      sign  <= 1'b0;
    end
  end

  // Analog controls
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en      <= 1'b0;
      pk_rst  <= 1'b1;
      pk_trk  <= 1'b0;
      osc_en  <= 1'b0;
      sel_ref <= 1'b0;
      gclk    <= 1'b0;
      el_rst  <= 1'b0;
      tail    <= '0;
    end else begin
      en      <= running && !finished;
      pk_rst  <= !running || tick < 14'(PEAK_RELEASE) - 14'd1;
      pk_trk  <= running && tick >= 14'(MEASURE) - 14'd1 && tick < 14'(MEASURE_END) - 14'd1;
      osc_en  <= running && tick >= 14'(MEASURE_END) - 14'd1 && tick < 14'(NREF_READ);
      sel_ref <= running && tick >= 14'(NP_READ) - 14'd1 && tick < 14'(NREF_READ);
      gclk    <= running && tick[3] && tick >= 14'(GUARD_START) && tick < 14'(GUARD_STOP);

      // Electrode return: closed in Wake and from one clock after the sine stops, open
      // from one clock before the first step, and held RETURN_TAIL clocks after en falls.
      if (running && finished)
        tail <= 5'(RETURN_TAIL);
      else if (tail != '0)
        tail <= tail - 5'd1;
      el_rst  <= (running && (tick < 14'(SINE_START) - 14'd2 || tick >= 14'(SINE_STOP)))
                 || (running && finished) || tail > 5'd1;
    end
  end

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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seen      <= 1'b0;
      found     <= '0;
      delay_sum <= '0;
    end else if (start && !running) begin
      seen      <= 1'b0;
      found     <= '0;
      delay_sum <= '0;
    end else if (in_window) begin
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
      np_rise        <= '0;
      nref_rise      <= '0;
    end else begin
      np_sync_rise   <= {np_sync_rise[0], np_window};
      nref_sync_rise <= {nref_sync_rise[0], nref_window};
      if (np_sync_rise[1] && np_rise != '1)
        np_rise <= np_rise + 12'd1;
      if (nref_sync_rise[1] && nref_rise != '1)
        nref_rise <= nref_rise + 12'd1;
    end
  end

  always_ff @(negedge fosc or negedge count_rst_n) begin
    if (!count_rst_n) begin
      np_sync_fall   <= '0;
      nref_sync_fall <= '0;
      np_fall        <= '0;
      nref_fall      <= '0;
    end else begin
      np_sync_fall   <= {np_sync_fall[0], np_window};
      nref_sync_fall <= {nref_sync_fall[0], nref_window};
      if (np_sync_fall[1] && np_fall != '1)
        np_fall <= np_fall + 12'd1;
      if (nref_sync_fall[1] && nref_fall != '1)
        nref_fall <= nref_fall + 12'd1;
    end
  end

  wire [12:0] np_count   = 13'(np_rise) + 13'(np_fall);
  wire [12:0] nref_count = 13'(nref_rise) + 13'(nref_fall);
  wire        count_full = np_rise == '1 || np_fall == '1 || nref_rise == '1 || nref_fall == '1;

  // Results
  logic [4:0]  div_step;
  logic [23:0] remainder;
  logic [12:0] quotient;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      np           <= '0;
      nref         <= '0;
      phase        <= '0;
      zratio       <= '0;
      done         <= 1'b0;
      busy         <= 1'b0;
      ovr          <= 1'b0;
      nozc         <= 1'b0;
      done_pending <= 1'b0;
      finished     <= 1'b0;
      div_step     <= '0;
      remainder    <= '0;
      quotient     <= '0;
    end else if (start && !running) begin
      done         <= 1'b0;
      busy         <= 1'b1;
      finished     <= 1'b0;
      done_pending <= 1'b0;
    end else if (running) begin
      if (tick == 14'(NP_READ))
        np <= np_count;
      if (tick == 14'(NREF_READ)) begin
        nref         <= nref_count;
        phase        <= delay_sum - 12'sd2;
        nozc         <= found != 4'hf;
        done_pending <= 1'b1;
        div_step     <= 5'd13;
        remainder    <= {11'd0, np};
        quotient     <= '0;
      end

      // Restoring division, one quotient bit a clock: 8 Np / 8 Nref scaled by 1024
      if (done_pending && !finished) begin
        if (div_step != 0) begin
          if ({remainder[22:0], 1'b0} >= 24'({nref, 3'd0})) begin
            remainder <= {remainder[22:0], 1'b0} - 24'({nref, 3'd0});
            quotient  <= {quotient[11:0], 1'b1};
          end else begin
            remainder <= {remainder[22:0], 1'b0};
            quotient  <= {quotient[11:0], 1'b0};
          end
          div_step <= div_step - 5'd1;
        end else begin
          zratio   <= quotient;
          ovr      <= nref == 0 || 17'(np) * 17'd2 >= 17'(nref) * 17'd9 || count_full;
          done     <= 1'b1;
          busy     <= 1'b0;
          finished <= 1'b1;
        end
      end
    end
  end

endmodule
