* clk_guard: turns the output mirrors off when the guard clock stops
.subckt clk_guard vdd vss en vbn gclk mir_on
* switched-capacitor refill
* The bucket fills from vdd while gclk is low and empties into keep while it is high,
* so only clock edges refill keep. A clock stuck at either level lets the leak run it down.
xfill bucket gclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xdump keep gclk bucket vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xcb bucket vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xck keep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* leak, about 10 nA
* Two l=8 devices in series stand in for l=16, because the kit's long narrow bin
* fails its parameter check at ss.
xlk1 keep vbn leak vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xlk2 leak vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* level detector, long channels against crowbar current on a slow keep
xd1p det keep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xd1n det keep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* mir_on = en and keep high
xop1 ok det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xon1 ok det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xnp1 mir_onb ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xnp2 mir_onb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xnn1 mir_onb en mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xnn2 mid ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xop mir_on mir_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xon mir_on mir_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* estimated wire loads
cw1 keep vss 2f
cw2 mir_on vss 5f
.ends clk_guard
