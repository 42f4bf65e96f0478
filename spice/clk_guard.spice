* clk_guard: turns the output mirrors off when the guard clock stops
.subckt clk_guard vdd vss en vbp gclk mir_on
* clock phases
* gclkd lags gclkb by one inverter. Each path that turns on at gclkd has an nfet on gclk
* in series, so no bucket is ever open to vss and keep at once, on either edge.
xcip gclkb gclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xcin gclkb gclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xcdp gclkd gclkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xcdn gclkd gclkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* switched-capacitor drain on both edges
* Bucket a empties to vss while gclk is low and takes keep over while it is high, bucket b
* the other way round, so every edge hands keep an empty bucket. A clock stuck at either
* level lets the pull-up charge keep and the bucket on it until the detector trips.
* nfets pass keep only below vdd less their threshold, so keep works near vss.
xea bucketa gclkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xta1 keep gclk taka vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xta2 taka gclkd bucketa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xeb1 bucketb gclk emptyb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xeb2 emptyb gclkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xtb keep gclkb bucketb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* Buckets are nfet gate capacitors. MIM buckets spread the trip from 8.2 to 12.4 us over
* corners and supply, because MIM capacitance rises with ss and falls with ff.
xcba bucketa vdd bucketa vss sky130_fd_pr__nfet_01v8 w=6.5 l=6.5 ad=1.885 as=1.885 pd=13.58 ps=13.58 nf=1
xcbb bucketb vdd bucketb vss sky130_fd_pr__nfet_01v8 w=6.5 l=6.5 ad=1.885 as=1.885 pd=13.58 ps=13.58 nf=1

* pull-up, 20 nA
* Five copies of the vbp reference device in series carry a fifth of its 100 nA.
xpu1 pull1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xpu2 pull2 vbp pull1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xpu3 pull3 vbp pull2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xpu4 pull4 vbp pull3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xpu5 keep vbp pull4 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* power-down
* keep is held at vss while en is low, so the detector draws no current there.
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xkr keep enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* level detector, ok is high while keep is low
xdp ok keep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xdn ok keep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* mir_on = en and ok
xnp1 mir_onb ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xnp2 mir_onb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xnn1 mir_onb en mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xnn2 mid ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xop mir_on mir_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xon mir_on mir_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* estimated wire loads
cw1 keep vss 2f
cw2 mir_on vss 5f
cw3 bucketa vss 2f
cw4 bucketb vss 2f
.ends clk_guard
