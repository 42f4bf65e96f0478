Real-number model
=================

The model stands in for ``sarzo_core`` around the same sequencer RTL in Icarus. It keeps only
the figures that decide |Z| and phase: the step levels and handover of the source, the
electrode, the peak detector's offset and droop, the comparator's trip points and delay, and
the frequency law of converter and oscillator. The ``measure_ref`` and ``model_char`` benches
measure those figures on the schematic (unit array extracted) at the corner they run at, writes them into a parameter
file and runs the model with it, so one model serves every corner. A measurement takes about
0.6 s of CPU in Icarus, against 14 minutes for the whole circuit on transistors, which is what
makes the sweep over 5 to 40 kOhm and 0 to pi/2 practical.

``model/sarzo_model.sv`` holds two modules. ``sarzo_core_model`` has the control ports of
``sarzo_core`` and drives ``el`` as a Norton source (current, return switch conductance and
compliance). ``electrode_model`` turns that into ``el`` - ``vmid``. Both advance on a grid of
250 ns, the electrode on its points and the core half a step later. Clock edges fall on whole
microseconds, so neither module ever samples a signal in the same instant as the sequencer
changes it. On five loads at tt the results did not change between grids of 50 and 500 ns.

Blocks
------

Stepped source
   Each branch current is the difference of two measured levels, level(n) - level(n-1), where
   level(n) is the current into ``el`` with the lowest n thermometer bits set, at ``vout`` = 0 and
   1 uA in. Any ``therm`` pattern is summed branch by branch, so a sequencer that sets the wrong
   bits is seen. The sum scales with ``iin`` / 1 uA and with (1 + a v), where v is ``el`` -
   ``vmid`` and a is the measured slope at the crest (source and sink each). At a ``sign`` edge
   the current ramps linearly from the old level to the new one and passes half the new level
   at the measured handover time. The current is zero while ``en`` is low, while ``iin`` is
   below ``iin_min`` and 12 us after the last ``gclk`` edge, as the clock guard does.

Electrode
   R parallel with C behind a series resistance rs, with an open (5 pF of node capacitance and
   nothing else) and a short. The return switch conductance (``el_rst``) is in parallel at
   ``el``. Each step is the exact exponential for a current held over the step. ``el`` stops at
   ``vdd``/2 - 0.15 V either side of ``vmid``, where the output mirrors run out of headroom.

Peak detector
   The hold node charges toward a 3.2 us filter of ``el`` plus the tracking error off + g v,
   with a time constant of its charging path and at most 10.4 mV/us, and droops by
   (d0 + d1 v) per 1024 us. It takes the measured step as ``pk_trk`` falls, and sits at
   ``vmid`` while ``pk_rst`` is high or ``en`` is low. The time constant matters only on a
   rounded crest. On the staircase of a resistor each crest step lasts 64 us and the hold
   settles, but on the reference load the detector holds 0.33 mV less than the static error
   says (``peak_hold`` on that load at tt), which a time constant of about 16 us gives.

Comparator
   ``comp`` rises when ``el`` - ``vmid`` passes the rising trip point and falls below the falling
   one. The crossing is placed between grid points, and ``comp`` follows it after the delay at
   the bench's ramp of 0.434 mV/us, scaled by the square root of that ramp over the actual slope,
   and never shorter than the delay at the 5.88 mV step of 6 kOhm.

Converter and oscillator
   f = k x / (1 + 2 td k x) with x = V + voff, where V is the hold voltage, or ``vref`` plus the
   measured offset of the reference path while ``sel_ref`` is high, and V is clipped at 0.6 V.
   The ramp's progress through each half period of ``fosc`` advances at the rate of the
   present input, so an input that changes mid-ramp moves the next edge as it does in the
   circuit. ``fosc`` starts low on ``osc_en``.

Ports
-----

