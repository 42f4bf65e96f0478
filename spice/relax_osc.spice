* relax_osc: current-controlled relaxation oscillator on two MIM capacitors
.subckt relax_osc vdd vss on vbp vbn ichg idis fosc

* copies of the signal current for the comparators and the phase node
xnd idis idis vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ one unit, weak inversion to 400 nA

* threshold, about 0.72 V
xvp vth vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ one bias unit
xv1 vth vth ven vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ long for tail headroom
xven ven on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small drop
xcv vth vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vth against kickback

* timing capacitors
xca ca vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ about 96 kHz at 100 mV
xcb cb vss sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9 $ 7% less, for 50% duty

* steering
* A pfet pair steers ichg, so ichg sits one Vsg above the gate and never jumps
* between the capacitor voltages, and a half-switched pair splits the current
* rather than joining the capacitors.
xsa ichg fosc ca vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ saturated to 0.85 V at ff_hot
xsb ichg pa cb vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches xsa

* reset
* Each capacitor is reset through a resistor, so the node under the switch is
* always held by the resistor. A switched current sink leaves that node
* floating at coarse steps, and a bare switch stores a trapezoidal ringing
* current in the capacitor. Both threw the capacitor by tenths of a volt.
xqa ca qa vss sky130_fd_pr__res_high_po w=0.35 l=320 $ 0.36 Mohm, R C 0.2 us
xrsa qa rsta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ small against the resistor
xqb cb qb vss sky130_fd_pr__res_high_po w=0.35 l=320 $ matches xqa
xrsb qb rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ matches xrsa
xofa ca onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ long L, low leakage
xofb cb onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ long L, low leakage

* comparator A, a pair with a diode on each side
* There is no gain stage. The pair steers its tail between da and ua, and the
* copies of those currents drive the phase node, so every current there is a
* share of the signal current and each transition scales with the period.
xta sa idis vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ one unit
xma da ca sa vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ weak inversion to 400 nA
xra ua vth sa vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matches xma
xla1 da da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ diode, one unit
xla2 nda da vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 nf=1 $ 1.5 units, sets the duty
xla3 nda nda vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ diode
xla4 phase nda vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 4 times, 6 units in all
xua1 ua ua vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ diode, one unit
xua2 hu ua vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 $ half unit hold
xua3 phase fosc hu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum switch

* comparator B
xtb sb idis vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ one unit
xmb db cb sb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matches xma
xrb ub vth sb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matches xma
xlb1 db db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ diode, one unit
xlb2 phase db vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 4 units
xub1 ub ub vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ diode, one unit
xub2 hdp ub vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 $ quarter unit, little standing current
xub3 hd fosc hdp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum switch
xub4 hd hd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ diode
xub5 phase hd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ half unit hold

* phase node, high while ca charges
* The phase is kept as charge on a capacitor that only bounded currents drive,
* so a long time step moves it by a bounded amount and cannot leave it at a
* metastable point, as it did with the fast latch. A trip drives it across the
* steering threshold, and a hold of half a unit then carries it to the rail.
* The holds are copies of the threshold-side currents, so each fades while its
* own comparator is tripped and does not oppose the trip that crosses it.
xcph phase vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, crossing in 5% of a half period
xoff phase on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ off: phase A

* steering threshold and output, about 0.7 V, fosc high while cb charges
* fosc is the first inverter on the phase node. A further full-swing stage
* stores a ringing current at the rails, and a long step that ends with it
* half switched releases that current as a false edge (two at ss_cold).
* While off, fosc is held low by onb, so the phase node's settling as the
* biases fall cannot reach the output as a runt pulse (one at ss_cold at the
* end of a whole run, as on fell).
xs0 fs1 onb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.26 ps=3.26 nf=1 $ four times xs1's W/L, little loss of drive
xs1 fosc phase fs1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ long, little crowbar
xs2 fosc phase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ long, little crowbar
xs5 fosc onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ holds fosc low while off
xs3 pa fosc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ l=0.5 against off leakage
xs4 pa fosc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum width

* reset thresholds
* Reset A waits for the phase to fall below about 0.63 V and reset B for it to
* rise above about 0.77 V, so that at either crossing the hold has turned
* over before the reset ends the trip that drives the phase. With the three
* thresholds at one point, the phase could stop at it for a coarse step and
* turn back.
xka1 rsta phase vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ weak pull-up, low threshold
xka2 rsta phase vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ strong pull-down
xkb1 rstbn phase vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ strong pull-up, high threshold
xkb2 rstbn phase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ weak pull-down
xkb3 rstb rstbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ l=0.5 against off leakage
xkb4 rstb rstbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum width

* off: phase A, both capacitors shorted
xinp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ l=0.5 against off leakage
xinn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum

* estimated wire loads
cw1 ichg vss 5f
cw2 ca vss 5f
cw3 cb vss 5f
.ends relax_osc
