Design notes
============

Each failure met while building Sarzo, with its cause and the fix. Figures name the bench and
corner that gave them, and all come from schematic simulation.

Sequencer and benches
---------------------

Counters clocked twice in Icarus
   The first whole-circuit run counted some oscillator edges twice. An ``adc_bridge`` with
   separate low and high thresholds passes an input inside its unknown band to Icarus as an
   extra edge. The bridges into the sequencer now have one threshold at ``vdd/2``.

Digital clock corrupts the sequencer
   To save time points we tried the 1 MHz clock as an XSPICE ``d_osc`` into d_cosim. Icarus then
   ran ahead of analog time steps that ngspice later rejected, and the shim printed "time
   reversal" errors (58 in 300 us at tt). The sine started 7 us early, so the sequencer had
   lost clock edges. The clock is an analog pulse into a bridge again, which gave no such error.

Own test read the wrong line
   ``tests/run`` took the Icarus log's last line as the summary, but ``$finish`` prints after it,
   so the test could never pass. It now looks for the summary line anywhere in the log.

Whole-circuit run time
   A whole measurement is 13.16 ms of simulated time. With the clock as an analog pulse, ngspice
   takes about 40 time points per microsecond (each clock edge costs about ten), at about 4.5
   Newton iterations a point and 1.4 ms an iteration: the core has about 600 BSIM4 devices, and
   the kit's model gives each about five internal nodes (3232 equations). These figures come
   from a 300 us run of ``measure_ref`` at tt. The guard clock now runs only while the sine
   runs (4.7 ms of the 13.16 ms), since each of its edges also costs about twenty points. A run
   still takes far longer than 5 minutes (see the README for the measured figure), so that
   target is still open.

Sine generator
--------------

Slow handover at the zero crossings
   Each output mirror's gate carries 22 units of about 0.28 pF, 6.4 pF in all, and must swing
   about 70 mV (source) or 46 mV (sink) between the standby current (50 nA in) and step 0
   (148 nA in), driven only by those currents. Before the fix the current crossed zero 2.8 us
   after the sign edge and reached half of step 0 after 4.8 to 5.1 us (scratch run at tt), and
   ``sine_steps`` read a 10 % settling of 10.5 us at tt. MIM capacitors driven from the sign now
   put about that gate charge onto both mirror gates and the relay at the edge. ``sine_steps``
   reads ``cross_us`` of 0.20 to 0.29 us over the three corners.

Spikes from the handover kick
   The first kick came from the fast sign inverter and spiked ``el`` by 9 uA for about 20 ns,
   because the gate step couples through the mirror drains into the cascode nodes. A separate
   long-channel inverter (l=3 and l=12) now gives the kick edges of about 100 ns, which leaves
   a bump of at most 2 uA for about 0.1 us in the old direction.

Kick charge over corners
   The kick delivers about 110 % of the needed charge at ss_cold and 80 % at ff_hot, because the
   MIM capacitance, vdd and the gate swing do not track. The 10 % settling then takes 3.4 us
   (ss_cold) and 5.0 us (ff_hot), while the half-level crossing stays below 0.3 us.

Trapezoidal ringing on branch currents
   With the trapezoidal rule, ``i(vel)`` alternated by 0.4 % from one time point to the next in
   ``sine_match``, so the old settled check passed or failed depending on the point it landed
   on. That is why 15 of 30 samples printed no ``ratio`` in an earlier CI run. ``sine_match``
   and ``sine_steps`` now use Gear integration and 10 us averages, and ``sine_match`` stops with
   an error if a read still moves by more than 100 ppm. ``clock_stop`` met the same ringing
   (0.6 uA alternating on the load capacitor once the mirrors snapped off) and also uses Gear.

Clock guard
-----------

Leak device out of the model's range
   A single w=0.42 l=20 leak nfet made the kit's BSIM model stop with a negative ``Pclm`` at ss.
   The leak is now two w=0.42 l=8 nfets in series at ``vbn``.

Peak detector
-------------

Held value high
   The first cut held 3.5 to 4 mV above the peak, from the drain mismatch of its mirror. The
   pair and mirror are longer, the turn-off diode weaker and the charging pfet 7.5% wider. At
   ff_hot ``peak_hold`` now reads -0.06 to -0.17 of the allowance.

Droop over margin
   ``droop_mv`` over the Np window is 0.55 to 1.51 mV at ff_hot and up to 1.29 mV at tt,
   against the plan's 0.5 mV at ff_hot, and grows with the held voltage. ``hold_error`` still
   passes, because a tracking offset of +0.5 to +1.5 mV partly cancels it, so this is lost margin
   rather than a miss.

Release at the crest
   The second review expected an overshoot of about 20 mV if the detector were released with
   ``el`` at its peak. ``peak_hold``'s crest case shows at most 0.37 mV (ss_cold), because the
   charging current is limited by the detector's own mirror to about 0.12 uA (10.4 mV/us into
   about 11.5 pF at tt). The sequencer still releases at Measure + 512.

Electrode
---------

Floating operating point on a capacitor alone
   The first ``sine_charge`` run put ``el`` at 24 mV, because a capacitor alone gives ``el`` no DC
   path and the operating point settled on the output mirrors' balance. The bench now has
   100 MOhm across the capacitor (a time constant of 0.8 s).

Charge left after the sine
   Stopping on the falling zero crossing left the quarter-wave charge of 1.63 nC on the
   electrode. With the stop at the negative crest, the first ``sine_charge`` run still left
   -6.4 mV on 8.15 nF at tt, -8.3 mV at ss_cold and -4.8 mV at ff_hot, against a 201 mV swing.
   Three causes added up. The source and sink gains differed by 0.17 %: the single wide output
   cascodes (w=80 and w=40) sat a few millivolts off their narrow input cascodes through the
   model's width terms and bins. The output cascodes are now ten copies of the input cascode,
   and the sink cascodes are l=2. The bench also started the sine 19 us after ``en``, while the
   array and cascode biases were still charging; it now starts 128 us after ``en`` as the
   sequencer does, and reads its starting level before ``en``. The rest, about -1.5 mV, is the
   charge the output mirrors' gates take when they come up from off to standby. ``sine_charge``
   now reads -2.15, -2.11 and -2.12 mV at tt, ss_cold and ff_hot.

Mismatch leaves charge too
   Over the 30 samples of ``sine_match`` at tt, the source and sink gains (its ``ratio`` and
   ``ratio_sink`` per sample) differ with a sigma of 0.92 %, about 135 pC or 17 mV on 8.15 nF after each measurement. The ``electrode_charge`` row
   runs without mismatch and does not see this. It needs a system remedy, such as shorting
   ``el`` to ``vmid`` after the sine stops, which the sequence does not have yet.

Start-up
--------

Slow cascode gate
   The source mirror's cascode gate ``vcp`` is a diode of two w=0.42 l=20 pfets on one 100 nA
   unit, and it drives ten w=8 l=2 cascodes. In the first cut it settled within 0.5 mV only 102 us after enable
   at tt. A cascode gate sets no current, so ``startup`` holds the cascode gates to 10 mV, and
   ``vbp`` and ``vbn`` to 0.5 mV. ``startup`` then reads 78.6, 86.4 and 70.1 us at tt, ss_cold
   and ff_hot, still set by ``vcp``.
