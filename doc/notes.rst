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
   The first whole-circuit run simulated 13.16 ms and took 47 to 49 minutes of one core at tt.
   A PULSE corner is a simulator breakpoint, after which ngspice cuts the step to a tenth of
   the gap to the next corner, so each clock edge cost about ten time points, and each edge of
   the 250 kHz guard clock about 24 more, with many rejected steps. On 500 us of
   ``measure_ref`` at tt we read 44 points a microsecond as built, 26 with an XSPICE
   ``square`` clock and KLU, 14 with that clock and the guard clock held, and 9 with a
   breakpoint-free clock and the guard clock held (scratch runs of the schematic). Three
   changes brought a run under 10 minutes: the counting windows are a quarter as long with
   both oscillator edges counted, the guard clock is 1/16 of the clock and the guard takes
   charge on both of its edges, and the bench clock is a tanh-edged behavioural source with
   the time step capped at 0.4 us. A whole run of ``measure_ref`` then took 508 s at tt and
   584 s at ss_cold, with the 100 kHz oscillator of that time (scratch runs of the schematic).
   With the working guard, the return switch and the drawn array, whose 81 dummies alone add
   11% of the time, the CI run of commit e934688 read 795 to 998 s of CPU a run, eight runs
   sharing eight cores, so the 10-minute limit is still missed.

Time step cap
   With no breakpoint on the clock, the step is limited only by the cap, and the run is then
   dominated by Newton iterations rather than time points (6.5 iterations a point over
   67,000 points at tt). Capping the step at 0.25 us instead of 0.4 us gave more points and
   no fewer iterations (561 s against 542 s), and Gear integration took 573 s, so the deck
   keeps the trapezoidal rule and 0.4 us.

Ten Newton iterations for each bridge edge
   With the clock stopped, 500 us of ``measure_ref`` at tt took 2,623 iterations; with it
   running, 16,782 (scratch runs of the schematic with the guard clock held). A deck with
   nothing but the clock source and one ``adc_bridge`` showed the same, about 9.5 extra
   iterations an edge, and so did XSPICE's analog ``gain`` block in place of the bridge. XSPICE
   limits the change of a code model's analog input to ``convabsstep`` (0.1 V) a Newton
   iteration, so a 1.8 V edge takes some ten iterations of the whole circuit to arrive. The
   bridges only sample their inputs, so we tried looser limits. With ``convabsstep=10`` a whole run of ``measure_ref`` at tt took 323,000 iterations instead of
   449,000 and 728 s instead of 879 s, with the same done clock and phase, but ``measure_6k``
   at tt stopped at 4.622 ms with a time reversal in the Icarus shim, twice in the same place.
   With ``convabsstep=1`` an edge takes two iterations, and ``measure_6k`` ran through at tt
   in 320,800 iterations and 532 s and at ss_cold in 264,300 iterations and 472 s, but stopped
   at ff_hot at 0.390 ms with the same time reversal (scratch runs of the schematic with the
   extracted array, several runs sharing the machine). A run that can stop is worse than a
   slow one, so the harness keeps the default limit. We have not found why a looser limit
   lets Icarus run ahead of a step that ngspice then takes back.

Truncation tolerance cut by the bridges
   With any XSPICE device in the circuit, ngspice cuts ``trtol`` from 7 to 1 for the whole
   circuit ("Reducing trtol to 1 for xspice 'A' devices"); ``set xtrtol=7`` keeps the 7 that
   every block bench without a bridge runs at. On ``measure_ref`` at tt (scratch runs of the
   schematic with the extracted array, four runs sharing the machine) trtol 1 took 79,368 time
   points, 541,914 iterations and 881 s, trtol 3 took 55,333, 461,421 and 737 s, and trtol 7
   took 41,433, 398,413 and 635 s. Np read 139, 139 and 138, Nref 195 each, phase 524, 522 and
   522, with no double ``fosc`` edge and no count lost between the analog ``fosc`` and Np. The
   one count of Np is the counts' own step of 0.7% (pending ``osc_frequency``). The
   whole-circuit decks then ran at trtol 7.

Counts low at trtol 7
   With the clock divider and the oscillator's new output stage, the CI check of commit
   c8aabc8 read ``model_zmag`` = +2.24% at tt (limit 2%): the model counted Np 140 and Nref
   196, the whole circuit 137 and 196. Three scratch runs of ``measure_ref`` at tt (schematic
   with the extracted array, three runs sharing the machine) held the peak at the same
   70.85 mV above ``vmid`` over the Np window at trtol 1, 3 and 7, and counted Np 139, 139 and
   137 and Nref 195, 195 and 196, in 416,435, 343,415 and 273,496 iterations (629, 522 and
   419 s). So the error is in the oscillator's edges at the looser tolerance, not in the held
   peak; we have not looked at which edges move. The whole-circuit decks now run at trtol 3.

