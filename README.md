# Sarzo

Sarzo is a microwatt electrode-impedance monitor for an implantable stimulator, on SKY130. It
drives a 10 uA stepped sine current at 977 Hz into the electrode, and reports the magnitude and
phase of the electrode-tissue impedance from a peak detector, a zero-crossing comparator and a
V-to-I converter that times a relaxation oscillator. The sine needs no ROM or DAC: a 1 uA input
current is copied by an array of matched units and steered in thermometer order, so the output
steps through 10 uA x sin((k + 1/2) pi/16). A SystemVerilog sequencer runs one measurement in
7.0 ms and reports |Z| = zratio / 1024 x 10 kOhm and the voltage lag in pi rad = phase / 2048.

```
            iin (1 uA)                                  el ----- electrode (R || C) ---- vmid
               |                                        |
        +------v-------+   therm[7:0], sign   +---------+---------+
        |  sine_array  |--------------------->|    sine_unfold    |  1:10 source and sink,
        |  100-unit    |   b0..b7, taps       |  steering, sign   |  standby-biased
        +--------------+                      +---------+---------+
               | itap                            mir_on |
        +------v-------+                      +---------+---------+
        |     bias     | vbp, vbn             |     clk_guard     |<-- gclk
        +--------------+                      +-------------------+
                                 el
                 +---------------+----------------+
                 |                                |
        +--------v--------+              +--------v--------+
        |    peak_det     |--hold--+     |     zc_comp     |--comp--+
        +-----------------+        |     +-----------------+        |
                          vref --+ |                                |
                        +--------v-v------+   ichg, idis   +--------v--------+
                        |       v2i       |--------------->|    relax_osc    |--fosc--+
                        +-----------------+                +-----------------+        |
                                                                                      |
        sarzo_seq (RTL): sequence, thermometer shift register, edge windows, <--------+
                         Np and Nref counters, divider -> zratio, phase, ovr, nozc
```

## Results

