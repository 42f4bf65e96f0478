* zc_comp: zero-crossing comparator, el against vmid
.subckt zc_comp vdd vss en vbp vbn el vmid comp

* en inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ logic size
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ logic size

* input pair on resistor loads
xt1a tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 100 nA unit
xt1b tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 100 nA unit
xt1c tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 100 nA unit
xm1 d1 el tail vss sky130_fd_pr__nfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.6 ps=120.6 nf=1 $ area sets the offset
xm2 d2 vmid tail vss sky130_fd_pr__nfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.6 ps=120.6 nf=1 $ area sets the offset
* Both loads hang from one pfet diode, which only sets their common mode, so its
* mismatch does not reach the offset as a pfet load's would.
xtop top top vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.6 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=1 $ low Vsg for headroom
xr1a top tap1 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ tap at 1/13
xr1b tap1 r1b vss sky130_fd_pr__res_high_po w=0.35 l=640 $ 2 Mohm string, gain 8
xr1c r1b r1c vss sky130_fd_pr__res_high_po w=0.35 l=640 $ 2 Mohm string, gain 8
xr1d r1c d1 vss sky130_fd_pr__res_high_po w=0.35 l=640 $ 2 Mohm string, gain 8
xr2a top tap2 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ tap at 1/13
xr2b tap2 r2b vss sky130_fd_pr__res_high_po w=0.35 l=640 $ 2 Mohm string, gain 8
xr2c r2b r2c vss sky130_fd_pr__res_high_po w=0.35 l=640 $ 2 Mohm string, gain 8
xr2d r2c d2 vss sky130_fd_pr__res_high_po w=0.35 l=640 $ 2 Mohm string, gain 8

* hysteresis
* About 9 nA is sunk from the tap on the side that the output holds. At the tap it moves
* the trip point a thirteenth as far as it would at d1 or d2, about 0.18 mV each way.
xh1 hs vbn hm vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ two in series, 9 nA
xh2 hm vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ two in series, 9 nA
xsh1 tap1 comp hs vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ switch
xsh2 tap2 o4 hs vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ switch

* second stage, pfet pair on diodes with positive feedback
* The pair sits in its own well, tied to s2, for headroom at ff_hot.
xt2 s2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 100 nA unit
xq1 f1 d1 s2 s2 sky130_fd_pr__pfet_01v8 w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ offset over stage gain
xq2 f2 d2 s2 s2 sky130_fd_pr__pfet_01v8 w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ offset over stage gain
xnd1 f1 f1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ diode load
xnd2 f2 f2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ diode load
xnx1 f1 f2 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=1.5 ad=0.493 as=0.493 pd=3.98 ps=3.98 nf=1 $ 0.68 of diode, never latches
xnx2 f2 f1 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=1.5 ad=0.493 as=0.493 pd=3.98 ps=3.98 nf=1 $ 0.68 of diode, never latches

* third stage to single ended
xt3 s3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 100 nA unit
xr1 e3 f1 s3 s3 sky130_fd_pr__pfet_01v8 w=1.5 l=0.8 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ small for speed
xr2 o3 f2 s3 s3 sky130_fd_pr__pfet_01v8 w=1.5 l=0.8 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ small for speed
xn3d e3 e3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ mirror
xn3m o3 e3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ mirror
xoff o3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ o3 low when disabled

* output stage, tripping near the mirror's own level
xnc o4 o3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ matches xn3d
xpl o4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ about 50 nA
xpu o4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ comp low when disabled

* output inverter
xop comp o4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ logic size
xon comp o4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ logic size

* estimated wire loads
cw1 o3 vss 2f
cw2 o4 vss 2f
cw3 d1 vss 5f
cw4 d2 vss 5f
.ends zc_comp
