Sarzo datasheet
===============

Sarzo measures the impedance of one stimulator electrode at 977 Hz on SKY130 and reports its
magnitude and phase. It drives a 10 uA stepped sine current into the electrode, holds the
voltage peak, converts it to an oscillator count, and times the voltage zero crossings
against the current crossings. The sine comes from a 1 uA input current copied by an array of
matched nfet units and steered in thermometer order, so it needs no ROM or DAC. One
measurement takes 6996 clocks of 1 MHz and draws less than 5 uA from the analog supply
(4.70 uA at tt in the CI run of commit c50c769, schematic with the extracted array).

Block diagram
-------------

::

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

How a measurement runs
----------------------

A rising ``start`` (sampled on ``clk``) begins a fixed schedule. The analog blocks wake for
128 clocks while the electrode is held at ``vmid`` by its return switch. The sine then starts
at its crest and runs two periods to settle, and over the next 2304 clocks the peak detector
tracks three positive half periods while the sequencer times four voltage crossings. The sine
stops on a current zero crossing, the return switch closes, and the oscillator is counted for
1024 clocks on the held peak (Np) and for 1024 clocks on ``vref`` (Nref), both of its edges
counted. The oscillator is told to stop 48 clocks after the Nref window closes and stops on
its next falling edge, so its last pulse is never cut short. The divider then forms the results and ``done`` rises on clock 6996 after the start.

.. list-table:: Results
   :header-rows: 1

   * - Register
     - Meaning
   * - ``zratio[12:0]``
     - Np / Nref in units of 1/1024, so |Z| = zratio / 1024 x 10 kOhm
   * - ``phase[11:0]``
     - voltage lag, signed, in units of pi/2048 rad
   * - ``np[12:0]``, ``nref[12:0]``
     - the raw counts
   * - ``done``, ``busy``
     - measurement finished, measurement running
   * - ``ovr``
     - Np / Nref at 4.5 or above (above 45 kOhm), or a counter full
   * - ``nozc``
     - a voltage crossing missing from its window

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.7 to 1.9 V
   * - ``iin``
     - in
     - 1 uA DC from the stimulator's current source, into the array's diode
   * - ``vmid``
     - in
     - electrode return at mid-supply
   * - ``vref``
     - in
     - converter reference, 100 mV above ``vmid``
   * - ``el``
     - inout
     - electrode
   * - ``clk``
     - in
     - 1 MHz clock
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``start``
     - in
     - starts a measurement when idle
   * - results
     - out
     - the registers in the table above

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply ``vdd``
     - 1.7 to 1.9 V
   * - Temperature
     - 0 to 70 C
   * - Clock ``clk``
     - 1 MHz, one measurement is 6996 clocks
   * - Input current ``iin``
     - 1 uA DC, with at least 1 GOhm output resistance
   * - ``vmid``
     - mid-supply, source resistance 100 Ohm or less (each 100 Ohm costs up to 1% of |Z|)
   * - ``vref``
     - ``vmid`` + 100 mV
   * - Electrode
     - 5 to 40 kOhm of |Z| and 0 to pi/2 of lag at 977 Hz, ``el`` within ``vmid`` +-0.4 V

The corners simulated are tt (1.8 V, 27 C), ss_cold (slow transistors, 1.7 V, 0 C, high
resistors and capacitors) and ff_hot (fast transistors, 1.9 V, 70 C, low resistors and
capacitors). Five further crossings of these ranges are recorded in the corners record.

Electrical characteristics
--------------------------

Each figure is the least, the one at tt (the worst of several cases there) and the greatest
over the corners tt, ss_cold and ff_hot, from one run of ``make test`` named in the table's
caption. Source says whether a figure comes from the real-number model, from the schematic
(every block as drawn in SPICE, with estimated wire loads), from the schematic with the unit
array extracted from its layout, from the sequencer RTL or from its routed netlist. The rows
and their limits are those of the sign-off configuration; the pending list names every figure
still short of its limit.

.. include:: characteristics.rst

Curves
------

The plots are written by ``doc/plots.py`` (``make plots``) from the CI run named under
Electrical characteristics and from the model sweep's record.

.. figure:: sine_steps.png

   Current into ``vmid`` + 0.4 V through one period, and each step's error against
   10 uA sin((k + 1/2) pi/16). Each level is the step's settled current, read 0.2 us
   before the next step (``sine_steps`` at tt, schematic with the extracted array).

.. figure:: hold_error.png

   Held voltage less the true peak, against the peak, with the allowance of 1.5% + 1.5 mV
   (``peak_hold``, schematic).

.. figure:: model_phase.png

   Phase error against lag, highest and lowest over 5 to 40 kOhm at each corner (model sweep).

.. figure:: model_zmag_map.png

   |Z| error over the sweep at tt (model sweep).

.. figure:: supply.png

   Analog supply current less the delivered current through one measurement, averaged over
   10 us (``measure_ref`` at tt, schematic with the extracted array).

.. figure:: sine_array_layout.png

   The unit array as drawn, 198 by 171 um.

.. |Z| replace:: \|Z\|