Clock edges into the bridge
   Each clock edge moved the bridge's input by 1.8 V, which XSPICE lets through at 0.1 V a
   Newton iteration. The bench clock now reaches its bridge through a 10:1 divider with the
   threshold at the middle of the divided swing, so an edge takes one or two iterations,
   while the clock node keeps its full swing. On ``measure_ref`` at tt it took 276,313
   iterations against 398,413 (scratch runs of the schematic with the extracted array). In
   the sign-off run of commit 7772546 (one run on the machine, eight cores) the whole runs
   took 232,000 to 328,000 iterations and 593 to 759 s of CPU each, against 471,000 to 626,000
   iterations and 845 to 1264 s in the CI run of commit a253c41; the spec check took 1184 s of
   wall time against 2019 s. Nref read two counts fewer at tt (193 against 195) for the same
   oscillator, which is how far the counts move with the time points alone. With trtol 3 as
   well, the CI check of commit 3638052 stopped ``measure_ref`` at ss_cold, and the model
   bench's own run of the same deck, at 4.598015 ms, 15 ns after a clock edge, with a time
   reversal in the Icarus shim, the failure that the looser ``convabsstep`` gave. An edge
   that reaches the bridge within one iteration lets Icarus take it before ngspice has
   accepted the time point. The divider was taken out again, until the sequencer's image was
   compiled at 1 ns (below).

Time reversals at picosecond precision
   Whole runs of ``measure_ref`` on a load of about 34 kOhm at low lag, inside the 5 to
   40 kOhm range, were voided at tt and at ss_cold on commit 7828be1, each by one line
   "time reversal" from the Icarus shim (58 ps back at 4.55 ms at tt). Over five mismatch
   seeds on about 1 MOhm in parallel with 4.2 nF, four runs at tt were voided by steps back
   of 163 to 961 ps, each within 6 ns after a clock edge. The shim complains when ngspice
   retreats by more than one tick of the Verilog precision, and the kit's cell models set
   that tick to 1 ps. The sequencer's d_cosim image is now compiled at 1 ns: the RTL declares
   ``1ns / 1ns``, and ``make`` copies the kit's functional models under ``build/rtl/kit`` with
   the precision rewritten and checks the precision that the built image declares. The
   logic bench, the reset test and the flow keep the kit's models as they are. At 1 ns the
   voided runs went through with the counts that their own readouts had given (scratch runs
   of the schematic with the extracted array). An image with every ``timescale`` at 10 ns
   left the sequencer idle (``en`` never rose), which we have not explained, so 1 ns stays.

Clock divider back
   With the image at 1 ns, the clock reaches its bridge through the 10:1 divider again. All
   six whole runs went through with no ngspice error, and ``measure_ref`` took 343,415
   iterations at tt, 288,569 at ss_cold and 411,937 at ff_hot, against 454,278, 400,570 and
   533,234 in the CI run of commit b2451ee, with ``measure_6k`` at 324,371, 276,561 and
   390,134 (``signoff sim`` of both benches at the three corners, four runs sharing the
   machine, schematic with the extracted array). At tt ``measure_ref`` read Np 139 and Nref
   195, ``zratio`` 729 and phase 522, against 139, 194, 730 and 522 without the divider.
   ``convabsstep=1`` on top of the divider saved only about 1% more in a scratch run on
   7828be1 and moved Nref by one count, so it is not used.
   With the divider and the 1 ns image, two high-|Z| loads that had been voided before also
   ran through at tt and ss_cold with no ngspice error: 34 kOhm alone read -0.02% and +0.53%
   (Np 663 and 523), and 1 MOhm in parallel with 4.2 nF (38.8 kOhm at 0.488 pi) read -1.25%
   and -1.88% with a phase error of +0.0026 pi, in 593,000 to 739,000 iterations (scratch
   decks of the whole circuit under ``signoff sim``, schematic with the extracted array).

Double oscillator edges in the whole run
   The figure ``fosc_double_edges`` counts ``fosc`` edges less than 1 us apart anywhere in a
   whole run. It read 0 at tt, 1 at ss_cold and 9 at ff_hot, the closest 74 ns apart
   (``measure_ref``, schematic with the extracted array). Each double edge adds two counts,
   which explains most of the -3.3% that ``zmag_ref`` reads at ff_hot (Nref 275). ``osc_char``
   shows the cause at the whole run's step settings: one step spans the trip, the latch flip
   and the reset, and the trapezoidal rule then flips the latch back. Gear integration, or the
   trapezoidal rule with damping (``xmu``), stops the oscillator instead, with the latch held at
   its metastable point, because an implicit rule with a step much longer than the latch's
   regeneration time damps even an unstable mode. ``trtol=1`` removes the double edges but
   takes three times the time points. The oscillator has since been rebuilt without a latch
   (Converter and oscillator, "Double edges at coarse steps").

Oscillator stopped in the middle of a pulse
   With the new comparator, ``measure_6k`` at ss_cold read one double ``fosc`` edge, 23 ns
   apart at 6.982 ms (``signoff sim`` of the whole circuit, schematic with the extracted
   array). A rerun that saved the oscillator's nodes showed an ordinary rising edge of
   ``fosc`` at 6981.99 us and ``osc_en`` falling 36 ns later, so the output stage forced
   ``fosc`` low again. The sequencer stopped the oscillator on a clock edge, at a random
   point of its period, so any run whose last rising edge fell within 1 us of that clock
   gave a runt, roughly one run in ten, and the NOR output stage only decided which way it
   went. The sequencer now tells the oscillator to stop 48 clocks after the Nref window
   closes, and ``osc_en`` falls only on the next falling ``fosc`` edge (a flop on that edge,
   cleared while ``en`` is low), at most one period later and still ahead of the read.
   ``tests/run`` checks that ``fosc`` is low whenever ``osc_en`` falls. A first version held
   the oscillator past the read, where ``sel_ref`` turned the converter back to the held
   peak; a fresh review of the change showed that at 50 mV at the slow corner the last half
   period (13 us) could then outlast ``en`` and be cut again.

