* relax_osc: current-controlled relaxation oscillator on two MIM capacitors
.subckt relax_osc vdd vss on vbp vbn ichg idis fosc

* copies of the signal current for the comparators and the latch
* unit w=4 l=1 stays in weak inversion up to 400 nA
xnd idis idis vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* threshold, about 0.72 V
xvp vth vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ one bias unit
xv1 vth vth ven vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ long for tail headroom
xven ven on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xcv vth vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vth against kickback

* timing capacitors
* ichg charges one capacitor while the other is held at zero, so no discharge
* mirror has to match it and each threshold costs one overshoot per half period.
* The resistors lift each comparator input by I R while its capacitor charges,
* so the trip comes R C earlier and cancels the part of the trip delay that
* does not scale with the current.
xca ra vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ 100 kHz at 100 nA
xcb rb vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xqa ca ra vss sky130_fd_pr__res_high_po w=0.35 l=18 $ R C about 12 ns
xqb cb rb vss sky130_fd_pr__res_high_po w=0.35 l=18

* steering and reset
* A capacitor is let go on the fast edge of the latch and the next one taken
* on the slow edge, so the two are never joined. The charge left on ichg in
* between goes into the next ramp. Each reset also waits for the slow edge, so
* that it cannot take the trip away before the latch has turned over. The
* resets are long (R C about 40 ns) because a stiff reset rings under the
* trapezoidal steps of the whole-circuit run and can flip the latch.
xsa ichg pbn ca vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsb ichg fosc cb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xrsa ra fosc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xrsb rb pbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* comparator A, ga falls when ca passes vth
* tail and gain sink one unit each, gain pfet twice a load
xta sa idis vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xma da ca sa vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xra oa vth sa vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xla1 da da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xla2 oa da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xga1 ga oa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xga2 ga oa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xka ga idis vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xfa ga on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* comparator B
xtb sb idis vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmb db cb sb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xrb ob vth sb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xlb1 db db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xlb2 ob db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xgb1 gb ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xgb2 gb ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xkb gb idis vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xfb gb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* phase latch, pa high while ca charges
* The pull-downs are two-unit copies of the signal current, gated by the other
* side, so they draw nothing at rest and both edges scale with the period.
* The slow edges also let ngspice follow the latch with the coarse time steps
* of the whole-circuit run, where a minimum-size latch rings and flips twice.
xpa1 pa gb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpa2 pa pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpa3 pa pb ka vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpa4 ka idis vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xpb1 pb ga vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpb2 pb pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpb3 pb pa kb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xpb4 kb idis vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* off: phase A, trips released
xinp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xinn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xoa pa on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xob pb onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* output and switch drive
* pfets are l=0.5, since an off minimum-length pfet leaks 10 to 20 nA at ff_hot
xop fosc pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xon fosc pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xbp pbn pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xbn pbn pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* estimated wire loads
cw1 ichg vss 5f
cw2 ca vss 5f
cw3 cb vss 5f
.ends relax_osc
