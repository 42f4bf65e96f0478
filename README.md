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

Every figure below comes from the CI run of `make test` on a clean clone of commit e934688, which
ran `signoff run` on `signoff/sarzo.toml` and `signoff/sine_array.toml`. The unit array
`sine_array` is simulated as extracted from its layout in every bench, and every other block as
its schematic with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V,
0 C, high resistors and capacitors) and ff_hot (ff, 1.9 V, 70 C, low resistors and
capacitors). The whole-circuit runs simulate every analog block as transistors, with the
sequencer RTL in Icarus through ngspice's d_cosim, for one complete measurement of 7.05 ms.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Magnitude error, reference load (10 kOhm parallel 16.3 nF) | within 8% | -0.42% | -0.00% | -3.32% | `measure_ref` |
| Phase error, reference load (pi rad) | within 0.02 | +0.0049 | +0.0049 | +0.0058 | `measure_ref` |
| Supply current less the delivered current, worst phase (the sine's tail) | at most 12 uA | 4.70 uA | | | `measure_ref` |
| Phase error, 6 kOhm alone (pi rad) | within 0.02 | +0.0010 | +0.0010 | +0.0010 | `measure_6k` |
| Magnitude error, 6 kOhm alone | within 8% | +0.42% | -1.53% | -3.32% | `measure_6k` |
| Clock edge on which `done` rises (Icarus gives 6996) | exactly 6996 | 6996 | 6996 | 6996 | both |
| Np less the `fosc` edges seen on the analog side | within 3 | 0 | 0 | 0 | `measure_ref` |
| Largest step error into -0.4 V and +0.4 V (% of peak), array extracted | at most 2 | 0.67 | 0.61 | 0.71 | `sine_steps` |
| Sigma over mean of the peak-to-input ratio, 30 seeds, source | below 1% | 0.55% | | | `sine_match` |
| The same, sink | below 1% | 0.91% | | | `sine_match` |
| Held-peak error over its allowance, worst of 50 to 400 mV | within 1 | +0.25 | +0.37 | +0.13 | `peak_hold` |
| Phase margin, peak detector (deg) | at least 45 | 73.2 | 74.0 | 72.1 | `loop_peak` |
| Phase margin, V-to-I converter (deg) | at least 45 | 57.8 | 54.9 | 61.4 | `loop_v2i` |
| Start-up, enable to settled bias and a running oscillator | at most 100 us | 80.5 us | 87.6 us | 71.7 us | `startup` |
| Oscillator delay that does not scale with the input | within 15 ns | +2.0 ns | -2.2 ns | -5.5 ns | `osc_char` |
| Ratio error f(50 mV)/f(100 mV) | within 2% | +0.56% | +0.56% | +1.08% | `osc_char` |
| Ratio error f(400 mV)/f(100 mV) | within 2% | -0.12% | +0.10% | +0.42% | `osc_char` |
| Electrode current 20 us after the clock stops at the crest | below 10 nA | 0.12 nA | 0.07 nA | 0.04 nA | `clock_stop` |
| Guard trip after the last guard clock edge, stuck low and high | 9 to 16 us | 11.9 to 12.0 us | 11.7 to 11.8 us | 12.2 to 12.3 us | `guard_trip` |
| What the sine leaves on 8.15 nF as the return switch closes | within 4 mV | -0.10 mV | -0.39 mV | -0.09 mV | `sine_charge` |
| Left on 8.15 nF after the return switch opens, no mismatch | within 2 mV | -0.002 mV | -0.001 mV | -0.002 mV | `sine_charge` |
| The same, every one of 30 mismatch seeds | within 2 mV | -0.019 to +0.018 mV | | | `sine_charge` |
| Open return switch leakage, reset time from 20 to 0.2 mV | 100 pA, 1000 us | 0.9 pA, 73 us | 0.9 pA, 146 us | 2.0 pA, 52 us | `el_switch` |
| Power-down current at 70 C (stretch) | at most 100 nA | 3.6 nA | 0.8 nA | 24 nA | `powerdown` |

The magnitude error at ff_hot moved from +0.27% (reference load) and +0.59% (6 kOhm) in the
previous CI run to -3.3% on both loads. The counts are half as large as before (Np 188 and Nref
275 at ff_hot), which accounts for up to 0.9%, and `osc_char` reads a ratio error of only
+0.58% at 70.7 mV there with fine time steps. The rest is not yet explained. We suspect the
oscillator at the whole run's coarse time steps, which `osc_char` does not check for this
oscillator yet (pending `osc_double_edges`).

The supply current and the mismatch rows are specified at tt alone. The 6 kOhm magnitude,
done clock, Np edge, clock-stop, electrode, return switch, guard and oscillator rows are the
project's own, and power-down is a stretch row. The full table is left in
`build/signoff/sarzo/spec/table.md` by `make test`. What is not met or not built yet is listed,
with its figure and reason, in `signoff/pending`. The corners record (Corners and crossings) holds the blocks' figures at
five crossings of the supply, temperature and process ranges that the three corners do not
reach.

### Run time of the whole circuit

CPU seconds and counts of each whole-circuit run in the same CI run (ngspice's rusage, eight
runs sharing eight cores):

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| `measure_ref`, CPU | 931 s | 825 s | 985 s |
| `measure_ref`, time points / Newton iterations | 69,805 / 448,917 | 61,468 / 397,366 | 77,113 / 518,270 |
| `measure_6k`, CPU | 851 s | 795 s | 998 s |
| `measure_6k`, time points / Newton iterations | 67,526 / 437,092 | 60,701 / 391,642 | 75,255 / 498,646 |

The six runs took 90 CPU minutes together, and the spec check of `signoff/sarzo.toml` 1143 s of
wall time. The first cut took 47 to 49 minutes of CPU at tt for the same job.

A whole-circuit run must finish within 10 minutes of one core, and it does not yet (pending
`whole_run_time`). Most of the time goes into Newton iterations, about six a time point, at
about 1.3 ms an iteration over some 680 BSIM4 devices. The counts of time points and
iterations do not depend on the machine, so they are the figures to compare between runs.

### Real-number model

The `model` bench is newer than the CI run above, and `doc/model.rst` describes it. It measures
the blocks in short decks at its corner, runs the real-number model with those parameters on
the reference load and on the sweep, and runs the whole circuit on the same load in the same
command. The figures below come from `signoff sim signoff/sarzo.toml model` on commit e9611a9,
one corner at a time. Model figures come from the model with parameters from the schematic
block decks (unit array extracted), and transistor figures from that command's whole-circuit
run (schematic, unit array extracted).

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Model \|Z\| against the transistors (`zmag_diff_pct`) | within 2% | +1.66% | +0.69% | +4.14% |
| Model \|Z\| error, reference load | | +1.24% | +0.69% | +0.69% |
| Model phase error, reference load (pi rad) | | +0.0029 | +0.0029 | +0.0029 |
| Transistor \|Z\| error, reference load | | -0.42% | -0.00% | -3.32% |
| Transistor phase error, reference load (pi rad) | | +0.0049 | +0.0049 | +0.0058 |
| Np and Nref, model | | 144, 201 | 114, 160 | 186, 261 |
| Np and Nref, transistors | | 143, 203 | 116, 164 | 188, 275 |
| `fosc` half periods under a quarter of the mean, Np and Nref windows, transistors | | 0, 0 | 0, 2 | 2, 6 |
| Sweep points outside 8% or 0.02 pi rad, of 56 (stretch) | 0 | 0 | 0 | 0 |
| CPU of the command, and of its whole-circuit run | | 752 s, 651 s | 710 s, 611 s | 961 s, 855 s |

At ff_hot the model reads 4.14% above the transistors and misses the row. The two agree on
Np within 1.1% (186 against 188), but the whole circuit counts 275 edges on `vref` where the
model, with the oscillator deck's 10 ns steps, counts 261, and six of its half periods in that
window are shorter than a quarter of the mean. At the whole-circuit run's steps (KLU,
trapezoidal, at most 0.4 us) the oscillator doubles edges and runs fast (pending
`osc_double_edges`), which also accounts for most of the transistors' -3.3% at ff_hot, so this
row waits on that item. `make model-sweep` keeps the sweep's record in `doc/model_sweep.txt`,
and every point in `doc/model_sweep.csv`.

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
- `tests/run` keeps the directed schedule test and the done-clock test in Icarus (not a signoff bench).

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
| `make` | compiles the sequencer for d_cosim |
| `make layout` | draws the unit array into `build/layout/sine_array.gds` |
| `make measure` | the whole circuit at typical on the reference load, printing \|Z\| and phase |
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
| `rtl/` | the sequencer `sarzo_seq` and its Icarus command file with the kit's clock-gate model |
| `model/` | the real-number model of the analog core and its testbench, the `model` bench and the sweep's configuration and record |
| `flow/` | the sequencer's flow configuration, constraints, run script, activity testbench and report scripts |
| `benches/` | ngspice decks, the whole-circuit harness, the readout of its result bits and the sequencer's self-checking bench |
| `signoff/` | the configuration, its locked limits and the pending list |
| `tests/` | the sequencer's schedule, done-clock and reset tests, the planted faults and the tests of the measurement scripts |
| `doc/` | the datasheet, design notes, the design review table, the crossings record, the model and its sweep record, and the plots |
