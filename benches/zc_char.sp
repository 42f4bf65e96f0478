zc_char: zero-crossing comparator delay, hysteresis and offset
.include ../spice/bias.spice
.include ../spice/zc_comp.spice

* supplies, the comparator on its own source for idd
vdd vdd 0 {vdd}
vddz vddz 0 {vdd}
vhalf half 0 {vdd/2}
vmidsrc vmids 0 {vdd/2}
rmid vmids vmid 100

* bias from a stand-in for the array tap
itap itap 0 0.5u
ven ens 0 {vdd}
ren ens en 1k
xbias vdd 0 en itap vbp vbn bias

* el about vmid through the electrode source impedance
* slow triangle for the static trip points, then the 0.43 mV/us ramps,
* then the +/-5.9 mV steps of a 6 kOhm load at its crossing
vel els vmid pwl(
+ 0 -3m 30u -3m 330u 3m 350u 3m 650u -3m 660u -5m
+ 680u -5m 703.256u 5m 740u 5m 763.256u -5m
+ 780u -5m 790u -5.9m 800u -5.9m 801u 5.9m 840u 5.9m 841u -5.9m 880u -5.9m)
rel els el 1k

xdut vddz 0 en vbp vbn el vmid comp zc_comp
xload comp 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

.control
save v(el) v(vmid) v(comp) v(half) i(vddz)
tran 20n 880u

* static trip points on the slow ramp
let vdiff = v(el) - v(vmid)
meas tran vtrip_up find vdiff when v(comp)=v(half) rise=1 td=30u
meas tran vtrip_down find vdiff when v(comp)=v(half) fall=1 td=340u

* ramp delays from the true crossing
meas tran tx_rise when v(el)=v(vmid) rise=1 td=670u
meas tran tc_rise when v(comp)=v(half) rise=1 td=670u
meas tran tx_fall when v(el)=v(vmid) fall=1 td=730u
meas tran tc_fall when v(comp)=v(half) fall=1 td=730u

* step delays
meas tran tx_step_rise when v(el)=v(vmid) rise=1 td=795u
meas tran tc_step_rise when v(comp)=v(half) rise=1 td=795u
meas tran tx_step_fall when v(el)=v(vmid) fall=1 td=835u
meas tran tc_step_fall when v(comp)=v(half) fall=1 td=835u

* supply in both output states
meas tran idd_high avg i(vddz) from=720u to=738u
meas tran idd_low avg i(vddz) from=765u to=778u

let hyst_mv = (vtrip_up - vtrip_down)*1e3
let offset_mv = (vtrip_up + vtrip_down)*0.5e3
let delay_rise_us = (tc_rise - tx_rise)*1e6
let delay_fall_us = (tc_fall - tx_fall)*1e6
let step_rise = tc_step_rise - tx_step_rise
let step_fall = tc_step_fall - tx_step_fall
let delay_step_us = step_rise*1e6
if step_fall > step_rise
  let delay_step_us = step_fall*1e6
end
let idd_ua = -idd_high*1e6
if -idd_low > -idd_high
  let idd_ua = -idd_low*1e6
end
print hyst_mv offset_mv delay_rise_us delay_fall_us delay_step_us idd_ua
.endc
.end