Netlist counters unknown after the clock gates went in
   The first simulation of the routed netlist (``flow/run.sh``, kit functional models) gave
   ``np``, ``nref`` and ``zratio`` as X, while the RTL gave 205, 205 and 1024. The falling-edge
   counters were gated on an inverted ``fosc``. With ``fosc`` idling low, that gate's latch was
   closed from time zero and never learnt its enable, and the kit's flop model turns a reset
   release under an unknown clock into X. The RTL hid it, because a clock stuck at X has no
   edge. The falling-edge counters now count the falling edges of a gated ``fosc``, so every
   gate's latch is open while the oscillator idles and takes its window's reset value.

Clock tree took most of the sequencer's power
   In the first routed run the sequencer drew 8.0 uW at tt, 5.5 uW of it in the clock tree,
   which the flow had built of clkbuf_16. A tree of clkbuf_2 brought the clock group down to
   2.4 uW. Latency balancing then still put 11 delay buffers in front of the free-running
   branch to match the gated ones (0.37 uW), and the tree had dummy loads. With
   ``-no_insertion_delay`` and ``-dont_use_dummy_load`` in ``CTS_ARGS`` and the return tail
   counter gated as well, ``flow.logic_ua`` reads 1.73 uA (3.12 uW), against the 2.5 uA budgeted.
   Hold is repaired on the data paths instead, and the fast corner keeps 0.106 ns.

Oscillator power read at its timing rate
   OpenSTA gives every pin on a clock's tree that clock's SDC rate and ignores the VCD there.
   ``fosc`` is constrained at 1 MHz for timing but runs at about 100 kHz, and only from Hold to
   the end of Nref, so each of its synchroniser flops read 40.7 nW. With the clock redefined at
   a 10 us period the same flops read 4.1 nW. The power session now deletes the ``fosc`` clock
   after reading the SDC, so its tree takes the VCD like any other net. ``clk`` runs through the
   whole dump at its SDC rate and is left alone.

Flow run time
   A flow run takes about 4.5 minutes on 2 cores, and the sequencer has only about 1,200 logic
   cells. Pin access alone takes 42 to 47 s, once in global and once in detailed routing, and
   detailed routing needs four to seven iterations of 20 to 30 s. Both stay in the stock flow.

Whole-circuit runs past their time-out
   A clean-clone CI run of commit 50baa29 (circuits and benches as in commit c50c769) failed
   with the ff_hot runs of ``measure_ref`` and ``measure_6k`` stopped at the 40-minute bench
   time-out. The host was slower. The tt run of ``measure_6k`` took 2027 s for 322,024
   iterations, against 661 s for 321,831 in the CI run of commit c50c769, and the other
   finished whole runs were slower by the same factor of about 3. Both whole-circuit benches
   now have 80 minutes, about twice the slowest run seen. The 10-minute goal of a whole run is
   unchanged and still missed.

Real-number model
-----------------

Meas results read as figures
   The first run of the source deck stopped with "src_8 is printed more than once". ngspice
   echoes every ``meas`` result under its own name, in a format close to that of ``print``.
   The bench now reads ``print`` lines (``name = value``) and ``meas`` lines (two spaces after
   the equals sign) as separate kinds, and a name given twice of one kind still stops it.

String case in Icarus
   The first parameter reader used a ``case`` on the parameter's name. Icarus 13 compiled it and
   then stopped at run time with "%cmp/u operand width mismatch" on every line. The model now
   compares the name in an if-else chain.

Package before its user
   ``model_tb.sv`` calls ``sarzo_load_pkg::load_r``, and iverilog reported a syntax error at
   that line when the testbench came before ``sarzo_model.sv`` on its command line. The model
   file is always compiled first.

Doubled oscillator edges in the characterisation
   The first ``osc_fv`` deck counted two to eight oscillator periods at each input with a
   20 ns step. At ff_hot it read 318 kHz at 200 mV and 584 kHz at 400 mV, where about 255 and
   511 kHz were due, because one ``fosc`` edge was doubled in each of those counts. The fit
   gave k = 1.53 MHz/V and voff = -9.4 mV, and the model read the reference load 3.7% high
   (model bench at ff_hot, schematic). The deck now steps at 10 ns and prints the spread of the
   half periods in each count, and the bench stops on a spread above 1.2. At 10 ns the
   largest spread at ff_hot is 1.06, at 400 mV.

Peak detector on a rounded crest
   ``peak_hold`` reads the detector on the staircase of a resistor, whose crest step lasts
   64 us, and the first model took its tracking error of 0.68 mV at 70.7 mV as a static offset.
   The same deck with the reference load in place of the resistor reads 0.35 mV above the true
   crest of ``el`` at tt, because the hold lags a rounded crest. The model now charges the hold
   with a time constant that the bench fits to that run (15.8 us at tt, 11.4 us at ss_cold,
   15.9 us at ff_hot). On the reference load this moves the held value by 0.3 mV, less than one
   count of Np, so ``zratio`` did not change, but a capacitor alone at 40 kOhm now reads
   0.5% lower (model, tt).