.. list-table:: ``sarzo_core_model`` (parameter ``STEP_NS``, 250)
   :header-rows: 1
   :widths: 14 8 50

   * - Port
     - Dir
     - Description
   * - ``vdd``
     - real in
     - supply (V), for the compliance of ``el``
   * - ``iin``
     - real in
     - stimulator current (A), 1e-6 in normal use
   * - ``vref``
     - real in
     - converter reference above ``vmid`` (V), 0.1 in normal use
   * - ``vel``
     - real in
     - ``el`` - ``vmid`` (V), from ``electrode_model``
   * - ``gclk``, ``en``, ``therm[7:0]``, ``sign``, ``el_rst``, ``pk_rst``, ``pk_trk``, ``sel_ref``, ``osc_en``
     - in
     - the sequencer's controls, as on ``sarzo_core``
   * - ``iel``
     - real out
     - current into ``el`` (A)
   * - ``gel``
     - real out
     - return switch conductance from ``el`` to ``vmid`` (S)
   * - ``el_limit``
     - real out
     - compliance of ``el`` either side of ``vmid`` (V)
   * - ``hold``
     - real out
     - held peak above ``vmid`` (V), for observation
   * - ``comp``, ``fosc``
     - out
     - as on ``sarzo_core``

.. list-table:: ``electrode_model`` (parameters ``STEP_NS``, 250, and ``NODE_F``, 5 pF)
   :header-rows: 1
   :widths: 14 8 50

   * - Port
     - Dir
     - Description
   * - ``iel``, ``gel``, ``el_limit``
     - real in
     - from ``sarzo_core_model``
   * - ``r_ohm``, ``c_farad``, ``rs_ohm``
     - real in
     - the load, changed at any time; ``r_ohm`` of 0 or less leaves C alone
   * - ``open``, ``short``
     - in
     - an open or shorted electrode in place of the load
   * - ``discharge``
     - in
     - empties the load while high
   * - ``vel``
     - real out
     - ``el`` - ``vmid`` (V)

The package ``sarzo_load_pkg`` gives R and C of a parallel load from |Z| and the lag in rad
(``load_r``, ``load_c``). A lag of pi/2 gives R = 0, the capacitor alone.

Parameters
----------

``sarzo_core_model`` reads ``name value`` lines from the file named by
``+sarzo_params=FILE``. An unknown name or a line it cannot read stops the run. Without a
file the model keeps typical values close to the tt run below.

.. list-table::
   :header-rows: 1
   :widths: 26 40 22

   * - Parameters
     - Meaning
     - From
   * - ``src_level_1`` to ``_8``, ``snk_level_1`` to ``_8``
     - level magnitudes (A) with n thermometer bits set
     - ``source_levels`` deck
   * - ``src_slope``, ``snk_slope``
     - relative change of the crest level per volt of ``el`` - ``vmid``
     - ``source_levels``, crest at +0.4 and -0.4 V
   * - ``handover_down_us``, ``handover_up_us``
     - ``sign`` edge to half of the new step-0 level
     - ``source_levels``
   * - ``peak_offset_mv``, ``peak_gain``
     - tracking error off + g v
     - ``peak_hold`` at 50, 70.7, 200 and 400 mV
   * - ``peak_droop_mv``, ``peak_droop_gain``
     - droop d0 + d1 v over 1024 us
     - ``peak_hold``
   * - ``peak_inject_mv``
     - step as tracking ends
     - ``peak_hold``
   * - ``peak_track_us``
     - time constant of the charging path
     - ``peak_hold`` on the reference load, fitted by repeating its stimulus on the model's
       detector
   * - ``comp_trip_up_mv``, ``comp_trip_down_mv``
     - trip points
     - ``zc_char``
   * - ``comp_ramp_rise_us``, ``comp_ramp_fall_us``
     - delay past the trip point at 0.434 mV/us
     - ``zc_char``
   * - ``comp_step_rise_us``, ``comp_step_fall_us``
     - delay at the 5.88 mV step of 6 kOhm
     - ``zc_char``
   * - ``osc_gain_hz``, ``osc_offset_mv``, ``osc_td_ns``
     - k, voff and td
     - ``osc_fv`` at 50, 70.7, 100, 200 and 400 mV
   * - ``osc_ref_offset_mv``
     - reference path against the hold path
     - ``osc_fv`` with ``sel_ref`` high
   * - ``el_headroom``, ``return_ohm``, ``guard_trip_us``, ``iin_min``, ``peak_filter_us``, ``peak_slew``, ``v2i_max``
     - 0.15 V, 2 kOhm, 12 us, 0.2 uA, 3.2 us, 10.4 mV/us, 0.6 V
     - design values, not characterised

``peak_hold`` and ``zc_char`` are the project's own bench decks, run as they are, except for
one run of ``peak_hold`` with the reference load in place of its resistor. ``source_levels``
and ``osc_fv`` are written by ``model/run_model.py``: the first steps ``sine_gen`` from its
crest through every level of both halves in 16 us steps, and the second holds the converter
input at each level for a few oscillator periods at a 20 ns step.

