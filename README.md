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

Every figure below comes from the CI run of `make test` on a clean clone of commit b2451ee, which
ran `signoff run` on `signoff/sarzo.toml` and `signoff/sine_array.toml`. The unit array
`sine_array` is simulated as extracted from its layout in every bench, and every other block as
its schematic with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V,
0 C, high resistors and capacitors) and ff_hot (ff, 1.9 V, 70 C, low resistors and
capacitors). The whole-circuit runs simulate every analog block as transistors, with the
sequencer RTL in Icarus through ngspice's d_cosim, for one complete measurement of 7.05 ms.
The datasheet (`doc/datasheet.rst`) holds the full table of electrical characteristics from
the same run, with its plots.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Magnitude error, reference load (10 kOhm parallel 16.3 nF) | within 8% | +1.24% | +0.96% | +0.55% | `measure_ref` |
| Phase error, reference load (pi rad) | within 0.02 | +0.0049 | +0.0049 | +0.0053 | `measure_ref` |
| Supply current less the delivered current, worst phase (the sine's tail) | at most 12 uA | 4.70 uA | | | `measure_ref` |
| The same with the sequencer's current from its routed netlist | at most 12 uA | 6.44 uA | | | goal |
| Magnitude error, 6 kOhm alone | within 8% | +0.75% | +1.73% | +0.26% | `measure_6k` |
| Phase error, 6 kOhm alone (pi rad) | within 0.02 | +0.0010 | +0.0010 | +0.0010 | `measure_6k` |
| Clock edge on which `done` rises (Icarus gives 6996) | exactly 6996 | 6996 | 6996 | 6996 | both |
| Np less the `fosc` edges seen on the analog side | within 3 | 0 | 0 | 0 | `measure_ref` |
| `fosc` edges less than 1 us apart over the whole run, reference load and 6 kOhm | none | 0, 0 | 0, 0 | 0, 0 | both |
| Model \|Z\| against the transistors, reference load | within 2% | -0.27% | +0.00% | +0.14% | `model` |
| Model sweep points outside 8% or 0.02 pi rad, of 56 (stretch) | none | 0 | 0 | 0 | `model` |
| Largest step error into -0.4 V and +0.4 V (% of peak) | at most 2 | 0.61, 0.67 | 0.56, 0.61 | 0.64, 0.71 | `sine_steps` |
| Sigma over mean of the peak-to-input ratio, 30 seeds, source | below 1% | 0.55% | | | `sine_match` |
| The same, sink | below 1% | 0.91% | | | `sine_match` |
| Held-peak error over its allowance, worst of 50 to 400 mV | within 1 | +0.26 | +0.37 | +0.13 | `peak_hold` |
| Phase margin, peak detector (deg) | at least 45 | 73.2 | 74.0 | 72.1 | `loop_peak` |
| Phase margin, V-to-I converter (deg) | at least 45 | 57.8 | 54.9 | 61.4 | `loop_v2i` |
| Start-up, enable to settled bias and a running oscillator (us) | at most 100 | 80.2 | 87.9 | 71.3 | `startup` |
| Oscillator delay that does not scale with the input (ns) | within 15 | +0.1 | +4.1 | -0.0 | `osc_char` |
| Ratio error f(50 mV)/f(100 mV) | within 2% | +0.61% | +0.72% | +0.58% | `osc_char` |
| Ratio error f(400 mV)/f(100 mV) | within 2% | -0.01% | -0.18% | +0.00% | `osc_char` |
| Electrode current 20 us after the clock stops at the crest (nA) | below 10 | 0.11 | 0.06 | 0.01 | `clock_stop` |
| Guard trip after the last guard clock edge, stuck low and high (us) | 9 to 16 | 11.9 to 12.0 | 11.7 to 11.8 | 12.2 to 12.3 | `guard_trip` |
| What the sine leaves on 8.15 nF as the return switch closes (mV) | within 4 | -0.10 | -0.39 | -0.09 | `sine_charge` |
| Left on 8.15 nF after the return switch opens, no mismatch (mV) | within 2 | -0.002 | -0.001 | -0.002 | `sine_charge` |
| The same, every one of 30 mismatch seeds (mV) | within 2 | -0.019 to +0.018 | | | `sine_charge` |
| Open return switch leakage (pA) | at most 100 | 0.9 | 0.9 | 2.0 | `el_switch` |
| Power-down current at 70 C (nA, stretch) | at most 100 | 3.6 | 0.8 | 24.0 | `powerdown` |

The supply current and the mismatch rows are specified at tt alone. The 6 kOhm magnitude,
done clock, Np edge, double-edge, clock-stop, electrode, return switch, guard and oscillator
rows are the project's own, and power-down is a stretch row. The full table is left in
`build/signoff/sarzo/spec/table.md` by `make test`. What is not met or not built yet is listed,
with its figure and reason, in `signoff/pending`. The corners record (Corners and crossings)
holds the blocks' figures at five crossings of the supply, temperature and process ranges
that the three corners do not reach.

The counts are small: Np is about 139 and Nref about 194 at tt, so one count moves
\|Z\| by about 0.7% (pending `osc_frequency`).

### Run time of the whole circuit

CPU seconds and Newton iterations of each whole-circuit run in the same CI run (ngspice's
rusage, with the runs of the spec check sharing eight cores):

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| `measure_ref`, CPU | 1163 s | 1044 s | 1409 s |
| `measure_ref`, time points / Newton iterations | 55,078 / 454,278 | 49,911 / 400,570 | 62,748 / 533,234 |
| `measure_6k`, CPU | 1068 s | 1002 s | 1370 s |
| `measure_6k`, time points / Newton iterations | 54,303 / 444,949 | 49,260 / 390,779 | 60,504 / 509,978 |

The spec check of `signoff/sarzo.toml` took 2136 s of wall time, and `.ci/run` 41.6 minutes of wall
time and 269 CPU minutes in all (eight cores; the runs of the spec check share them, so each takes more CPU than alone). The first cut took 47 to 49 minutes of CPU at
tt for one run. At tt a run now takes 454,278 iterations, against 541,914 in the CI run of
commit a253c41, from trtol 3 instead of the 1 that XSPICE imposes. A whole-circuit run must
finish within 10 minutes of one core; no run of the shared spec check does, and
`make test` exceeds 150 core-minutes (pending `whole_run_time`). The counts of time points and iterations
do not depend on the machine, so they are the figures to compare between runs.

### Real-number model

`doc/model.rst` describes the model. The `model` bench measures the blocks in short decks at
its corner, runs the real-number model with those parameters on the reference load and on the
sweep, and runs the whole circuit on the same load in the same command. Model figures come from
the model with parameters from the schematic block decks (unit array extracted), and transistor
figures from that command's whole-circuit run (schematic, unit array extracted), in the same CI
run.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Model \|Z\| against the transistors (`zmag_diff_pct`) | within 2% | -0.27% | +0.00% | +0.14% |
| Model \|Z\| error, reference load | | +0.96% | +0.96% | +0.69% |
| Transistor \|Z\| error, reference load | | +1.24% | +0.96% | +0.55% |
| Np and Nref, model | | 140, 196 | 110, 154 | 183, 257 |
| Np and Nref, transistors | | 139, 194 | 110, 154 | 182, 256 |
| CPU of the command, and of its whole-circuit run | | 1255 s, 1108 s | 1109 s, 970 s | 1203 s, 1071 s |

`make model-sweep` keeps the sweep's record at every corner in `doc/model_sweep.txt`, and every
point in `doc/model_sweep.csv`.

### Layout

The unit array is drawn by `layout/sine_array.tcl` from the kit's nfet_01v8 generator: 260
units of w=4 l=16 in a 9 by 29 grid, every group's centroid at the array's centre, a ring of
81 dummy units, p-tap strips between the columns and a guard ring. It covers
`sine_array.area_um2` = 33894 um2 (about 198 by 171 um). In `signoff/sine_array.toml` it passes
DRC (KLayout deck and Magic's full rules) and LVS, and the extracted array holds the step error
(`step_error_extracted`, into -0.4 and +0.4 V): 0.61% and 0.67% at tt, 0.56% and 0.61% at ss_cold, 0.64% and 0.71% at ff_hot, in the same CI run.

![sine_array layout](doc/sine_array_layout.png)

### Sequencer

The sequencer's counters and result registers sit behind 12 of the kit's clock gates
(`sky130_fd_sc_hd__dlclkp_1`), each on `clk` or `fosc` with nothing in front of it, so each
group is clocked only inside its window or on the edge that loads it. The RTL has 216 flops.
Two command benches judge it, and no corner bears on them, and the project's own tests add two more:

- `logic` runs the self-checking bench `benches/logic_tb.sv` around the real-number model
  with its typical parameters (64 checks: lags of 0, pi/4 and pi/2, 5, 40 and 50 kOhm, two
  measurements back to back on a capacitor, an open and a shorted electrode, no input
  current, start while busy, reset in Measure and the clock stopped in Measure), and the
  Icarus reset test `tests/rtl/seq_reset_tb.sv`, which lists every output bit that is X or Z
  after reset.
- `flow` takes the sequencer through the stock OpenROAD flow on sky130hd (`flow/run.sh`),
  with CORNERS = slow fast and a 5% derate, through detailed route and short of `make lvs`,
  and reads the current from the routed netlist with the activity of one measurement.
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
