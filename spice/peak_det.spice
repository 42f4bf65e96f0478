* peak_det: tracking peak detector with a leakage-guarded hold on vmid
.subckt peak_det vdd vss en vbp vbn el vmid pk_rst pk_trk hold

* glitch filter on el, about 3.2 us
xrf1 el rf1 vss sky130_fd_pr__res_high_po w=0.35 l=320 $ about 300k a segment
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=320 $ about 300k a segment
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=320 $ about 300k a segment
xrf4 rf3 vf vss sky130_fd_pr__res_high_po w=0.35 l=320 $ about 300k a segment
xcf vf vmid sky130_fd_pr__cap_mim_m3_1 w=36.6 l=36.6 $ 2.7 pF for tau

* control inverters
xtip trkb pk_trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ logic size
xtin trkb pk_trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ logic size
xeip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ logic size
xein enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ logic size

* input pair, hold on the diode side
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ one 100 nA unit
xm1 da hold tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ long L against dibl offset
xm2 x vf tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ long L against dibl offset
xpa da da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ long L against dibl offset
xpb x da vdd vdd sky130_fd_pr__pfet_01v8 w=4.3 l=4 ad=1.25 as=1.25 pd=9.18 ps=9.18 nf=1 $ cancels systematic offset

* Only the excess of the vf side reaches the diode, so the charging current
* is zero or positive and the hold node is the loop's one dominant pole.
xmd x x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ weak diode, x rises little to cut off
xmc1 n1 x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ two copies of the diode
xmc2 n1 x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ two copies of the diode

* Guarded switch: in hold n1 is parked on vmid and the gate sits at vdd,
* well above both channel ends, so the switch is off with reverse gate drive.
xsw hold trkb n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ small for injection
xpark n1 trkb vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ parks n1 in hold

* reset to vmid, also while disabled
xrst hold pk_rst vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ off at negative vgs
xrsten hold enb vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ off at negative vgs

* hold capacitor, 10.4 pF at the low corner
xch1 hold vmid sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ quarter of hold
xch2 hold vmid sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ quarter of hold
xch3 hold vmid sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ quarter of hold
xch4 hold vmid sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ quarter of hold

* estimated wire loads
cw1 x vss 2f
cw2 n1 vss 2f
.ends peak_det