Oscillator at the whole-circuit run's steps
   We tried the ``osc_fv`` deck at the whole-circuit run's settings (KLU, trapezoidal, at most
   0.4 us a step) to see whether the model could follow that run's counts. At tt it read
   132 kHz on ``vref`` against 98 kHz at 10 ns, and 450 kHz against 394 kHz at 400 mV
   (scratch runs of the schematic), so a few periods at coarse steps say nothing useful, and
   the model takes the fine run.

Model against the whole circuit at ff_hot
   The model bench on commit e9611a9 read ``zmag_diff_pct`` = +4.14% at ff_hot, against +1.66%
   at tt and +0.69% at ss_cold (limit 2%). Np agrees (186 in the model, 188 on transistors) and
   Nref does not (261 and 275). The whole-circuit run has six ``fosc`` half periods shorter than
   a quarter of the mean in the Nref window and two in the Np window, which the bench counts
   from the analog ``fosc``. At the whole-circuit run's 0.4 us steps the oscillator doubles
   edges and runs fast, as ``osc_char``'s coarse run shows, so the row waits on
   ``osc_double_edges``.

Model bench stopped after its whole run
   In the CI run of commit a253c41 the model bench stopped at every corner after its
   whole-circuit run had finished, with ngspice refusing the expression that counts short
   ``fosc`` half periods ("RHS ... invalid"). The bench appended that count after the end of
   ``measure_run.inc``, whose last step, ``linearize``, leaves a new plot that holds none of the
   run's vectors. The count now goes in before the supply-charge step, and a test runs it in
   ngspice on a square wave with one planted glitch, after a ``linearize`` of its own.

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

Sink spread from the relay and the sink units
   In the CI run of commit b2451ee ``ratio_sink`` read 0.91% against 0.55% for the source.
   With the mirror currents probed over the same 30 seeds at tt (scratch runs of the schematic
   with the extracted array), the source mirror spread was 0.46%, the relay of two w=4 l=16
   units a side 0.67% and the sink mirror of w=8 l=8 units 0.66%, near moderate inversion.
   Only threshold voltage is drawn per device in the kit's mismatch model, and in strong
   inversion that gives a spread that falls with channel length and current alone. A relay of
   eight w=4 l=16 units a side still read 0.39%. Each relay unit is now two w=5 l=20 pfets in
   series, four a side, and each sink unit two w=3 l=15 nfets in series at a W/L of 0.1. The
   30 seeds of ``sine_match`` then read 0.35% for ``ratio`` and 0.37% for ``ratio_sink``
   (``signoff sim signoff/sarzo.toml sine_match --corner tt``, schematic).

Gain difference set by the source
   The source and sink gains of a sample differ by ``gain_diff_pct``, and its sigma is about
   1.2 times the spread of the two mirror paths together, because each standby output carries
   its mirror's error at twice the gm/I. The 30 seeds read 1.15% before the change. With the
   source's w=4 l=16 units kept, they read 0.76% with relay units of two w=4 l=16 pfets and
   sink units of one w=2 l=20 nfet, and 0.58% with the relay as now and sink units of two
   w=4 l=20 nfets (scratch runs of the schematic at tt). The source units are now w=5 l=20
   as well, and ``gain_diff`` reads 0.55% on the 30 seeds against its limit of 0.7%. Over 120
   seeds it reads 0.58%, with 0.36% from the source mirror, 0.24% from the relay and 0.26%
   from the sink mirror (scratch run, schematic).

Sink mirror out of saturation at ss_cold
   With sink units of W/L 0.1 and the old ``vcn`` of two l=12 nfets, the output units sat at
   0.181 V with el at 0.45 V, just under their saturation voltage of 0.184 V (ss_cold, scratch
   run of the schematic). ``vcn`` now comes from four l=12 nfets and leaves 0.27 V across the sink
   mirror, where its upper nfets saturate at 0.13 to 0.16 V over the corners, and the cascodes
   keep 0.18 V at ss_cold.

Slow start with the long units
   The long units hold about 7 pF (gp) and 5 pF (gr) below threshold, and the 50 nA standby
   alone brought ``el`` within 10 nA of its standby level only 202 us after ``en`` (standby
   only, scratch run at tt, schematic), where the first step comes 127 us after ``en``. Until
   ``therm0`` first rises, one more bias unit from ``vbn`` now pulls each pfet mirror gate
   down, and ``sine_steps`` reads its worst step error away from step 0. ``sine_match`` turns
   every branch on at once, so the boost stays off there and ``el`` settles within 100 ppm about
   240 us after ``en``, 100 us before the first read.

Sink left on after the clock stops
   ``clock_stop`` read 11.0 nA and ``guard_trip`` 11.9 and 12.2 nA at tt (limit 10 nA,
   schematic). The middle nodes of the sink units kept the channel charge and fell to about
   -0.3 V as ``gn`` went to 0, and refilled from ``el`` through the cascodes. A slower gate
   (``xoffn`` at l=16) gave 10.3 nA. ``vcn`` and ``nm2`` are now grounded with ``gn``, so the
   charge comes from ``vss``, and the benches read 1.2 nA and at most 0.48 nA at the three
   corners.

Kick and handover with the larger gates
   The kick capacitors were sized at tt to the new gate charge (``xkp`` and ``xkn`` 13.2 um
   square, ``xkr`` 10 um square). The gates now settle through time constants of about 5 us
   at step 0, so the kick's error over corners shows for longer. ``sine_steps`` reads a 10%
   settling of 0.48, 5.6 and 11.6 us at tt, ss_cold and ff_hot, against 0.32, 3.5 and 4.9 us
   before, and a half-level crossing of 0.38, 0.47 and 0.36 us, against 0.22, 0.27 and 0.23 us
   (schematic). Driving ``xkr`` from a slow copy of ``sign`` changed neither figure.

