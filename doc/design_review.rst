Design review
=============

The plan was reviewed twice before any circuit existed. The first review found ten faults,
which the plan fixed. The second found three more in the sequence, which the sequencer now
handles. A third review read the changed plan that cut the whole-circuit run time (counting
windows of 1024 clocks with both oscillator edges counted, a faster oscillator, a slower guard
clock, the electrode return switch and a breakpoint-free bench clock). It worked its cases by
hand and in small calculations, and simulated no circuit. A fourth review read the built
circuit (commit 7828be1), its netlists, benches, RTL and notes, and each of its faults was
then shown with scratch runs at tt. This table keeps each fault with the test or run that
covers it today, or the pending row it waits under. "Pending" means the part that would show
it is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Measure ended at pi/4 with current flowing, so the fourth voltage crossing fell on the
       stop and ``nozc`` was set for lags above pi/4.
     - blocks phase rows
     - Measure runs 2304 clocks from the crest and ends on a falling current crossing, after
       the last edge window has closed.
     - ``measure_ref`` phase rows (``function_phase_tt``, ``phase_ref``); the sequencer test in
       ``tests/run`` checks that the sine never stops while ``pk_trk`` is high, at lags of
       0.5, 30.5, 128.5 and 250.5 us. The self-checking logic bench around the model
       (``logic_bench``) measures at lags of 0, pi/4 and pi/2 with no ``nozc``.
   * - 2
     - The oscillator's threshold delay adds 2 td to each period, so Np/Nref read high by
       2 td (f_ref - f_p), 3 to 4% with a 400 mV reference.
     - blocks ``zmag_ref``
     - ``vref`` sits 100 mV above ``vmid`` and td is held to 50 ns.
     - ``zmag_ref`` at every corner; ``osc_char`` prints td and the ratio errors at 50, 70.7 and
       400 mV. The ``model`` bench fits td from its own oscillator deck at each corner and
       compares the model with the transistors (``model_zmag``).
   * - 3
     - At a zero crossing the step-0 current had to charge a cold output mirror, 5 to 15 us
       late on 6 kOhm.
     - blocks ``phase_6k``
     - Both output mirrors carry a matched standby current.
     - ``phase_6k`` at every corner; ``sine_steps`` prints the handover delay at every corner.
   * - 4
     - Channel-length modulation of an uncascoded V-to-I output changed the copy ratio between
       the two counts by 1.6 to 3.3%.
     - margin
     - Cascoded output and copy; the 100 mV reference.
     - ``zmag_ref``; ``osc_char`` ratio errors; the ``model`` bench's converter and oscillator
       fit at each corner.
   * - 5
     - A hold capacitor on ``vss`` stores the ``vmid`` source drop, 1% per 100 Ohm.
     - blocks ``zmag_ref``
     - Bottom plate and reset switch on ``vmid``.
     - ``measure_ref`` and ``measure_6k``, with 100 Ohm in series with ``vmid``.
   * - 6
     - Starting the sine at pi/4 left a start transient that never decays near pi/2.
     - sweep misses
     - Start at the crest.
     - ``measure_ref``; ``sine_charge`` starts at the crest into a capacitor alone; the model
       sweep to pi/2 (``model_sweep_misses``, record of ``make model-sweep``).
   * - 7
     - 40 kOhm was exactly full scale and overflowed ``zratio``.
     - sweep misses
     - Full scale 8 x ``vref``, ``zratio`` in 1/1024, ``ovr`` at a ratio of 4.5.
     - The sequencer test in ``tests/run`` runs ratios of 4.0 and 4.6 (``ovr`` clear, then set).
       The logic bench measures 40 kOhm (``ovr`` clear) and 50 kOhm (``ovr`` set), and the
       model sweep reaches 40 kOhm.
   * - 8
     - A clock stopping in Settle or Measure froze ``therm`` with ``en`` high and left up to
       10 uA DC in the electrode.
     - hazard
     - ``clk_guard`` turns both output mirrors off about 12 us after the last guard clock edge.
     - ``clock_stop``: the whole circuit loses its clock at the crest in Measure, and the
       ``el`` current 20 us later must be below 10 nA (row ``clock_stop``). ``guard_trip`` stops
       the 62.5 kHz guard clock low and high with the sine at its crest into the reference load
       (rows ``guard_trip``, 9 to 16 us from the last edge to ``mir_on`` low, and ``guard_off``).
   * - 9
     - About 110 ungated flops cost 2.9 to 3.2 uA, not 2.0 uA.
     - margin
     - Clock-gated counters and result registers.
     - The ``flow`` bench's ``logic_ua`` (row ``logic_current``) and the goal ``supply_total_ua``.
       The sequencer has 216 flops behind 12 clock gates and reads 1.73 uA at tt.
   * - 10
     - The sine steps on the counting clock, so the four edge delays share one rounding.
     - minor
     - Subtract 2 from the four-edge sum.
     - ``phase_ref``, ``phase_ref_fine``; the sequencer test checks the phase count at four
       lags.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Releasing the peak detector at the crest, with ``el`` already at its peak, lets the
       charging path slew and hold an overshoot. On 6 kOhm alone the release step is the whole
       peak, and no row checked |Z| there.
     - could block |Z| on small loads
     - ``pk_rst`` is released at Measure + 512, where ``el`` is at or below ``vmid`` for every
       lag from 0 to pi/2.
     - ``peak_hold`` drives the stepped sine with the late release (row ``hold_error``) and
       prints the crest release for comparison (``crest_err_ratio``); row ``zmag_6k`` checks
       |Z| in ``measure_6k``.
   * - 12
     - Stopping the sine on a zero crossing left a quarter-wave of charge, 200 mV on 8.15 nF,
       which corrupts the next measurement.
     - wrong |Z| on repeated measurements
     - The sine runs 256 more clocks to its negative crest, so the whole sine carries no net
       charge. Source and sink mismatch still leaves 17 mV sigma, so a return switch in
       ``sine_unfold`` ties ``el`` to ``vmid`` while ``el_rst`` is high, from one clock after
       the sine until 16 clocks after ``en`` falls.
     - ``sine_charge`` runs the sequencer's 144 steps into 8.15 nF alone and drives ``el_rst``
       as the sequencer will. It reads what the sine leaves as the switch closes (row
       ``electrode_charge``) and what is left after it opens (``electrode_residual`` over 30
       mismatch samples, ``electrode_residual_corners``). ``el_switch`` holds the switch's
       leakage, reset time and charge injection (``return_leak``, ``return_reset``,
       ``return_inject``). ``tests/run`` checks that the step sequence sums to zero charge.
       Two back-to-back whole-circuit measurements would take two hours of simulation and are
       not run.
   * - 13
     - Nref was read, and the oscillator stopped, while the counter's synchroniser could still
       let edges in.
     - up to 20% |Z| error
     - After each counting window the oscillator runs and the selection holds for 64 clocks
       before the read, the mux change or the division.
     - ``tests/run`` checks at both reads that the count has not moved for 16 clocks, that the
       oscillator is still on and the reference still selected.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The comparator and latch delays of the oscillator scale as 1/I and cancel in the ratio,
       but the R C lift is a fixed time. Sized to cancel 150 ns at 100 mV, it would leave
       +62 ns at 70.7 mV and -112 ns at 400 mV, -1.7% on the reference load and +22% at
       400 mV. A constant 15 ns alone gives 2.2% at 400 mV at a fast corner.
     - blocks ``zmag_ref``
     - The lift cancels only the part of the delay that does not scale with the current, and
       ``td_ns`` is the intercept of the period against 1/V. The ratio errors at 50 and
       400 mV are held directly.
     - ``osc_char`` rows ``osc_td`` (within 15 ns), ``osc_ratio50`` and ``osc_ratio400``
       (within 2%) at every corner.
   * - 15
     - The start transient -A cos(phi) e^(-t/tau) is zero only at 0 and pi/2 of lag. At
       0.488 pi (tau 4.2 ms) the held peak is 1.38% low, on top of the oscillator's delay
       term at the top of the range.
     - sweep margin
     - None in the circuit. The model carries the transient.
     - The model sweep (``model_sweep_misses``) at the same corner as each ``model`` run.
   * - 16
     - With mismatch, source and sink gains differ by 0.92% sigma, 29 nA sigma of DC into
       ``el``. On a capacitor alone that ramps 3.7 mV a period, 15.6 mV by the last crest, a
       7.8% sigma error of |Z|. A resistive path (10 kOhm in the reference load) holds it at
       0.3 mV.
     - hazard on capacitive loads
     - None yet. A real electrode has a Faradaic leak, and the return switch clears the
       charge after each measurement.
     - Not covered on a capacitor alone. The model has no mismatch input yet; a scratch model
       run at tt with the source gain raised by 0.92% read +8.2% on a capacitor alone, a sweep
       miss. ``el_return`` covers the charge after the measurement only.
   * - 17
     - ``osc_en`` rises at Measure + 2304 while the sine runs 256 more clocks, so the
       oscillator and the sine draw together. At the plan's budgets that is 12.3 uA, hidden
       in an average over the whole sine phase.
     - could hide a ``supply_current`` miss
     - The supply row takes the worst of three averages: the sine, its last quarter period
       (the tail) and the counting phase.
     - ``supply_current`` (``measure_ref`` prints ``sine_ua``, ``tail_ua`` and ``count_ua``).
   * - 18
     - A guard timer of C dV / I with spreads of 20%, 10% and 10% spans 8.1 to 18.2 us
       against an 8 us refill and a 20 us row, so it could trip while the clock runs or
       leave 1.8 us to turn off.
     - hazard for the measure rows and ``clock_stop``
     - The guard is checked on its own at every corner and crossing.
     - ``guard_trip`` rows (trip between 9 and 16 us, ``el`` current below 10 nA 20 us after
       the last edge) at every corner, ``clock_stop`` at every corner, crossings in the
       corners record.
   * - 19
     - A bridge with a band between its thresholds turns a time point inside an edge into a
       second event, and an extra ``fosc`` edge would add a count that nothing checks.
       Late clock edges skew launch against sample by up to 0.4 us a delay, which moves the
       phase budget from 5.35 to 5.75 us.
     - hazard, minor for phase
     - Every bridge into Icarus has one threshold at vdd/2. The run checks both paths.
     - ``done_clock_ref`` and ``done_clock_6k`` (``done`` rises on the clock that Icarus
       gives, compared in ``tests/run``); ``np_edges_ref`` (Np against the ``fosc`` edges
       counted on the analog side).
   * - 20
     - If the clock stops while ``el_rst`` is high, the electrode stays tied to ``vmid``, and
       a stimulus that drives ``el`` below -0.6 V while Sarzo is idle turns the open switch on.
     - minor
     - None. A closed return switch is the safe state of a stimulator electrode, and every
       nfet drain already on ``el`` clamps it at -0.6 V. Wider compliance is the later
       g5v0d10v5 output stage.
     - Not covered by a test.
   * - 21
     - The run time was claimed, not shown: 7.1 ms at the measured point rates gives 6.7 to
       10.5 minutes.
     - could miss the 10-minute limit
     - Time every whole-circuit run at every corner.
     - The README's run-time table, from the CI run that it names.
   * - 22
     - Below about 3 kOhm at the slow corner, ``fosc`` falls under 48 kHz, and the edge
       synchronisers may still let a count in when it is read 64 clocks after its window.
     - minor, outside the 5 to 40 kOhm range
     - None.
     - Not covered by a test.

