loop_peak: peak detector loop gain while tracking
.include ../spice/bias.spice
.include ../spice/peak_det.spice

.param vin=0.2

vdd vdd 0 {vdd}
vmids vmids 0 {vdd/2}
rmid vmids vmid 100

itap itap 0 0.5u
xbias vdd 0 vdd itap vbp vbn bias

* tracking, not in reset
vtrk trk 0 {vdd}
rtrk trk pk_trk 1k
vrst rst 0 0
rrst rst pk_rst 1k

vel els vmid dc {vin} ac 1
rel els el 1k

xdut vdd 0 vdd vbp vbn el vmid pk_rst pk_trk hold peak_det

* V-to-I input stand-in
xsn hold vdd inp 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xsp hold 0 inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xin vdd inp cs 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xcs cs vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* The hold node is the OTA's own inverting input inside the cell, so the loop
* cannot be cut there. A bench sink keeps the charging path conducting, and the
* loop gain follows from the unity-feedback follower as L = H / (1 - H), with
* H from the filtered input to hold.
iload hold vmid 5n $ swept below

.control
let pm_worst = 360
let ugf_worst = 0
let failed = 0
foreach sink 0.5n 5n 150n
  alter iload dc = $sink
  ac dec 40 10 100meg
  let h = v(hold)/v(xdut.vf)
  let lg = h/(1 - h)
  let mag = db(lg)
  let ph = 180/pi*cph(lg)
  let fu = 0
  meas ac fu when mag=0 fall=1
  if fu = 0
    let failed = 1
  end
  meas ac phu find ph at=fu
  let pm = 180 + phu
  if pm < pm_worst
    let pm_worst = pm
    let ugf_worst = fu
  end
  print pm fu
  destroy
end
* print nothing if any crossing was missed
if failed = 0
  let pm_deg = pm_worst
  let ugf_khz = ugf_worst/1e3
  print pm_deg ugf_khz
end
.endc
.end
