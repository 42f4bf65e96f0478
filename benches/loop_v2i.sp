loop_v2i: V-to-I loop gain, phase margin and unity-gain frequency
.include ../spice/bias.spice
.include ../spice/v2i.spice

vdd vdd 0 {vdd}
vmidsrc vmids 0 {vdd/2}
rmid vmids vmid 100
itap itap 0 0.5u
ven ens 0 {vdd}
ren ens en 1k
xbias vdd 0 en itap vbp vbn bias
von on 0 {vdd}
vsel sel_ref 0 0
vref vref vmid 0.1
vhold hold vmid {vin}
.param vin=0.45

* copies into fixed levels near the oscillator's
vchg ichg 0 0.4
vdis idis 0 0.55

* The feedback node is the resistor top inside the cell, so the loop is read
* from the node impedance (Blackman): a closed-loop copy, and a copy whose
* OTA output is held at AC ground by a huge capacitor, T = Zdead/Zclosed - 1.
xcl vdd 0 on vbp vbn hold vref vmid sel_ref ichg idis v2i
xdead vdd 0 on vbp vbn hold vref vmid sel_ref ichg idis v2i
cdead xdead.og vdd 1
icl 0 xcl.vr dc 0 ac 1n
idead 0 xdead.vr dc 0 ac 1n

.control
let pm_min = 1000
let ugf_at_min = 0
foreach level 0.05 0.1 0.45
  alterparam vin=$level
  reset
  ac dec 40 100 100meg
  let t = v(xdead.vr)/v(xcl.vr) - 1
  let tmag = abs(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tmag=1 fall=1
  meas ac phu find tph at=fu
  let pm = 180 + phu
  print pm fu
  if pm < pm_min
    let pm_min = pm
    let ugf_at_min = fu
  end
end
let pm_deg = pm_min
let ugf_khz = ugf_at_min*1e-3
print pm_deg ugf_khz
.endc
.end