Fourth review, of the built circuit
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The comparator's cross pair (w=1.2) against its diodes (w=1, l=1) sat on a pfet bin
       edge, so the nominal hysteresis was 0.08 mV but a mismatch draw could latch. Over 30
       seeds of ``zc_char`` the offset sigma was 4.1 mV, and 7 samples had 3.5 to 9.3 mV of
       hysteresis. 9.3 mV costs 0.021 pi on the reference load's 0.434 mV/us ramp, and on
       6 kOhm a trip window that straddles the 5.88 mV step moves one edge type by a whole
       32 us step (0.031 pi). One whole-circuit mismatch sample on the reference load read
       +0.046 pi.
     - fails the phase rows over mismatch
     - Redesigned. The input pair (w=60 l=3) works into 2 MOhm ``res_high_po`` loads that hang
       from one shared pfet diode, so no pfet load adds offset. About 9 nA, steered by the
       output into a tap at 1/13 of either load, sets the hysteresis by a current and a
       resistor ratio. The later stages have cross-coupled devices at 0.68 of their diodes,
       so they cannot latch.
     - ``zc_char`` sweeps +-20 mV and computes each sample's phase error on the 6 kOhm
       staircase and on the reference load's ramp. Rows over 30 seeds at tt: ``zc_hyst``
       (at most 1 mV), ``zc_phase_6k`` and ``zc_phase_ref`` (within 0.01 pi); the same phase
       figures without mismatch at every corner; ``phase_ref`` and ``phase_6k`` at every
       corner.
   * - 24
     - The converter's and the peak detector's offsets set the spread of |Z|. Over 30 seeds
       ``osc_char``'s ratio error at 70.7 mV had a sigma of 2.36% and ``peak_hold`` at
       70.7 mV a held sigma of 1.18 mV, about 2.9% sigma of |Z| on the reference load and
       twice that at 5 kOhm. Whole-circuit mismatch samples read -2.9, -2.5 and +1.5%.
     - |Z| yield
     - Offsets cancelled in the count, and the peak detector's offset cut. Not built yet.
     - Pending (``zmag_mismatch``).
   * - 25
     - The corners record gave crossings of the oscillator before it was rebuilt, so its
       statement that every row held at every crossing was not shown for the present
       oscillator, and the comparator and sink change as well.
     - record not true
     - Rerun the crossings of every changed block, and the whole circuit at the worst
       crossing.
     - ``make crossings`` (every block bench at the five crossings) and one whole-circuit
       run at ff_rchigh and ff_1v7_hot, in the corners record.
   * - 26
     - ``ratio_sink`` read 0.91% against its 1% limit, from w=8 l=8 sink units near moderate
       inversion and a two-unit relay. A source-to-sink gain difference also flows as DC
       through a capacitive electrode's resistance during the measurement. One whole-circuit
       mismatch sample on about 1 MOhm in parallel with 4.2 nF read +4.45% against -1.37%
       nominal.
     - margin, and |Z| on high-resistance capacitive loads
     - The sink units are two w=3 l=15 nfets in series, the relay four units a side of two
       w=5 l=20 pfets in series, and the source units w=5 l=20, so every mirror unit is long
       and in strong inversion, where the kit's threshold mismatch falls with length.
     - ``ratio_sink`` and ``ratio_sigma`` (30 seeds), and ``gain_diff``, the sigma of
       the source less the sink gain over 30 seeds (at most 0.7%, which leaves under 1% of
       |Z| at 3 sigma on the reference load). The capacitive load's DC waits under
       ``zmag_mismatch``.
   * - 27
     - ngspice's Icarus shim voided any run that stepped back by more than 1 ps, the
       precision of the kit's cell models. Runs on an in-range 34 kOhm load were voided at
       tt and ss_cold, and four of five mismatch seeds on 1 MOhm in parallel with 4.2 nF at
       tt, by steps back of up to 961 ps.
     - whole-circuit runs voided
     - The sequencer's d_cosim image is compiled at 1 ns precision, from copies of the kit's
       cell models under ``build/``.
     - ``make`` checks the precision that the built image declares, and
       ``tests/test_precision.py`` tests that check; every whole-circuit run of ``make test``
       must end without an ngspice error. The 34 kOhm and 1 MOhm loads ran through at tt and
       ss_cold in scratch runs (design notes, "Clock divider back").

