zc_char: zero-crossing comparator trip points, delays and the phase error they give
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

* el about vmid through 1 kOhm
* The triangle of +-20 mV finds both trip points. Within 6 mV of vmid it moves at
* 0.012 mV/us, where the delay adds about 0.05 mV to the hysteresis, and a trip point
* outside that reads later on the faster flanks.
* Next is the reference load's ramp of 0.434 mV/us through zero, up and down, from 69 us
* before the crossing.
* Last is the 6 kOhm staircase, 60 mV sin((k+1/2) pi/16) for k = 0 to 3 (5.882, 17.424,
* 28.268 and 38.065 mV), 32 us a step with 0.1 us edges, across a rising and a falling
* current crossing at 3024 and 3276 us. As in the sequencer, the first edge after the
* window opens (64 us before the crossing) is taken.
vel els vmid pwl(
+ 0 -20m 40u -20m 110u -6m 1110u 6m 1180u 20m
+ 1220u 20m 1290u 6m 2290u -6m 2360u -20m 2400u -20m
+ 2440u -30m 2480u -30m 2618.249u 30m 2680u 30m 2818.249u -30m 2880u -30m
+ 2920u -28.268m 2960u -28.268m 2960.1u -17.424m 2992u -17.424m 2992.1u -5.882m
+ 3024u -5.882m 3024.1u 5.882m 3056u 5.882m 3056.1u 17.424m 3088u 17.424m 3088.1u 28.268m
+ 3120u 28.268m 3120.1u 38.065m 3180u 38.065m 3180.1u 28.268m 3212u 28.268m 3212.1u 17.424m
+ 3244u 17.424m 3244.1u 5.882m 3276u 5.882m 3276.1u -5.882m 3308u -5.882m 3308.1u -17.424m
+ 3340u -17.424m 3340.1u -28.268m 3372u -28.268m 3372.1u -38.065m 3430u -38.065m)
rel els el 1k

xdut vddz 0 en vbp vbn el vmid comp zc_comp
xload comp 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

.control
save v(el) v(vmid) v(comp) v(half) i(vddz)
tran 20n 3430u 0 100n
let vdiff = v(el) - v(vmid)

* A failed meas keeps what it held before, so each starts from a value that no pass gives.
let vtrip_up = 1
let vtrip_down = 1
let tx_rise = 0
let tc_rise = 0
let tx_fall = 0
let tc_fall = 0
let tx_step_rise = 0
let tc_step_rise = 0
let tx_step_fall = 0
let tc_step_fall = 0
let idd_high = 1
let idd_low = 1

* trip points on the triangle
meas tran vtrip_up find vdiff when v(comp)=v(half) rise=1 td=40u
meas tran vtrip_down find vdiff when v(comp)=v(half) fall=1 td=1220u

* ramp, true crossing to the first edge
meas tran tx_rise when v(el)=v(vmid) rise=1 td=2480u
meas tran tc_rise when v(comp)=v(half) rise=1 td=2480u
meas tran tx_fall when v(el)=v(vmid) fall=1 td=2680u
meas tran tc_fall when v(comp)=v(half) fall=1 td=2680u

* staircase, crossing step to the first edge in the window
meas tran tx_step_rise when v(el)=v(vmid) rise=1 td=3020u
meas tran tc_step_rise when v(comp)=v(half) rise=1 td=2960u
meas tran tx_step_fall when v(el)=v(vmid) fall=1 td=3270u
meas tran tc_step_fall when v(comp)=v(half) fall=1 td=3212u

* supply with the output settled high and low
meas tran idd_high avg i(vddz) from=2640u to=2678u
meas tran idd_low avg i(vddz) from=2840u to=2878u

if vtrip_up < 1 & vtrip_down < 1
  let hyst_mv = (vtrip_up - vtrip_down)*1e3
  let offset_mv = (vtrip_up + vtrip_down)*0.5e3
  print hyst_mv offset_mv
end

if tx_rise > 0 & tc_rise > 0 & tx_fall > 0 & tc_fall > 0
  let delay_rise_us = (tc_rise - tx_rise)*1e6
  let delay_fall_us = (tc_fall - tx_fall)*1e6
  let phase_ref_err_pirad = (delay_rise_us + delay_fall_us)/2/512
  print delay_rise_us delay_fall_us phase_ref_err_pirad
end

if tx_step_rise > 0 & tc_step_rise > 0 & tx_step_fall > 0 & tc_step_fall > 0
  let delay_step_rise_us = (tc_step_rise - tx_step_rise)*1e6
  let delay_step_fall_us = (tc_step_fall - tx_step_fall)*1e6
  let phase_6k_err_pirad = (delay_step_rise_us + delay_step_fall_us)/2/512
  print delay_step_rise_us delay_step_fall_us phase_6k_err_pirad
end

if idd_high < 0 & idd_low < 0
  let idd_ua = -idd_high*1e6
  if -idd_low > -idd_high
    let idd_ua = -idd_low*1e6
  end
  print idd_ua
end
.endc
.end
