peak_hold: peak detector on the stepped 977 Hz sine, read at the end of Np
.include ../spice/bias.spice
.include ../spice/peak_det.spice
.include ../spice/zc_comp.spice

.param vpeak=0.0707

* supplies, peak_det on its own source for its current
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vmids vmids 0 {vdd/2}
rmid vmids vmid 100

* bias from a stand-in for the array tap
itap itap 0 0.5u
xbias vdd 0 en itap vbp vbn bias

* controls from standard cells
ven enr 0 {vdd}
xben enr 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
vrst rstr 0 pwl(0 {vdd} 512u {vdd} 512.005u 0)
xbrst rstr 0 0 vdd vdd pk_rst sky130_fd_sc_hd__buf_1
vtrk trkr 0 pwl(0 {vdd} 2304u {vdd} 2304.005u 0)
xbtrk trkr 0 0 vdd vdd pk_trk sky130_fd_sc_hd__buf_1

* stepped sine from its crest, stopped at the negative crest
vel els vmid pwl(0 {vpeak*0.99518} 32u {vpeak*0.99518} 33u {vpeak*0.95694} 64u {vpeak*0.95694}
+ 65u {vpeak*0.88192} 96u {vpeak*0.88192} 97u {vpeak*0.77301} 128u {vpeak*0.77301}
+ 129u {vpeak*0.63439} 160u {vpeak*0.63439} 161u {vpeak*0.47140} 192u {vpeak*0.47140}
+ 193u {vpeak*0.29028} 224u {vpeak*0.29028} 225u {vpeak*0.09802} 256u {vpeak*0.09802}
+ 257u {vpeak*-0.09802} 288u {vpeak*-0.09802} 289u {vpeak*-0.29028} 320u {vpeak*-0.29028}
+ 321u {vpeak*-0.47140} 352u {vpeak*-0.47140} 353u {vpeak*-0.63439} 384u {vpeak*-0.63439}
+ 385u {vpeak*-0.77301} 416u {vpeak*-0.77301} 417u {vpeak*-0.88192} 448u {vpeak*-0.88192}
+ 449u {vpeak*-0.95694} 480u {vpeak*-0.95694} 481u {vpeak*-0.99518} 512u {vpeak*-0.99518}
+ 513u {vpeak*-0.99518} 544u {vpeak*-0.99518} 545u {vpeak*-0.95694} 576u {vpeak*-0.95694}
+ 577u {vpeak*-0.88192} 608u {vpeak*-0.88192} 609u {vpeak*-0.77301} 640u {vpeak*-0.77301}
+ 641u {vpeak*-0.63439} 672u {vpeak*-0.63439} 673u {vpeak*-0.47140} 704u {vpeak*-0.47140}
+ 705u {vpeak*-0.29028} 736u {vpeak*-0.29028} 737u {vpeak*-0.09802} 768u {vpeak*-0.09802}
+ 769u {vpeak*0.09802} 800u {vpeak*0.09802} 801u {vpeak*0.29028} 832u {vpeak*0.29028}
+ 833u {vpeak*0.47140} 864u {vpeak*0.47140} 865u {vpeak*0.63439} 896u {vpeak*0.63439}
+ 897u {vpeak*0.77301} 928u {vpeak*0.77301} 929u {vpeak*0.88192} 960u {vpeak*0.88192}
+ 961u {vpeak*0.95694} 992u {vpeak*0.95694} 993u {vpeak*0.99518} 1024u {vpeak*0.99518}
+ 1025u {vpeak*0.99518} 1056u {vpeak*0.99518} 1057u {vpeak*0.95694} 1088u {vpeak*0.95694}
+ 1089u {vpeak*0.88192} 1120u {vpeak*0.88192} 1121u {vpeak*0.77301} 1152u {vpeak*0.77301}
+ 1153u {vpeak*0.63439} 1184u {vpeak*0.63439} 1185u {vpeak*0.47140} 1216u {vpeak*0.47140}
+ 1217u {vpeak*0.29028} 1248u {vpeak*0.29028} 1249u {vpeak*0.09802} 1280u {vpeak*0.09802}
+ 1281u {vpeak*-0.09802} 1312u {vpeak*-0.09802} 1313u {vpeak*-0.29028}
+ 1344u {vpeak*-0.29028} 1345u {vpeak*-0.47140} 1376u {vpeak*-0.47140}
+ 1377u {vpeak*-0.63439} 1408u {vpeak*-0.63439} 1409u {vpeak*-0.77301}
+ 1440u {vpeak*-0.77301} 1441u {vpeak*-0.88192} 1472u {vpeak*-0.88192}
+ 1473u {vpeak*-0.95694} 1504u {vpeak*-0.95694} 1505u {vpeak*-0.99518}
+ 1536u {vpeak*-0.99518} 1537u {vpeak*-0.99518} 1568u {vpeak*-0.99518}
+ 1569u {vpeak*-0.95694} 1600u {vpeak*-0.95694} 1601u {vpeak*-0.88192}
+ 1632u {vpeak*-0.88192} 1633u {vpeak*-0.77301} 1664u {vpeak*-0.77301}
+ 1665u {vpeak*-0.63439} 1696u {vpeak*-0.63439} 1697u {vpeak*-0.47140}
+ 1728u {vpeak*-0.47140} 1729u {vpeak*-0.29028} 1760u {vpeak*-0.29028}
+ 1761u {vpeak*-0.09802} 1792u {vpeak*-0.09802} 1793u {vpeak*0.09802} 1824u {vpeak*0.09802}
+ 1825u {vpeak*0.29028} 1856u {vpeak*0.29028} 1857u {vpeak*0.47140} 1888u {vpeak*0.47140}
+ 1889u {vpeak*0.63439} 1920u {vpeak*0.63439} 1921u {vpeak*0.77301} 1952u {vpeak*0.77301}
+ 1953u {vpeak*0.88192} 1984u {vpeak*0.88192} 1985u {vpeak*0.95694} 2016u {vpeak*0.95694}
+ 2017u {vpeak*0.99518} 2048u {vpeak*0.99518} 2049u {vpeak*0.99518} 2080u {vpeak*0.99518}
+ 2081u {vpeak*0.95694} 2112u {vpeak*0.95694} 2113u {vpeak*0.88192} 2144u {vpeak*0.88192}
+ 2145u {vpeak*0.77301} 2176u {vpeak*0.77301} 2177u {vpeak*0.63439} 2208u {vpeak*0.63439}
+ 2209u {vpeak*0.47140} 2240u {vpeak*0.47140} 2241u {vpeak*0.29028} 2272u {vpeak*0.29028}
+ 2273u {vpeak*0.09802} 2304u {vpeak*0.09802} 2305u {vpeak*-0.09802} 2336u {vpeak*-0.09802}
+ 2337u {vpeak*-0.29028} 2368u {vpeak*-0.29028} 2369u {vpeak*-0.47140}
+ 2400u {vpeak*-0.47140} 2401u {vpeak*-0.63439} 2432u {vpeak*-0.63439}
+ 2433u {vpeak*-0.77301} 2464u {vpeak*-0.77301} 2465u {vpeak*-0.88192}
+ 2496u {vpeak*-0.88192} 2497u {vpeak*-0.95694} 2528u {vpeak*-0.95694}
+ 2529u {vpeak*-0.99518} 2560u {vpeak*-0.99518} 2561u 0)
rel els el 1k

