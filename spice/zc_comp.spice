* zc_comp: zero-crossing comparator, el against vmid
.subckt zc_comp vdd vss en vbp vbn el vmid comp

* input stage with a weak latch load
xt1a tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 100 nA unit
xt1b tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 100 nA unit
xt1c tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 100 nA unit
xt1d tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 100 nA unit
xm1 d1 el tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ wide for gm
xm2 d2 vmid tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ wide for gm
xpd1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ diode load
xpd2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ diode load
* The cross pair is a hair wider than the diodes, which sets the hysteresis
* at 2 n Vt ln(ratio), a fraction of a millivolt.
xpx1 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 nf=1 $ ratio sets hysteresis
xpx2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 nf=1 $ ratio sets hysteresis

* second stage to single ended
xt2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 100 nA unit
xm3 e1 d2 tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ subthreshold pair
xm4 o2 d1 tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ subthreshold pair
xp3 e1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ mirror load
xp4 o2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ mirror load

* rail-to-rail stage
xpc o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ strong pull-up
xnl o3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 100 nA unit
xpu o3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ comp low when disabled

* output inverter
xop comp o3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ logic size
xon comp o3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ logic size

* estimated wire loads
cw1 o2 vss 2f
cw2 o3 vss 2f
.ends zc_comp