Charge left by the slower sink
   The sink path now follows a step about 3.2 us late over a quarter wave, against 0.9 us
   before (``sine_steps`` waveform at tt, scratch run of the schematic). The sine stops at the
   sink's crest, so ``sine_charge`` reads ``sine_left_mv`` of 3.31, 3.74 and 3.41 mV at tt,
   ss_cold and ff_hot, against -0.10, -0.39 and -0.09 mV before (limit 4 mV, schematic), and
   3.00 to 3.77 mV at the five crossings. A sink of single w=2 l=20 units read 2.10 mV at tt
   but would raise the expected sigma of ``gain_diff_pct`` from about 0.58% to 0.65%, and a
   relay of two w=4 l=16 pfets in series read 2.65 mV. The closed return switch takes this
   charge away, and 50 us after it opens at most 0.10 mV is left over the 30 seeds.

Clock guard
-----------

Leak device out of the model's range
   A single w=0.42 l=20 leak nfet made the kit's BSIM model stop with a negative ``Pclm`` at ss.
   The leak then became two w=0.42 l=8 nfets in series at ``vbn``, and has since gone with the
   change to both clock edges below.

One bucket always on keep
   When the guard clock was slowed to 62.5 kHz we first refilled ``keep`` on both edges with two
   buckets in antiphase, each filled from ``vdd`` through pfets, against a 10 nA leak to ``vss``.
   ``guard_trip`` (tt, schematic) then tripped 35 us after the last edge instead of about 12 us.
   One bucket is always switched onto ``keep``, so the leak drains the 0.29 pF bucket as well as
   the 72 fF keep capacitor. The keep capacitor is gone, and the buckets alone set the time.

Pfet switches let go of keep
   With the buckets as the only capacitance, the guard tripped while the clock still ran (``keep``
   fell to 0.07 V in ``guard_trip`` at tt, schematic). A pfet switch with its gate at 0 V stops
   conducting once ``keep`` falls below its threshold (about 0.9 V), so ``keep`` left its bucket
   and the leak emptied the small capacitance left on ``keep``. The guard is now turned over. Every edge hands ``keep``
   an empty bucket through nfets, a 20 nA pfet stack at ``vbp`` pulls it up, and the detector
   trips on a rising ``keep`` at 0.64 to 0.72 V, where nfets still pass.

Trip time over corners
   With MIM buckets (13 um square) the trip came 8.2 us after the last edge with ff at 1.7 V and
   70 C, and 12.4 us with ss at 1.9 V and 0 C (``guard_trip``, schematic). Most of the spread is
   the MIM capacitance, which the corners move up 11.5 % with ss and down 11 % with ff. The buckets
   are now nfet gate capacitors (w=6.5 l=6.5, gate at ``vdd``), whose oxide follows the process
   the other way. ``guard_trip`` now reads 11.7 to 12.3 us at tt, ss_cold and ff_hot, and 11.0
   and 13.0 us at those two crossings.

Peak detector
-------------

Held value high
   The first cut held 3.5 to 4 mV above the peak, from the drain mismatch of its mirror. The
   pair and mirror are longer, the turn-off diode weaker and the charging pfet 7.5% wider. At
   ff_hot ``peak_hold`` now reads -0.06 to -0.17 of the allowance.

Droop over margin
   With the old 4096-clock Np window, ``droop_mv`` was 0.55 to 1.51 mV at ff_hot against the
   plan's 0.5 mV, and grew with the held voltage. ``hold_error`` still passed, because a
   tracking offset of +0.5 to +1.5 mV partly cancelled it. The window is now 1024 clocks, and
   ``peak_hold`` reads a droop of 0.14 to 0.38 mV at ff_hot (schematic). The tracking offset
   is then cancelled less, and the worst ``err_ratio`` rose from +0.25 to +0.37 (ss_cold,
   50 mV), still well inside the allowance.

Release at the crest
   The second review expected an overshoot of about 20 mV if the detector were released with
   ``el`` at its peak. ``peak_hold``'s crest case shows at most 0.37 mV (ss_cold), because the
   charging current is limited by the detector's own mirror to about 0.12 uA (10.4 mV/us into
   about 11.5 pF at tt). The sequencer still releases at Measure + 512.

Comparator
----------

