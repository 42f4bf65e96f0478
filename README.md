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

Every figure below comes from the CI run of `signoff run signoff/sarzo.toml` (`make test`) on a
clean clone of commit 378e975, simulating the schematic, since no layout is drawn yet. The corners are tt (1.8 V,
27 C), ss_cold (1.7 V, 0 C) and ff_hot (1.9 V, 70 C). The whole-circuit runs simulate every
analog block as transistors with the sequencer RTL in Icarus through ngspice's d_cosim, for one
complete measurement of 13.16 ms.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Magnitude error, reference load (10 kOhm parallel 16.3 nF) | within 8% | +0.55% | +1.52% | +0.27% | `measure_ref` |
| Phase error, reference load (pi rad) | within 0.02 | +0.0049 | +0.0049 | +0.0058 | `measure_ref` |
| Supply current less the delivered current | at most 12 uA | 3.65 uA | | | `measure_ref` |
| Phase error, 6 kOhm alone (pi rad) | within 0.02 | +0.0010 | +0.0010 | +0.0010 | `measure_6k` |
| Magnitude error, 6 kOhm alone | within 8% | +1.73% | +2.05% | +0.59% | `measure_6k` |
| Largest step error into -0.4 V and +0.4 V (% of peak) | at most 2 | 0.67 | 0.61 | 0.71 | `sine_steps` |
| Sigma over mean of the peak-to-input ratio, 30 seeds | below 1% | 0.44% | | | `sine_match` |
| Held-peak error over its allowance, worst of 50 to 400 mV | within 1 | +0.11 | +0.25 | -0.17 | `peak_hold` |
| Phase margin, peak detector (deg) | at least 45 | 73.2 | 74.0 | 72.1 | `loop_peak` |
| Phase margin, V-to-I converter (deg) | at least 45 | 71.1 | 70.0 | 73.2 | `loop_v2i` |
| Start-up, enable to settled bias and a running oscillator | at most 100 us | 78.6 us | 86.4 us | 70.1 us | `startup` |
| Electrode current 20 us after the clock stops at the crest | below 10 nA | 0.46 nA | 0.56 nA | 0.36 nA | `clock_stop` |
| Charge left on 8.15 nF after one sine | within 4 mV | -2.15 mV | -2.11 mV | -2.12 mV | `sine_charge` |
| Power-down current at 70 C (stretch) | at most 100 nA | 5.8 nA | 1.1 nA | 40 nA | `powerdown` |

The supply current and the mismatch ratio are specified at tt alone. The 6 kOhm magnitude,
clock-stop and electrode-charge rows are the project's own, and power-down is a stretch row. A whole-circuit run took 41 to 46 minutes of wall time in that CI run, eight
runs sharing eight cores, and 47 to 49 minutes of CPU time in single runs at tt (`signoff sim`),
against a target of 5 minutes. Each clock edge costs ngspice about ten time points among about
600 BSIM4 devices, so that target is still open.

The full table is left in `build/signoff/sarzo/spec/table.md` by `make test`. What is not met
or not built yet is listed, with its figure and reason, in `signoff/pending`.

## Using it

The project needs `signoff`, the machine's sign-off command, with ngspice 45 (XSPICE and
d_cosim with Icarus), Icarus Verilog 13, Python 3 and the sky130A kit under `$PDK_ROOT`.
`signoff` judges every figure against the specification's locked limits. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

| Command | What it does |
|---|---|
| `make` | compiles the sequencer for d_cosim |
| `make measure` | the whole circuit at typical on the reference load, printing |Z| and phase |
| `make test` | builds, runs `signoff run` on each configuration in `signoff/`, then the project's own tests (`tests/run`) |

CI (`.ci/run`) installs what it needs and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: the leaves `sine_array`, `sine_unfold`, `bias`, `peak_det`, `zc_comp`, `v2i`, `relax_osc`, `clk_guard`, and the parents `sine_gen` and `sarzo_core` |
| `rtl/` | the sequencer `sarzo_seq` |
| `benches/` | ngspice decks, the whole-circuit harness and the readout of its result bits |
| `signoff/` | the configuration, its locked limits and the pending list |
| `tests/` | the sequencer's schedule test and the tests of the measurement scripts |
| `doc/` | design notes and the design review table |
