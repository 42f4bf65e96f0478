Design review
=============

The plan was reviewed twice before any circuit existed. The first review found ten faults,
which the plan fixed. The second found three more in the sequence, which the sequencer now
handles. This table keeps each fault with the test or run that covers it today, or the pending
row it waits under. "Pending" means the part that would show it is not built yet.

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
       0.5, 30.5, 128.5 and 250.5 us. The self-checking logic bench around the model is
       pending (``logic_bench``).
   * - 2
     - The oscillator's threshold delay adds 2 td to each period, so Np/Nref read high by
       2 td (f_ref - f_p), 3 to 4% with a 400 mV reference.
     - blocks ``zmag_ref``
     - ``vref`` sits 100 mV above ``vmid`` and td is held to 50 ns.
     - ``zmag_ref`` at every corner; ``osc_char`` prints td and the ratio errors at 50, 70.7 and
       400 mV. The model bench that carries td is pending (``model``).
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
     - ``zmag_ref``; ``osc_char`` ratio errors. The model bench's V-to-I figures are pending
       (``model``).
   * - 5
     - A hold capacitor on ``vss`` stores the ``vmid`` source drop, 1% per 100 Ohm.
     - blocks ``zmag_ref``
     - Bottom plate and reset switch on ``vmid``.
     - ``measure_ref`` and ``measure_6k``, with 100 Ohm in series with ``vmid``.
   * - 6
     - Starting the sine at pi/4 left a start transient that never decays near pi/2.
     - sweep misses
     - Start at the crest.
     - ``measure_ref``; ``sine_charge`` starts at the crest into a capacitor alone. The model
       sweep to pi/2 is pending (``model``).
   * - 7
     - 40 kOhm was exactly full scale and overflowed ``zratio``.
     - sweep misses
     - Full scale 8 x ``vref``, ``zratio`` in 1/1024, ``ovr`` at a ratio of 4.5.
     - The sequencer test in ``tests/run`` runs ratios of 4.0 and 4.6 (``ovr`` clear, then set).
       The logic bench at 40 and 50 kOhm and the model sweep are pending.
   * - 8
     - A clock stopping in Settle or Measure froze ``therm`` with ``en`` high and left up to
       10 uA DC in the electrode.
     - hazard
     - ``clk_guard`` turns both output mirrors off after about 10 us without a guard clock edge.
     - ``clock_stop``: the whole circuit loses its clock at the crest in Measure, and the
       ``el`` current 20 us later must be below 10 nA (row ``clock_stop``).
   * - 9
     - About 110 ungated flops cost 2.9 to 3.2 uA, not 2.0 uA.
     - margin
     - Clock-gated counters and result registers.
     - Pending (``flow``, goal ``supply_total_ua``): the sequencer has no gating or flow yet.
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
       charge.
     - ``sine_charge`` runs the sequencer's 144 steps into 8.15 nF alone (row
       ``electrode_charge``); ``tests/run`` checks that the step sequence sums to zero charge.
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