Fifth review, of the oscillator stop
------------------------------------

The change that stops the oscillator only on a falling ``fosc`` edge went to a fresh
reviewer with the specification and the changed plan alone. It worked the cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - In the plan as reviewed, ``osc_en`` was held past the Nref read while ``sel_ref``
       fell at the read, so the converter finished the last period on the held peak. At
       50 mV at the slow corner (about 37.5 kHz) that half period is 13.3 us, ``en`` falls
       about 14 us after the read, and it could cut the pulse 0.7 us after it rose.
     - blocks ``fosc_double_edges_6k``
     - The oscillator is told to stop 48 clocks after the Nref window closes, on the
       reference, so it stops within one reference period (13.3 us at 75 kHz) and before
       the read, 30 us ahead of ``en``.
     - ``tests/run`` checks that ``fosc`` is low whenever ``osc_en`` falls, that the
       oscillator has stopped at the Nref read, and runs the schedule at 37.5 and 75 kHz;
       ``fosc_double_edges_ref`` and ``fosc_double_edges_6k`` at every corner.
   * - 29
     - At 50 mV at the slow corner, two ``fosc`` periods of the window synchroniser take up
       to 53 us, so the Np count is frozen only 11 us before its read at 64 clocks.
     - costs margin
     - None. The margin holds down to about 31 kHz, below the 5 kOhm load's rate at every
       corner.
     - ``tests/run`` reads both counts stable for 16 clocks before their reads at 37.5 and
       75 kHz.
   * - 30
     - A reset that comes just after a rising ``fosc`` edge clears the hold with ``en`` and
       forces ``fosc`` low, a runt.
     - minor
     - None. An aborted measurement clears its counters, and no whole-circuit run resets
       in the middle.
     - Not covered by a test.
   * - 31
     - The double-edge rows count ``fosc`` edges closer than 1 us. Near 40 kOhm at the
       fast corner the oscillator's half period on the held peak is itself about 1 us, so
       the same figure would flag a correct run there.
     - minor, for the check
     - The rows run on the reference load and 6 kOhm, whose half periods are at least
       3.3 us. A run near 40 kOhm is judged by its count against the analog edges instead.
     - ``np_edges_ref``; the 34 kOhm and 38.8 kOhm scratch runs (design notes, "Clock divider
       back").

.. |Z| replace:: \|Z\|
