Corners and crossings
=====================

Sign-off runs every bench at three corners: tt (1.8 V, 27 C), ss_cold (ss transistors, high
resistor and capacitor values, 1.7 V, 0 C) and ff_hot (ff, low resistor and capacitor values,
1.9 V, 70 C). The specification's ranges also allow points that none of these reaches, so we
ran each block's shortest bench once, outside CI, at five crossings:

.. list-table::
   :header-rows: 1
   :widths: 18 14 12 12 12

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - Supply
     - Temperature
   * - ff_1v7_hot
     - ff
     - low
     - 1.7 V
     - 70 C
   * - ss_rclow
     - ss
     - low
     - 1.7 V
     - 0 C
   * - ff_rchigh
     - ff
     - high
     - 1.9 V
     - 70 C
   * - tt_1v9_cold
     - tt
     - typical
     - 1.9 V
     - 0 C
   * - tt_1v7_hot
     - tt
     - typical
     - 1.7 V
     - 70 C

``make crossings`` writes the configuration (``benches/crossings.py`` adds these corners to
the locked limits and ``signoff/sarzo.toml``) and runs the benches with ``signoff sim``, with
mismatch left out. Every figure below comes from those runs, on the schematic with the unit
array extracted from its layout, and every row held at every crossing.

Block benches
-------------

Each cell gives the worst value over the five crossings and, in parentheses, the crossing
where it fell. The last column gives the worst at tt, ss_cold and ff_hot for comparison, from
the CI run of commit e934688 that the README names.

.. list-table::
   :header-rows: 1
   :widths: 16 30 18 16 20

   * - Bench
     - Figure
     - Limit
     - Crossings
     - Corners
   * - ``sine_steps``
     - largest step error into -0.4 and +0.4 V
     - at most 2% of peak
     - 0.71% (ff_rchigh)
     - 0.71% (ff_hot)
   * - ``sine_match``
     - peak-to-input ratio, source and sink, no mismatch
     - 10
     - 9.995 to 10.004
     - run at tt only, with mismatch
   * - ``peak_hold``
     - held error over its allowance, 50 to 400 mV
     - within 1
     - 0.39 (ss_rclow, 50 mV)
     - 0.37 (ss_cold, 50 mV)
   * - ``loop_peak``
     - phase margin
     - at least 45 deg
     - 70.3 deg (ss_rclow)
     - 72.1 deg (ff_hot)
   * - ``zc_char``
     - hysteresis, offset and delay at 0.43 mV/us
     - no row
     - 0.078 mV, 5.1 uV, 0.995 us (tt_1v7_hot, ff_1v7_hot)
     - not run in CI, since no row uses it
   * - ``sine_charge``
     - what the sine leaves on 8.15 nF as the return switch closes
     - within 4 mV
     - -0.36 mV (ss_rclow)
     - -0.39 mV (ss_cold)
   * - ``sine_charge``
     - left 50 us after the return switch opens
     - within 2 mV
     - -0.0022 mV (ff_rchigh)
     - -0.0023 mV (ff_hot)
   * - ``el_switch``
     - open switch leakage, reset from 20 to 0.2 mV, injection
     - 100 pA, 1000 us, 0.5 mV
     - 2.0 pA, 146 us (ss_rclow), -0.0015 mV
     - 2.0 pA, 146 us, -0.0015 mV
   * - ``guard_trip``
     - last guard clock edge to the mirrors off
     - 9 to 16 us
     - 11.05 (ff_1v7_hot) to 12.76 us (tt_1v9_cold)
     - 11.68 to 12.26 us
   * - ``guard_trip``
     - ``el`` current 20 us after the last edge
     - at most 10 nA
     - 0.92 nA (tt_1v9_cold)
     - 0.91 nA
   * - ``osc_char``
     - oscillator at 100 mV, threshold delay, ratio errors at 70.7, 50 and 400 mV
     - 15 ns, 2%
     - 77 kHz (ff_rchigh) to 130 kHz (ss_rclow), 4.2 ns (ff_1v7_hot), +0.26%, +0.70%
       (ff_rchigh), -0.33% (ff_1v7_hot)
     - 78 kHz (ss_cold) to 128 kHz (ff_hot), -5.5 ns, +0.58%, +1.08%, +0.42% (ff_hot)
   * - ``loop_v2i``
     - phase margin
     - at least 45 deg
     - 55.0 deg (tt_1v9_cold)
     - 54.9 deg (ss_cold)
   * - ``startup``
     - enable to settled bias and a running oscillator
     - at most 100 us
     - 86.9 us (ss_rclow)
     - 87.6 us (ss_cold)
   * - ``powerdown``
     - supply current with ``en`` low at 70 C (stretch)
     - at most 100 nA
     - 24.0 nA (ff_rchigh)
     - 24.0 nA (ff_hot)

What the crossings show
-----------------------

No block stopped working at a crossing. Two came a little closer to a limit than at the
signed-off corners. The guard's trip time spreads from 11.05 to 12.76 us against 11.68 to
12.26 us, which still leaves 3 us over the 8 us between guard clock edges and 3 us under the
16 us row. The held-peak error reaches 0.39 of its allowance at ss_rclow against 0.37 at
ss_cold. Neither needed a new row, since the existing rows hold both with margin.

Whole circuit at the worst crossing
-----------------------------------

ff_rchigh came out worst among the crossings for the figures that feed |Z|: the largest step
error, the slowest oscillator (77 kHz at 100 mV, so the fewest counts) and the largest ratio
error at 50 mV. One ``measure_ref`` run there, outside CI with ``signoff sim``, read:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14

   * - Figure
     - Limit
     - ff_rchigh
   * - magnitude error, reference load
     - within 8%
     - -2.35% (Np 112, Nref 162)
   * - phase error (pi rad)
     - within 0.02
     - +0.0049
   * - supply current, worst phase
     - at most 12 uA
     - 4.72 uA
   * - clock edge on which ``done`` rises
     - 6996
     - 6996
   * - Np less the ``fosc`` edges seen on the analog side
     - within 3
     - 0

That run took 850 s of CPU (65,366 time points, 430,070 Newton iterations), with the
schematic and the extracted unit array.

.. |Z| replace:: \|Z\|