Hysteresis from a latch ratio
   The first cut took its hysteresis from a cross-coupled pfet pair of w=1.2 against diode
   loads of w=1 l=1. w=1 is a bin edge of the kit's pfet model, so the nominal ratio gave
   almost no feedback, 0.08 mV of hysteresis in ``zc_char`` at tt (schematic). Over 30
   mismatch samples at tt, with the deck's triangle widened to +-15 mV (schematic), the offset
   sigma was 4.1 mV and the hysteresis 0.19 to 0.34 mV in 22 samples and 3.5 to 9.3 mV in 7
   others. With the deck's own +-3 mV triangle, 8 of the 30 samples printed nothing. Each mV
   of hysteresis adds about 1.15 us to every edge on the reference load, and on 6 kOhm a trip
   window that straddles a staircase level moves one edge type by a whole 32 us step.

   The comparator now has four stages. The nfet input pair (w=60 l=3, 150 nA a side) works
   into 2 MOhm strings of res_high_po that hang from one shared pfet diode. The diode only
   sets the common mode, so no pfet load adds its mismatch to the offset, and the stage has a
   gain of about 8. A pfet pair on nfet diodes with cross-coupled devices at 0.68 of their
   width follows, then a pfet pair into an nfet mirror and an output stage that trips near
   the mirror's own level. The hysteresis is set by about 9 nA, which the output steers to a
   tap at 1/13 of either load string, so it depends on a current ratio and a resistor ratio
   only. ``zc_char`` now prints the phase error that each sample's trip points and delays
   give on the reference load's ramp and on the 6 kOhm staircase, and the rows ``zc_hyst``,
   ``zc_phase_ref`` and ``zc_phase_6k`` hold every one of 30 seeds at tt.

   ==============================  =======  =======  =======  =======================
   ``zc_char`` (schematic)         tt       ss_cold  ff_hot   30 seeds at tt
   ==============================  =======  =======  =======  =======================
   hysteresis (mV)                 0.41     0.38     0.46     0.38 to 0.44
   offset (mV)                     0.00     0.00     0.00     sigma 0.72, worst -1.36
   ramp delay, rising (us)         1.68     1.68     1.70     -1.43 to 4.62
   ramp delay, falling (us)        2.15     2.15     2.16     -0.72 to 5.25
   step delay, rising (us)         0.82     0.82     0.82     0.72 to 1.01
   step delay, falling (us)        1.12     1.12     1.02     1.02 to 1.22
   ``phase_ref_err_pirad``         0.0037   0.0037   0.0038   0.0035 to 0.0040
   ``phase_6k_err_pirad``          0.0019   0.0019   0.0018   0.0017 to 0.0020
   ``idd_ua``                      0.562    0.557    0.567    0.52 to 0.61
   ==============================  =======  =======  =======  =======================

   The delays run from the true crossing, so the ramp delays hold half the hysteresis over
   0.434 mV/us (about 0.47 us). Over mismatch they also hold the offset over the ramp, which
   cancels in the average of both edges. The deck's steps of at most 0.1 us read the delays
   within 0.04 us of runs at 10 ns (scratch runs at the three corners, schematic). Before the
   change ``idd_ua`` read 0.598, 0.587 and 0.626 uA at the three corners, and 0.44 to 0.66 uA
   over the 30 seeds. The ramp delays before were 0.97 and 0.88 us at tt. With the new
   comparator's parameters the real-number model (``model_char``, block decks on the
   schematic) reads a phase of 522 on the reference load at tt, ss_cold and ff_hot, 0.0049 pi
   rad of error, against 518 and 0.0029 pi rad before. The whole-circuit runs have not been
   repeated with this comparator.

Pfet loads set the offset
   Our first redesign kept pfet diode loads (w=2 l=1.5) with a cross-coupled pair at 0.7 of
   their width, an nfet pair of w=8 l=1.5 and a switched hysteresis current. Over 10 mismatch
   samples of ``zc_char`` at tt (scratch runs, schematic) the hysteresis held between 0.65 and
   1.0 mV, but the offset sigma was 2.6 mV. The kit's threshold mismatch is 5.9 mV um for a
   pfet against 3.4 mV um for an nfet, and a pfet load in moderate inversion has about half the
   gm/I of the weakly inverted input pair, so it passes half its mismatch to the input. Loads
   large enough for 0.4 mV would have put about 1 pF on each output, and long ones leave the
   input pair no headroom at ss_cold. The loads are now resistors.

Narrow current sources
   For the hysteresis current we first took three pfets of w=0.5 l=16 in series at ``vbp``,
   which by W/L against the 100 nA unit (w=2 l=4) should carry 2 nA. They carried 6.4 nA (an
   operating point at tt, schematic), and the hysteresis read 3.6 mV. The current now goes into
   the load strings' taps, where 9 nA from two w=0.5 l=16 nfets moves each trip point by about
   0.18 mV.

Slow single-ended stage
   With the resistor stage driving a pfet pair straight into an nfet mirror, the mirror's
   output had to leave the rail on a few millivolts of drive. ``zc_char`` at tt (scratch run,
   schematic) then read 2.6 us past the rising trip point and 5.3 us past the falling one. The
   pfet pair on cross-coupled diodes now comes first, and the mirror stage has 100 nA, which
   brought the delays past the trip points to about 1.2 and 1.7 us.

Input pair near triode at ss_cold
   With the shared diode at w=24 l=1.5, ``d1`` sat only 0.11 V above the tail at ss_cold
   (operating point, schematic), at the edge of saturation for the weakly inverted pair. The
   diode is now w=48 l=0.6, which leaves 0.17 V there. The second stage's pfet pair sits in its
   own well, tied to its source, so its tail keeps 0.15 to 0.26 V at the three corners and at
   the crossings.

Offset of the third stage
   Over 30 samples at tt (scratch runs, schematic) the offset sigma came out at 0.82 mV, where
   the first two stages' sensitivities gave 0.54 mV. With the third stage drawn very large it
   fell to 0.57 mV, so the third stage's mirror (then w=0.7 l=0.8) carried most of the rest.
   The mirror is now w=1.5 l=1.2, which costs about 0.5 us on the falling edge.

