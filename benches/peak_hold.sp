peak_hold: peak detector on the stepped 977 Hz sine, read at the end of Np
.include ../spice/bias.spice
.include ../spice/peak_det.spice
.include ../spice/zc_comp.spice

* vpeak is the amplitude of the sine that the staircase samples
.param vpeak=0.0707
.param rload={vpeak/10u}
.param rcrest=6k

* supplies, each peak_det on its own source for its current
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}

* Bench time 0 is one step before Measure, so Measure is at 32 us, the late
* release at 544 us, the end of tracking at 2336 us, the sine stop at 2592 us
* and the Np window from 2624 us to 3648 us.

* Stepped sine in units of 10 uA with 0.2 us edges. It starts on step 7, reaches
* step 8 at Measure and stops at the negative crest.
vstair stair 0 pwl(0 0.99518 64u 0.99518 64.2u 0.95694 96u 0.95694 96.2u 0.88192 128u 0.88192
+ 128.2u 0.77301 160u 0.77301 160.2u 0.63439 192u 0.63439 192.2u 0.47140 224u 0.47140
+ 224.2u 0.29028 256u 0.29028 256.2u 0.09802 288u 0.09802 288.2u -0.09802 320u -0.09802
+ 320.2u -0.29028 352u -0.29028 352.2u -0.47140 384u -0.47140 384.2u -0.63439 416u -0.63439
+ 416.2u -0.77301 448u -0.77301 448.2u -0.88192 480u -0.88192 480.2u -0.95694 512u -0.95694
+ 512.2u -0.99518 576u -0.99518 576.2u -0.95694 608u -0.95694 608.2u -0.88192 640u -0.88192
+ 640.2u -0.77301 672u -0.77301 672.2u -0.63439 704u -0.63439 704.2u -0.47140 736u -0.47140
+ 736.2u -0.29028 768u -0.29028 768.2u -0.09802 800u -0.09802 800.2u 0.09802 832u 0.09802
+ 832.2u 0.29028 864u 0.29028 864.2u 0.47140 896u 0.47140 896.2u 0.63439 928u 0.63439
+ 928.2u 0.77301 960u 0.77301 960.2u 0.88192 992u 0.88192 992.2u 0.95694 1024u 0.95694
+ 1024.2u 0.99518 1088u 0.99518 1088.2u 0.95694 1120u 0.95694 1120.2u 0.88192 1152u 0.88192
+ 1152.2u 0.77301 1184u 0.77301 1184.2u 0.63439 1216u 0.63439 1216.2u 0.47140 1248u 0.47140
+ 1248.2u 0.29028 1280u 0.29028 1280.2u 0.09802 1312u 0.09802 1312.2u -0.09802 1344u -0.09802
+ 1344.2u -0.29028 1376u -0.29028 1376.2u -0.47140 1408u -0.47140 1408.2u -0.63439
+ 1440u -0.63439 1440.2u -0.77301 1472u -0.77301 1472.2u -0.88192 1504u -0.88192
+ 1504.2u -0.95694 1536u -0.95694 1536.2u -0.99518 1600u -0.99518 1600.2u -0.95694
+ 1632u -0.95694 1632.2u -0.88192 1664u -0.88192 1664.2u -0.77301 1696u -0.77301
+ 1696.2u -0.63439 1728u -0.63439 1728.2u -0.47140 1760u -0.47140 1760.2u -0.29028
+ 1792u -0.29028 1792.2u -0.09802 1824u -0.09802 1824.2u 0.09802 1856u 0.09802 1856.2u 0.29028
+ 1888u 0.29028 1888.2u 0.47140 1920u 0.47140 1920.2u 0.63439 1952u 0.63439 1952.2u 0.77301
+ 1984u 0.77301 1984.2u 0.88192 2016u 0.88192 2016.2u 0.95694 2048u 0.95694 2048.2u 0.99518
+ 2112u 0.99518 2112.2u 0.95694 2144u 0.95694 2144.2u 0.88192 2176u 0.88192 2176.2u 0.77301
+ 2208u 0.77301 2208.2u 0.63439 2240u 0.63439 2240.2u 0.47140 2272u 0.47140 2272.2u 0.29028
+ 2304u 0.29028 2304.2u 0.09802 2336u 0.09802 2336.2u -0.09802 2368u -0.09802 2368.2u -0.29028
+ 2400u -0.29028 2400.2u -0.47140 2432u -0.47140 2432.2u -0.63439 2464u -0.63439
+ 2464.2u -0.77301 2496u -0.77301 2496.2u -0.88192 2528u -0.88192 2528.2u -0.95694
+ 2560u -0.95694 2560.2u -0.99518 2592u -0.99518 2592.2u 0)

