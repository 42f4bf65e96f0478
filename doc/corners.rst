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
the locked limits and ``signoff/sarzo.toml``) and runs every block bench with ``signoff sim``,
with mismatch left out. Every figure below comes from those runs on commit c50c769, on the
schematic with the unit array extracted from its layout, and every row held at every
crossing.

Block benches
-------------

Each cell gives the worst value over the five crossings and, in parentheses, the crossing
where it fell. The last column gives the worst at tt, ss_cold and ff_hot for comparison, from
the CI run that the README names.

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
     - 0.67% (ff_rchigh)
     - 0.67% (ff_hot)
   * - ``sine_match``
     - peak-to-input ratio, source and sink, no mismatch
     - 10
     - 9.995 to 10.002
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
     - hysteresis, and the phase error its trip points and delays give on the reference
       load's ramp and the 6 kOhm staircase
     - 1 mV, 0.01 pi rad
     - 0.38 to 0.46 mV, 0.0039 pi (tt_1v7_hot), 0.0019 pi (ss_rclow)
     - 0.38 to 0.46 mV, 0.0038 pi (ff_hot), 0.0019 pi (tt)
   * - ``sine_charge``
     - what the sine leaves on 8.15 nF as the return switch closes
     - within 4 mV
     - 3.77 mV (tt_1v7_hot)
     - 3.74 mV (ss_cold)
   * - ``sine_charge``
     - left 50 us after the return switch opens
     - within 2 mV
     - 0.051 mV (ss_rclow)
     - 0.051 mV (ss_cold)
   * - ``el_switch``
     - open switch leakage, reset from 20 to 0.2 mV, injection
     - 100 pA, 1000 us, 0.5 mV
     - 2.0 pA (ff_rchigh), 146 us (ss_rclow), -0.0016 mV
     - 2.0 pA, 146 us (ss_cold), -0.0016 mV
   * - ``guard_trip``
     - last guard clock edge to the mirrors off
     - 9 to 16 us
     - 11.05 (ff_1v7_hot) to 12.76 us (tt_1v9_cold)
     - 11.68 to 12.26 us
   * - ``guard_trip``
     - ``el`` current 20 us after the last edge
     - at most 10 nA
     - 0.47 nA (tt_1v9_cold)
     - 0.48 nA (tt)
   * - ``clock_stop``
     - ``el`` current 20 us after the clock stops at the crest
     - at most 10 nA
     - 1.60 nA (tt_1v9_cold)
     - 1.39 nA (ss_cold)
   * - ``osc_char``
     - oscillator at 100 mV, threshold delay, ratio errors at 50 and 400 mV
     - 15 ns, 2%
     - 74.7 kHz (ff_rchigh) to 127 kHz (ff_1v7_hot), 1.6 ns (ff_rchigh), +0.66% (ss_rclow),
       -0.07% (ff_rchigh)
     - 75.4 kHz (ss_cold) to 126 kHz (ff_hot), 4.1 ns (ss_cold), +0.72% (ss_cold),
       -0.18% (ss_cold)
   * - ``loop_v2i``
     - phase margin
     - at least 45 deg
     - 55.0 deg (tt_1v9_cold)
     - 54.9 deg (ss_cold)
   * - ``startup``
     - enable to settled bias and a running oscillator
     - at most 100 us
     - 77.4 us (ss_rclow)
     - 78.0 us (ss_cold)
   * - ``powerdown``
     - supply current with ``en`` low at 70 C (stretch)
     - at most 100 nA
     - 24.0 nA (ff_rchigh)
     - 24.0 nA (ff_hot)

What the crossings show
-----------------------

No block stopped working at a crossing. Three came closer to a limit than at the signed-off
corners. The charge that the sine leaves as the return switch closes reaches 3.77 mV at
tt_1v7_hot against its 4 mV row, because the long sink units follow each step about 3 us
late; the return switch then takes it away, and at most 0.051 mV is left 50 us after it
opens. The oscillator is slowest at ff_rchigh (74.7 kHz at 100 mV), where the sequencer's
wait for its last falling edge (at most 13.4 us) still ends before the Nref read. The guard's
trip time spreads from 11.05 to 12.76 us, which leaves 3 us over the 8 us between guard clock
edges and 3 us under the 16 us row. None needed a new row, since the existing rows hold each
of them.

Whole circuit at the worst crossings
------------------------------------

ff_rchigh came out worst among the crossings for the figures that feed |Z| (the slowest
oscillator, so the fewest counts, and the largest step error), and the ff crossings for the
phase, which is worst at ff_hot among the corners. One ``measure_ref`` run at ff_rchigh and
one at ff_1v7_hot, outside CI with ``signoff sim``, read:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Figure
     - Limit
     - ff_rchigh
     - ff_1v7_hot
   * - magnitude error, reference load
     - within 8%
     - +1.10% (Np 108, Nref 151)
     - -1.11% (Np 182, Nref 260)
   * - phase error (pi rad)
     - within 0.02
     - +0.0107
     - +0.0112
   * - model |Z| against the transistors
     - within 2%
     - -0.41%
     - +1.68%
   * - supply current, worst phase
     - at most 12 uA
     - 4.87 uA
     - 4.79 uA
   * - clock edge on which ``done`` rises
     - 6996
     - 6996
     - 6996
   * - Np less the ``fosc`` edges seen on the analog side
     - within 3
     - 0
     - 0
   * - ``fosc`` edges less than 1 us apart
     - none
     - 0
     - 0

The runs took 549 and 743 s of CPU (54,036 and 60,230 time points, 314,970 and 422,880 Newton
iterations), with the schematic and the extracted unit array, two runs sharing the machine
with a CI run. The phase there is above the stretch row's 0.01 pi, as it is at ff_hot (see
the pending list).

.. |Z| replace:: \|Z\|