Delay read as hysteresis
   The slow triangle's delay adds to both trip points. On the present circuit at tt (scratch
   runs, schematic) a triangle at 0.08 mV/us read 0.66 mV of hysteresis, 0.45 mV at
   0.02 mV/us, 0.41 mV at 0.012 mV/us, 0.38 mV at 0.005 mV/us and 0.36 mV at 0.00125 mV/us.
   ``zc_char`` moves at 0.012 mV/us within 6 mV of ``vmid``, so it reads about 0.05 mV high.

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
   then read -2.15, -2.11 and -2.12 mV at tt, ss_cold and ff_hot.

Mismatch leaves charge too
   With the first sink mirror (w=8 l=8 units), over the 30 samples of ``sine_match`` at tt, the source and sink gains (its ``ratio`` and
   ``ratio_sink`` per sample) differ with a sigma of 0.92 %, about 135 pC or 17 mV on 8.15 nF after
   each measurement. The ``electrode_charge`` row runs without mismatch and does not see this.
   A return switch in ``sine_unfold`` now ties ``el`` to ``vmid`` while ``el_rst`` is high, after
   the sine and until 16 clocks after ``en`` falls. In ``sine_charge`` at tt over 30 mismatch
   samples, the sine leaves 19.2 mV sigma (worst -40.5 mV) as the switch closes, and 4.6 uV
   sigma (worst -14 uV) is left 50 us after it opens.

Operating point read as charge
   The first ``sine_charge`` run with the switch read +0.75 mV at tt and +9.6 mV at ff_hot. Before
   ``en``, the idle output mirrors' leakage (96 pA at ff_hot) through the bench's 100 MOhm held
   ``el`` below ``vmid``, and the closed switch then returned it to ``vmid``, so the bench counted
   its own offset as charge. The deck now starts ``el`` at ``vmid`` with an initial condition, and
   reads -0.6 to -2.2 uV at the three corners.

Start-up
--------

Slow cascode gate
   The source mirror's cascode gate ``vcp`` is a diode of two w=0.42 l=20 pfets on one 100 nA
   unit, and it drives ten w=8 l=2 cascodes. In the first cut it settled within 0.5 mV only 102 us after enable
   at tt. A cascode gate sets no current, so ``startup`` holds the cascode gates to 10 mV, and
   ``vbp`` and ``vbn`` to 0.5 mV. ``startup`` then reads 78.6, 86.4 and 70.1 us at tt, ss_cold
   and ff_hot, still set by ``vcp``.

Layout
------

Latch-up rule across the array
   The first cut of ``sine_array`` had substrate taps only in the guard ring around the array
   (about 190 by 170 um), and Magic's full rules reported 540 LU.2 errors, because every
   n-diffusion must lie within 15 um of a p-tap. A p-tap strip now runs in every gap between
   columns and joins the ring at top and bottom. The column pitch grew from 17.3 to 17.8 um
   for it.

Contacts at the ring corners
   The kit's guard ring procedure, asked for mcon on all four sides, drew the rows of two sides
   into each other at every corner (8 errors of ct.2 in KLayout and mcon.2 in Magic, minimum
   mcon spacing 0.19 um). The ring now has mcon on its left and right sides only, where the
   source straps land on m1, and the top and bottom sides join them through li.

Port labels on vias
   Port labels placed at a via centre were moved by Magic onto the via (via3 for the buses,
   mcon for ``vss``), so they no longer sat on metal. Each bus now carries its label on an m4
   stub left of its first via, and ``vss`` is on an m1 tab outside the ring.

Converter and oscillator
------------------------

Oscillator at 200 kHz
   The changed plan moved the oscillator to about 200 kHz at 100 mV. A 200 kHz version was
   built: each capacitor charged straight from its own copy of ``v2i``, every bias a copy of
   the signal current over a sense diode, and a current-starved latch with slow reset gates,
   because faster ones gave double ``fosc`` edges at the whole-circuit run's coarse steps.
   ``osc_char`` met every oscillator row with it at tt, ss_cold and ff_hot (schematic), but its
   coarse run took 47 to 76 time points a period, read a 70.7 mV ratio 9% low at ff_hot and
   32% low at ff_1v7_hot, and whole-circuit runs of ``measure_ref`` with it had not finished
   after 20 minutes at any corner. The 100 kHz two-capacitor oscillator stays, so Np and Nref
   are about half the plan's counts (Nref about 205 at tt), with both edges counted.

Double edges at coarse steps
   ``osc_char``'s coarse run (KLU, trapezoidal, steps of at most 0.4 us) read ``double_edges``
   of 21, 9 and 21 at tt, ss_cold and ff_hot (schematic). In one long step comparator B
   tripped, the latch flipped, the reset emptied ``cb`` and the comparator released. The latch
   nodes were pulled down by two-unit sinks, which cannot carry the current that the
   trapezoidal rule reverses in the next step, so the latch flipped back. The same run stopped
   for 100 us at 400 mV at tt (2 edges where about 78 were due), with ``pa`` and ``pb``
   alternating about 0.79 V and both comparators released, because a step much longer than the
   latch's regeneration time leaves its metastable point nearly neutral. The run still passed
   its edge check, which only asked for more than 100 edges in all. Each input segment must now
   give 80% of the edges that the fine run's frequency calls for, or ``double_edges`` is not
   printed, and the old circuit reads 0 edges at 400 mV there. The latch is gone. The phase
   is now the charge on a 100 fF MIM node (``phase``) that only bounded copies of the signal
   current drive, so one step can move it by a bounded amount but cannot leave it at a
   metastable point. ``osc_char`` now reads ``double_edges`` of 0 at all three corners.