* Release at Measure + 512, the sequencer's schedule

* electrode return through 100 Ohm, sine current into the load
vmids vmids 0 {vdd/2}
rmid vmids vmid 100
gsine vmid el stair 0 10u
rel el vmid {rload}

* true peak, the crest step on the load
vtrue vtrue 0 {0.99518*10u*rload}

* bias from a stand-in for the array tap
itap itap 0 0.5u
xbias vdd 0 en itap vbp vbn bias

* controls from standard cells
ven enr 0 {vdd}
xben enr 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
vrst rstr 0 pwl(0 {vdd} 544u {vdd} 544.005u 0)
xbrst rstr 0 0 vdd vdd pk_rst sky130_fd_sc_hd__buf_1
vtrk trkr 0 pwl(0 0 32u 0 32.005u {vdd} 2336u {vdd} 2336.005u 0)
xbtrk trkr 0 0 vdd vdd pk_trk sky130_fd_sc_hd__buf_1

xdut vddp 0 en vbp vbn el vmid pk_rst pk_trk hold peak_det
xzc vdd 0 en vbp vbn el vmid comp zc_comp
xcompload comp 0 0 vdd vdd compb sky130_fd_sc_hd__inv_1

* V-to-I input stand-in: select gate into an OTA input
xsn hold vdd inp 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xsp hold 0 inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xin vdd inp cs 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xcs cs vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* Release at Measure on 6 kOhm, printed for the record
* This copy has its own return, bias and controls so that it cannot disturb the case above.
vmidsc vmidsc 0 {vdd/2}
rmidc vmidsc vmidc 100
gsinec vmidc elc stair 0 10u
relc elc vmidc {rcrest}
vtruec vtruec 0 {0.99518*10u*rcrest}

itapc itapc 0 0.5u
xbiasc vdd 0 enc itapc vbpc vbnc bias

xbenc enr 0 0 vdd vdd enc sky130_fd_sc_hd__buf_1
vrstc rstcr 0 pwl(0 {vdd} 32u {vdd} 32.005u 0)
xbrstc rstcr 0 0 vdd vdd pk_rstc sky130_fd_sc_hd__buf_1
xbtrkc trkr 0 0 vdd vdd pk_trkc sky130_fd_sc_hd__buf_1

xdutc vddc 0 enc vbpc vbnc elc vmidc pk_rstc pk_trkc holdc peak_det
xzcc vdd 0 enc vbpc vbnc elc vmidc compc zc_comp
xcomploadc compc 0 0 vdd vdd compbc sky130_fd_sc_hd__inv_1

xsnc holdc vdd inpc 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xspc holdc 0 inpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xinc vdd inpc csc 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xcsc csc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.control
save v(hold) v(vmid) v(el) v(vtrue) i(vddp) v(holdc) v(vmidc) v(elc) v(vtruec)
tran 0.5u 3648u 0 2u

* release at Measure + 512
meas tran idd_track avg i(vddp) from=1532u to=2332u
meas tran vend find v(hold) at=3648u
meas tran vmend find v(vmid) at=3648u
meas tran vtrk find v(hold) at=2336u
meas tran vmtrk find v(vmid) at=2336u
meas tran vnp find v(hold) at=2624u
meas tran vmnp find v(vmid) at=2624u
meas tran vtrue find v(vtrue) at=3648u

let held_mv = (vend - vmend)*1e3
let track_mv = (vtrk - vmtrk)*1e3
let droop_mv = ((vnp - vmnp) - (vend - vmend))*1e3
let err_ratio = (vend - vmend - vtrue)/(0.015*vtrue + 1.5e-3)
let idd_ua = -idd_track*1e6
print held_mv track_mv droop_mv idd_ua err_ratio

* release at Measure, with the excess held after the first crest
meas tran vfirstc find v(holdc) at=288u
meas tran vmfirstc find v(vmidc) at=288u
meas tran vendc find v(holdc) at=3648u
meas tran vmendc find v(vmidc) at=3648u
meas tran vtruec find v(vtruec) at=3648u
let crest_overshoot_mv = (vfirstc - vmfirstc - vtruec)*1e3
let crest_held_mv = (vendc - vmendc)*1e3
let crest_err_ratio = (vendc - vmendc - vtruec)/(0.015*vtruec + 1.5e-3)
print crest_overshoot_mv crest_held_mv crest_err_ratio
.endc
.end