* true peak, the crest step, as a node for the measures
vtrue vtrue 0 {vpeak*0.99518}

xdut vddp 0 en vbp vbn el vmid pk_rst pk_trk hold peak_det
xzc vdd 0 en vbp vbn el vmid comp zc_comp
xcompload comp 0 0 vdd vdd compb sky130_fd_sc_hd__inv_1

* V-to-I input stand-in: select gate into an OTA input
xsn hold vdd inp 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xsp hold 0 inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xin vdd inp cs 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xcs cs vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.control
save v(hold) v(vmid) v(el) v(vtrue) i(vddp)
tran 0.5u 6688u 0 2u

meas tran idd_track avg i(vddp) from=1500u to=2300u
meas tran idd_hold avg i(vddp) from=3000u to=6600u
meas tran vend find v(hold) at=6688u
meas tran vmend find v(vmid) at=6688u
meas tran vtrk find v(hold) at=2304u
meas tran vmtrk find v(vmid) at=2304u
meas tran vlate find v(hold) at=2600u
meas tran vmlate find v(vmid) at=2600u

meas tran vtrue find v(vtrue) at=6688u

let held_mv = (vend - vmend)*1e3
let track_mv = (vtrk - vmtrk)*1e3
let droop_mv = ((vlate - vmlate) - (vend - vmend))*1e3
let err_ratio = (vend - vmend - vtrue)/(0.015*vtrue + 1.5e-3)
let idd_ua = -idd_track*1e6
print held_mv track_mv droop_mv idd_ua err_ratio
.endc
.end