Strong latch and slow reset gates
   Our first attempts kept the latch. A ratioed latch with full-strength pull-downs still gave
   9 double edges at tt in the coarse run and stalled for 5 to 30 us at a time. Adding reset
   gates that one ``vbp`` unit charged into 50 to 110 fF gave 4 to 17 double edges at tt. The
   switched drain of the bias pfet kicked ``vbp``, a gate node held hard down and weakly up rang
   between -0.6 and 2.1 V, and at 400 mV the oscillator locked with both comparators tripped
   once a reset had not finished before the other trip.

Time points of the phase node
   A phase held on two MIM nodes, each set by its own comparator and cleared by the other,
   gave no double edges at any corner but took 7129 to 8551 coarse points. Every resolved
   ramp and threshold crossing costs a few points whatever its speed, so the number of
   events per edge is what counts. One phase node, comparators without gain stages and a
   pfet pair steering ``ichg`` brought tt to about 4400. The pair holds ``ichg`` about 1.09 V at
   tt, so the node no longer jumps between the capacitor voltages. Each comparator is now a
   pair with a diode on each side, and copies of the diode currents drive the phase node,
   four units up from B and six down from A. The trip is soft, spread over about 100 mV of
   ramp, but all its currents are shares of the signal current, so it scales with the period.
   The I R resistors that cancelled the old gain stage's delay then gave ``td_ns`` of -8 to
   -12 and ``ratio400_err_pct`` of 0.5 to 0.75 at tt, and were removed.

Reset of the idle capacitor
   A current sink behind a switch left the node between them floating at coarse steps. It
   went to 3.75 V and threw ``ca`` to 0.62 V when the switch opened (1 double edge at tt and 2
   at ff_hot in a variant with stronger holds). A sink fed from the other comparator's idle
   current locked up at ff_hot with both capacitors above the threshold, and a sink gated by a
   pass switch from ``idis`` kicked that bias and gave 202 to 238 double edges at ss_cold. A
   bare l=8 switch took 15% more points. Each capacitor is now reset through 0.36 MOhm and a
   small switch (R C 0.2 us). A longer resistor (l=400) saves points but leaves charge at
   400 mV, giving ``ratio400_err_pct`` of 0.52 at tt and 0.66 at ff_hot.

Reset against hold
   With the holds and the resets switched at the steering threshold, the phase could stop
   half-way for one long step, the reset then ended the trip that drove it, and the opposite
   hold turned it back. This gave 1 double edge in 32 extra coarse runs at step limits of 0.25
   to 0.7 us, and 1 at ss_cold with a two-stage inverter chain. The resets now have their own
   thresholds, 60 to 80 mV below (A) and above (B) the steering threshold at tt, so the hold
   has turned over before a reset acts.

False edge from the output chain
   With ``fosc`` two inverters after the steering threshold, ``osc_char`` read 2 double edges at
   ss_cold. A long step ended with the chain half switched, and the second inverter, which
   had kept a trapezoidal ringing current at its rail, swung past its final value and back.
   ``fosc`` is now the first inverter on the phase node and also steers ``ca``. A two-unit
   current-limited output stage avoided the false edge too, but its threshold moves the other
   way over corners and gave ``duty_pct`` of 47.9, 49.5 and 45.9. With the present circuit,
   27 extra coarse runs (step limits of 0.25 to 0.7 us, reset resistor and phase capacitor 10%
   off) gave no double edge. ``cb`` is 7% smaller than ``ca`` for 50% duty.

Runt pulse as the oscillator stops
   With the whole runs at trtol 7, ``fosc`` gave two edges 8 ns apart on 6 kOhm and 0.39 us
   apart on the reference load at ss_cold, both at 6.982 ms, as ``osc_en`` fell after the Nref
   window (sign-off run of commit 7772546, schematic with the extracted array; the time is the
   readout's ``fosc_min_gap_at``). No counter was open, but the output is not clean. As the
   converter's currents and the threshold collapse, the phase node moves before the off
   switch holds it, and the output inverter passed that on. The output stage is now a NOR of
   the phase node and ``onb``: a pfet in series with the pull-up and an nfet to ground hold
   ``fosc`` low while the oscillator is off. Both runs then read no double edge and a shortest
   gap of 4.5 and 4.4 us, and ``osc_char`` moved by less than 0.8 ns of delay and 0.1% of ratio
   (scratch runs of the schematic with the extracted array).

Open: coarse time points
   ``coarse_points`` reads 4546, 3877 and 5360 at tt, ss_cold and ff_hot, against 2917, 3528 and
   4531 before (+56%, +10% and +18%). The figure at tt before counted the 100 us stall at
   400 mV, and at the other corners the old circuit took about 12.5 points an edge, which would
   give about 3950 at tt. The present circuit takes about 16.5 points an edge. At 400 mV,
   ff_hot, the whole half period of about 1 us runs at steps below 0.13 us, set by the reset
   and by the ramp through the comparator input. The points scale with the frequency, so the
   +15% limit at ff_hot would need ``f_ref_khz`` about 7% lower than before. A whole-circuit run
   of ``measure_ref`` at tt took 79368 points and 968 s (69805 and 879 s before).