Testbench and loads
-------------------

``model/model_tb.sv`` runs one measurement for each line of ``+loads=FILE``, with the harness's
reset and start timing, and prints a ``result`` line with ``zratio``, ``phase``, ``np``,
``nref``, ``ovr``, ``nozc`` and the clock on which ``done`` rose (6996, as in the whole-circuit
run). ``+vdd=`` and ``+vref=`` set the supply and the reference. Compile the model file first,
because it holds the package:

::

   iverilog -g2012 -o model_tb.vvp model/sarzo_model.sv model/model_tb.sv rtl/sarzo_seq.sv
   vvp -n model_tb.vvp +sarzo_params=model_params.txt +loads=loads.txt +vdd=1.8

A load line is ``label mode a b rs [iin]``:

::

   ref   rc    10e3    16.3e-9  0
   lag90 zl    7070    1.5708   0
   r50k  rc    50e3    0        0
   open  open  0       0        0
   short short 0       0        0
   noiin rc    10e3    16.3e-9  0   0

Mode ``rc`` takes R and C, ``zl`` takes |Z| and the lag in rad. The last column is ``iin`` and
defaults to 1 uA. The self-checking sequencer bench can drive the same two modules directly.
Lags of 0, pi/4 and pi/2 and loads of 5, 40 and 50 kOhm are values on the electrode's ports,
set between measurements with ``discharge`` high. An open or shorted electrode is ``open`` or
``short``, and no input current is ``iin`` = 0, which starves every block: ``comp`` stays low
(``nozc``) and ``fosc`` never runs (``nref`` 0, ``ovr``). A clock stopped in Measure also stops
``gclk``, so the source turns off 12 us later. Reset in mid-measurement and start while busy
need nothing of the model, because it follows the sequencer's controls.

Benches
-------

``model/run_model.py`` is the command of two benches. As ``measure_ref`` it starts the whole
circuit on the reference load in the background (``measure_ref.sp`` built from the header and
netlist that signoff gives, with ``sine_gen`` and ``sarzo_core`` added), runs the four block
decks, fits the parameters and runs the model on the same load. One transistor run a corner
thus serves both the whole-circuit rows and the model's agreement. As ``model_char``
(``--sweep-only``) it runs the block decks and the model on the reference load and the 56
points of the sweep in one Icarus run, without the whole circuit, so that a planted fault in a
block moves a model figure in a few minutes. A failed simulation, a figure that is missing or
not a number, or a fit out of range stops it with a non-zero exit before any figure is
printed.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Figure
     - Meaning
   * - ``zmag_err_pct``, ``phase_err_pirad``, ``supply_ua`` and the rest of the readout
     - the whole circuit's figures, printed first (``measure_ref`` only)
   * - ``zmag_diff_pct``
     - model |Z| against the transistors', from the two ``zratio`` words (``measure_ref``,
       row ``model_zmag``)
   * - ``model_zmag_err_pct``, ``model_phase_err_pirad``
     - the model's errors on the reference load (row ``model_char_zmag`` from ``model_char``)
   * - ``sweep_misses``
     - sweep points outside 8% or 0.02 pi rad, or with no valid result (``model_char``, row
       ``model_sweep_misses``)
   * - ``cpu_s``, ``whole_cpu_s``
     - CPU seconds of the command's simulations, and of the whole-circuit run alone

The parameters are printed too, with ``peak_ref_error_mv`` (the detector's held error on the
reference load, which sets ``peak_track_us``), and each sweep miss is listed in the log as a ``sweep miss:``
line with its figures. The run folder keeps ``model_params.txt``, ``sweep.csv`` and, under
``whole/``, the whole-circuit deck, its log and readout.

Sweep
-----

The sweep covers eight magnitudes in equal ratios from 5 to 40 kOhm and seven lags from 0 to
pi/2 in steps of pi/12. ``make model-sweep`` runs it at tt, ss_cold and ff_hot through a
configuration of one bench (``run_model.py --sweep-only``, the block decks and the model
without the whole circuit), and writes ``doc/model_sweep.txt`` (the run, each corner's worst
errors and its misses), ``doc/model_sweep.csv`` (every point) and the error maps in
``build/model/error_map_CORNER_FIGURE.csv`` (rows of lag, columns of |Z|).

.. |Z| replace:: \|Z\|
