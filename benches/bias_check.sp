bias check
.include ../spice/bias.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
* array tap stand-in for the check only
itap itap 0 0.5u
xb vdd 0 en itap vbp vbn bias
* unit loads
xp1 op vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
vop op 0 0.9
xn1 on vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
von on 0 0.9
.control
op
print -i(vop)/1e-7 i(von)/1e-7 v(vbp) v(vbn) v(itap)
print -i(vdd)
.endc
.end