Every figure below comes from the CI run of `make test` on a clean clone of commit c50c769,
which ran `signoff run` on `signoff/sarzo.toml` and `signoff/sine_array.toml` (both SIGNOFF
PASS), unless it names another run. The unit array `sine_array` is simulated as extracted
from its layout in every bench, and every other block as its schematic with estimated wire
loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, high resistors and
capacitors) and ff_hot (ff, 1.9 V, 70 C, low resistors and capacitors). The whole-circuit runs
simulate every analog block as transistors, with the sequencer RTL in Icarus through
ngspice's d_cosim, for one complete measurement of 7.05 ms. The datasheet
(`doc/datasheet.rst`) holds the full table of electrical characteristics from the same run,
with its plots.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Magnitude error, reference load (10 kOhm parallel 16.3 nF) | within 8% | -0.00% | -0.00% | +0.83% | `measure_ref` |
| Phase error, reference load (pi rad) | within 0.02 | +0.0097 | +0.0097 | +0.0117 | `measure_ref` |
| Supply current less the delivered current, worst phase (the sine's tail) | at most 12 uA | 4.70 uA | | | `measure_ref` |
| The same with the sequencer's current from its routed netlist | at most 12 uA | 6.39 uA | | | goal |
| Magnitude error, 6 kOhm alone | within 8% | +0.42% | +2.38% | +1.89% | `measure_6k` |
| Phase error, 6 kOhm alone (pi rad) | within 0.02 | +0.0029 | +0.0029 | +0.0029 | `measure_6k` |
| Clock edge on which `done` rises (Icarus gives 6996) | exactly 6996 | 6996 | 6996 | 6996 | both |
| Np less the `fosc` edges seen on the analog side | within 3 | 0 | 0 | 0 | `measure_ref` |
| `fosc` edges less than 1 us apart over the whole run, reference load and 6 kOhm | none | 0, 0 | 0, 0 | 0, 0 | both |
| Model \|Z\| against the transistors, reference load | within 2% | +0.97% | +0.97% | -0.14% | `measure_ref` |
| Model sweep points outside 8% or 0.02 pi rad, of 56 (stretch) | none | 0 | 0 | 0 | `model_char` |
| Phase error, reference load (stretch, pi rad) | within 0.01 | +0.0097 | +0.0097 | **+0.0117, missed** | `measure_ref` |
| Largest step error into -0.4 V and +0.4 V, each step's settled current (read 0.2 us before the next step) against 10 uA sin((k + 1/2) pi/16) (% of peak) | at most 2 | 0.61, 0.63 | 0.56, 0.57 | 0.63, 0.67 | `sine_steps` |
| Sigma over mean of the peak-to-input ratio, 30 seeds, source | below 1% | 0.35% | | | `sine_match` |
| The same, sink | below 1% | 0.37% | | | `sine_match` |
| Sigma of the source less the sink gain, 30 seeds | at most 0.7% | 0.55% | | | `sine_match` |
| Comparator hysteresis, every one of 30 seeds (mV) | at most 1 | 0.38 to 0.44 | | | `zc_char` |
| Comparator's phase error on the reference ramp, every seed (pi rad) | within 0.01 | +0.0035 to +0.0040 | | | `zc_char` |
| Comparator's phase error on the 6 kOhm staircase, every seed (pi rad) | within 0.01 | +0.0017 to +0.0020 | | | `zc_char` |
| The same two without mismatch (pi rad) | within 0.01 | 0.0037, 0.0019 | 0.0037, 0.0019 | 0.0038, 0.0018 | `zc_char` |
| Held-peak error over its allowance, worst of 50 to 400 mV | within 1 | +0.26 | +0.37 | +0.13 | `peak_hold` |
| Phase margin, peak detector (deg) | at least 45 | 73.2 | 74.0 | 72.1 | `loop_peak` |
| Phase margin, V-to-I converter (deg) | at least 45 | 57.8 | 54.9 | 61.4 | `loop_v2i` |
| Start-up, enable to settled bias and a running oscillator (us) | at most 100 | 72.6 | 78.0 | 66.0 | `startup` |
| Oscillator delay that does not scale with the input (ns) | within 15 | +0.1 | +4.1 | -0.0 | `osc_char` |
| Ratio error f(50 mV)/f(100 mV) | within 2% | +0.61% | +0.72% | +0.58% | `osc_char` |
| Ratio error f(400 mV)/f(100 mV) | within 2% | -0.01% | -0.18% | +0.00% | `osc_char` |
| Electrode current 20 us after the clock stops at the crest (nA) | below 10 | 1.09 | 1.39 | 1.29 | `clock_stop` |
| Guard trip after the last guard clock edge, stuck low and high (us) | 9 to 16 | 11.9 to 12.0 | 11.7 to 11.8 | 12.2 to 12.3 | `guard_trip` |
| What the sine leaves on 8.15 nF as the return switch closes (mV) | within 4 | +3.31 | +3.74 | +3.41 | `sine_charge` |
| Left on 8.15 nF after the return switch opens, no mismatch (mV) | within 2 | +0.029 | +0.051 | +0.016 | `sine_charge` |
| The same, every one of 30 mismatch seeds (mV) | within 2 | -0.042 to +0.102 | | | `sine_charge` |
| Open return switch leakage (pA) | at most 100 | 0.9 | 0.9 | 2.0 | `el_switch` |
| Power-down current at 70 C (nA, stretch) | at most 100 | 3.6 | 0.9 | 24.0 | `powerdown` |

The supply current and the mismatch rows are specified at tt alone. The 6 kOhm magnitude,
done clock, Np edge, double-edge, comparator, gain difference, clock-stop, electrode, return
switch, guard and oscillator rows are the project's own, and power-down and the 0.01 pi phase
row are stretch rows. The stretch phase row is missed at ff_hot on the reference load: the
long sink units hand over at the zero crossings more slowly than the old ones, and the
comparator's resistor-loaded first stage is about 1 us slower, together about +0.005 pi
(pending `phase_ref_fine_ff_hot`). The full table is left in
`build/signoff/sarzo/spec/table.md` by `make test`. What is not met or not built yet is
listed, with its figure and reason, in `signoff/pending`. The corners record (Corners and
crossings) holds every block bench at five crossings of the supply, temperature and process
ranges that the three corners do not reach, rerun on commit c50c769, and two whole-circuit
runs at the worst of them.

The counts are small: Np is about 138 and Nref about 195 at tt, so one count moves
\|Z\| by about 0.7% (pending `osc_frequency`).

### Over mismatch

Each block whose matching or offset moves a figure of the specification has a fixed-seed run
of 30 samples at tt in the same CI run:

| Block and bench | Figure | Mean | Sigma | Worst | Row |
|---|---|---|---|---|---|
| `sine_gen`, `sine_match` | peak-to-input ratio, source | 9.99 | 0.35% | 9.90 | `ratio_sigma`, below 1% |
| `sine_gen`, `sine_match` | peak-to-input ratio, sink | 10.00 | 0.37% | 9.92 | `ratio_sink`, below 1% |
| `sine_gen`, `sine_match` | source less sink gain | -0.11% | 0.55% | -1.20% | `gain_diff`, sigma at most 0.7% |
| `zc_comp`, `zc_char` | hysteresis | 0.412 mV | 0.013 mV | 0.437 mV | `zc_hyst`, at most 1 mV |
| `zc_comp`, `zc_char` | offset | +0.05 mV | 0.72 mV | -1.36 mV | none (cancelled by the averaged edges) |
| `zc_comp`, `zc_char` | phase error, reference ramp | +0.0038 pi | 0.0001 pi | +0.0040 pi | `zc_phase_ref`, within 0.01 pi |
| `zc_comp`, `zc_char` | phase error, 6 kOhm staircase | +0.0019 pi | 0.00006 pi | +0.0020 pi | `zc_phase_6k`, within 0.01 pi |
| `sine_unfold`, `sine_charge` | left on 8.15 nF 50 us after the switch opens | +0.023 mV | 0.038 mV | +0.102 mV | `electrode_residual`, within 2 mV |

Mean, sigma and worst are read from the 30 run logs of each bench. The limit on the gain difference keeps the DC it drives through the reference
load's 10 kOhm under 1% of \|Z\| at three sigma: 0.7% of 10 uA over pi is 22 nA, 0.22 mV
against the 70.7 mV peak. The converter's and the peak detector's offsets are not yet
cancelled, so \|Z\| itself spreads with about 2.9% sigma on the reference load (pending
`zmag_mismatch`).

### Run time of the whole circuit

CPU seconds and Newton iterations of each whole-circuit run in the same CI run (ngspice's
rusage, with the runs of the spec check sharing eight cores):

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| `measure_ref`, CPU of the whole run | 634 s | 552 s | 809 s |
| `measure_ref`, time points / Newton iterations | 55,038 / 338,222 | 49,855 / 285,161 | 63,069 / 443,804 |
| `measure_6k`, CPU | 661 s | 589 s | 842 s |
| `measure_6k`, time points / Newton iterations | 53,689 / 321,831 | 49,321 / 276,258 | 61,787 / 424,092 |

The spec check of `signoff/sarzo.toml` took 1068 s of wall time, and `.ci/run` 22.9 minutes
of wall time and 155 CPU minutes in all (`/usr/bin/time` around it on a clean clone with an
empty HOME, eight cores, two other whole-circuit runs sharing the machine for its first
minutes), against 41.6 minutes and 269 CPU minutes in the CI run of commit b2451ee. A second
clean-clone run of `.ci/run` on commit 8a38091 (the same circuits, benches and rows, with only
documents changed), alone on the machine, took 23.8 minutes and 164 CPU minutes and gave the
same figures. Three
changes brought it down. The sequencer's d_cosim image is compiled at 1 ns precision, which
lets the clock reach its bridge through a 10:1 divider without the time reversals that it
gave at 1 ps (338,222 iterations at tt against 454,278). `measure_ref` runs the block decks
and the model beside its whole-circuit run, so one transistor run a corner serves both, and
the separate model bench and its three whole runs are gone. A whole-circuit run must finish
within 10 minutes of one core, which the ff_hot runs and `measure_6k` at tt miss, and
`make test` is still over 150 core-minutes (pending `whole_run_time`).

A clean-clone run of `.ci/run` on commit e286ff6, on a slower host, took 65.7 minutes and
436 CPU minutes and gave the same figures again. Its whole-circuit runs read the same
iteration counts in 1497 to 2397 s each, so the whole-circuit benches have an 80-minute
time-out. The counts of time points and iterations do not depend on the machine, so they are
the figures to compare between runs.

### Real-number model

`doc/model.rst` describes the model. `measure_ref` measures the blocks in short decks at its
corner, runs the real-number model with those parameters on the reference load, and runs the
whole circuit on the same load in the same command; `model_char` runs the block decks, the
model and its sweep without the whole circuit. Model figures come from the model with
parameters from the schematic block decks (unit array extracted), and transistor figures from
that command's whole-circuit run (schematic, unit array extracted), in the same CI run.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Model \|Z\| against the transistors (`zmag_diff_pct`) | within 2% | +0.97% | +0.97% | -0.14% |
| Model \|Z\| error, reference load | | +0.96% | +0.96% | +0.69% |
| Transistor \|Z\| error, reference load | | -0.00% | -0.00% | +0.83% |
| Model phase error, reference load (pi rad) | | +0.0039 | +0.0049 | +0.0049 |
| Np and Nref, model | | 140, 196 | 110, 154 | 183, 257 |
| Np and Nref, transistors | | 138, 195 | 109, 154 | 182, 255 |
| CPU of the command, and of its whole-circuit run | | 702 s, 634 s | 621 s, 552 s | 879 s, 809 s |

The model reads the phase about 0.006 pi below the transistors. We have not yet found where
the difference comes from. The level deck reads each level 10.5 to 15.5 us after its step, so it
may not see the slower settling of the long units at the zero crossings. No row holds the
model's phase.

`make model-sweep` keeps the sweep's record at every corner in `doc/model_sweep.txt`, and every
point in `doc/model_sweep.csv`.

### Layout

The unit array is drawn by `layout/sine_array.tcl` from the kit's nfet_01v8 generator: 260
units of w=4 l=16 in a 9 by 29 grid, every group's centroid at the array's centre, a ring of
81 dummy units, p-tap strips between the columns and a guard ring. It covers
`sine_array.area_um2` = 33894 um2 (about 198 by 171 um). In `signoff/sine_array.toml` it passes
DRC (KLayout deck and Magic's full rules) and LVS, and the extracted array holds the step error
(`step_error_extracted`, into -0.4 and +0.4 V): 0.61% and 0.63% at tt, 0.56% and 0.57% at ss_cold, 0.63% and 0.67% at ff_hot, in the same CI run.

![sine_array layout](doc/sine_array_layout.png)

### Sequencer

The sequencer's counters and result registers sit behind 12 of the kit's clock gates
(`sky130_fd_sc_hd__dlclkp_1`), each on `clk` or `fosc` with nothing in front of it, so each
group is clocked only inside its window or on the edge that loads it. The RTL has 217 flops,
one of them on the falling edge of `fosc`, which holds `osc_en` until the oscillator's output
is low so that it never stops in the middle of a pulse.
Two command benches judge it, and no corner bears on them, and the project's own tests add two more:

- `logic` runs the self-checking bench `benches/logic_tb.sv` around the real-number model
  with its typical parameters (64 checks: lags of 0, pi/4 and pi/2, 5, 40 and 50 kOhm, two
  measurements back to back on a capacitor, an open and a shorted electrode, no input
  current, start while busy, reset in Measure and the clock stopped in Measure), and the
  Icarus reset test `tests/rtl/seq_reset_tb.sv`, which lists every output bit that is X or Z
  after reset.
- `flow` takes the sequencer through the stock OpenROAD flow on sky130hd (`flow/run.sh`),
  with CORNERS = slow fast and a 5% derate, through detailed route and short of `make lvs`,
  and reads the current from the routed netlist with the activity of one measurement
  (setup slack +295 ns, hold slack +0.122 ns, no route violation, 1.70 uA in the same CI run).
- `tests/run` keeps the directed schedule test and the done-clock test in Icarus (not a signoff bench). The schedule test also checks that the oscillator stops only with `fosc` low, 48 clocks after the Nref window closes and before the read, at rates down to 37.5 kHz on the peak and 75 kHz on the reference.

### Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project. Its first lines say
that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| `steer_bit` | branch 5's steering switch on the thermometer bit of branch 6 (`spice/sine_unfold.spice`) | `step_error` (`sine_steps`) |
| `peak_load` | the peak detector's offset-cancelling load drawn w=3 instead of w=4.3 (`spice/peak_det.spice`), which the model takes as its offset | `model_char_zmag` (`model_char`, the model from its block decks) |
| `array_counts` | the unit counts of b0 and b1 swapped in the array script (`layout/sine_array.tcl`) | `step_error` on the extracted array |
| `edge_polarity` | the edge windows wait for the wrong comparator edge (`rtl/sarzo_seq.sv`) | the schedule test in `tests/run` ("FAIL phase") |

`tests/run` also plants `tests/faults/reset_phase.patch` (phase left out of the reset) in a copy
of the RTL and requires the reset test to list those 12 bits.

## Using it

The project needs `signoff`, the machine's sign-off command, with ngspice 45 (XSPICE and
d_cosim with Icarus), Icarus Verilog 13, Magic, Python 3 and the sky130A kit under
`$PDK_ROOT`. The sequencer's flow also needs Yosys and OpenROAD-flow-scripts under
`$FLOW_HOME`.
`signoff` judges every figure against the specification's locked limits. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

| Command | What it does |
|---|---|
| `make` | compiles the sequencer for d_cosim at 1 ns precision and checks the precision of the built image |
| `make layout` | draws the unit array into `build/layout/sine_array.gds` |
| `make measure` | the whole circuit at typical on the reference load, printing \|Z\| and phase first, then the model's figures beside them |
| `make test` | builds, runs `signoff run` on each configuration in `signoff/`, then the project's own tests (`tests/run`) |
| `make crossings` | each block's shortest bench at the five crossings, outside CI |
| `bash flow/run.sh` | the sequencer through the stock OpenROAD flow in `build/flow`, printing its slack, route violations and supply current (the `flow` bench) |
| `make model-sweep` | the real-number model over 5 to 40 kOhm and 0 to pi/2 at every corner, outside CI, into `doc/model_sweep.txt` and `doc/model_sweep.csv` |
| `make plots RUN="..."` | the datasheet's plots and its table of characteristics from the last `make test` and the sweep's record, RUN naming that run, outside CI (needs matplotlib, `PLOT_PYTHON=...`) |

CI (`.ci/run`) installs what it needs and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: the leaves `sine_array`, `sine_unfold`, `bias`, `peak_det`, `zc_comp`, `v2i`, `relax_osc`, `clk_guard`, and the parents `sine_gen` and `sarzo_core` |
| `layout/` | the Magic script of the unit array and the script that draws its picture |
| `rtl/` | the sequencer `sarzo_seq`, its Icarus command files (the kit's clock-gate model for the tests, a 1 ns copy of it for d_cosim) and the precision check of the built image |
| `model/` | the real-number model of the analog core and its testbench, the command of the `measure_ref` and `model_char` benches, and the sweep's configuration and record |
| `flow/` | the sequencer's flow configuration, constraints, run script, activity testbench and report scripts |
| `benches/` | ngspice decks, the whole-circuit harness, the readout of its result bits and the sequencer's self-checking bench |
| `signoff/` | the configuration, its locked limits and the pending list |
| `tests/` | the sequencer's schedule, done-clock and reset tests, the planted faults and the tests of the measurement scripts |
| `doc/` | the datasheet, design notes, the design review table, the crossings record, the model and its sweep record, and the plots |
