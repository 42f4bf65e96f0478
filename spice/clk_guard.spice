* clk_guard: turns the output mirrors off when the guard clock stops
.subckt clk_guard vdd vss en vbn gclk mir_on
* guard clock inverse
xgp gclkb gclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xgn gclkb gclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* edge pump
* Each rising gclk edge lifts the pump node and shares its charge into keep, so only
* edges refill keep. A clock stuck at either level lets keep run down through the leak.
xcp pump gclk sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrst pump gclkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xshr keep gclkb pump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xck keep vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* leak, about 8 nA
xlk keep vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* level detector, long channels against crowbar current on a slow keep
xd1p det keep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xd1n det keep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* mir_on = en and not det
xnp1 mir_onb det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xnp2 mir_onb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xnn1 mir_onb en mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xnn2 mid det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xop mir_on mir_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xon mir_on mir_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* estimated wire loads
cw1 keep vss 2f
cw2 mir_on vss 5f
.ends clk_guard
