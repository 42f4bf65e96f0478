guard_trip: guard clock lost with the sine held at its crest into the reference load

.include ../spice/bias.spice
.include ../spice/sine_gen.spice
.include ../spice/clk_guard.spice

* stuck = 0 leaves gclk low after a falling edge, stuck = 1 high after a rising edge
.param stuck=0

vdd vdd 0 {vdd}
vguard vddg 0 {vdd}

* stimulator input current with its output resistance
iin 0 iin 1u
rin iin 0 1g

* reference load, return through 100 Ohm
vmids vmids 0 {vdd/2}
rmid vmids vmid 100
vel el el_load 0
rel el_load vmid 10k
cel el_load vmid 16.3n

* controls through 1 kOhm, the sine at its crest from en
ven enr 0 pwl(0 0 1u 0 1.005u {vdd})
ren enr en 1k
vhigh highr 0 {vdd}
rsign highr sign 1k
rt0 highr therm0 1k
rt1 highr therm1 1k
rt2 highr therm2 1k
rt3 highr therm3 1k
rt4 highr therm4 1k
rt5 highr therm5 1k
rt6 highr therm6 1k
rt7 highr therm7 1k
vrst rstr 0 0
rrst rstr el_rst 1k

* guard clock of 62.5 kHz through a kit buffer, twelve periods, then stopped
* The step in series adds one more rising edge when stuck = 1.
vgclk gclks1 0 pulse(0 {vdd} 4u 2n 2n 7.998u 16u 12)
vstuck gclks gclks1 pwl(0 0 196u 0 196.002u {stuck*vdd})
rgclk gclks gclk_a 1k
xdrv_gclk gclk_a 0 0 vdd vdd gclk sky130_fd_sc_hd__buf_1

xbias vdd 0 en itap vbp vbn bias
xgen vdd 0 en mir_on iin therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 sign el_rst vbp vbn itap el vmid sine_gen
xguard vddg 0 en vbp gclk mir_on clk_guard

* Gear, because the trapezoidal rule rings on the load capacitor's current once the
* output mirrors snap off.
.option method=gear

.control
save i(vel) i(vguard) v(vdd) v(gclk) v(mir_on) v(xguard.keep)
tran 0.1u 230u 0 0.5u

let half = v(vdd)[0]/2
let tedge = 1
let tmir = 1
let mir_run = -1
let keep_run = 1e3
let keep_trip = -1
let iel_after = 1
let iguard = 1
meas tran tedge when v(gclk)=$&half cross=last
let tread = tedge + 20u
meas tran tmir when v(mir_on)=$&half fall=1 from=$&tedge
meas tran mir_run min v(mir_on) from=100u to=$&tedge
meas tran keep_run max v(xguard.keep) from=100u to=$&tedge
meas tran keep_trip find v(xguard.keep) at=$&tmir
meas tran iel_after find i(vel) at=$&tread
meas tran iguard avg i(vguard) from=100u to=$&tedge

* mir_on must hold while the clock runs
if tedge < 1 & tmir < 1 & mir_run > half & keep_trip > 0
  let trip_us = (tmir - tedge)*1e6
  let iel_na = abs(iel_after)*1e9
  let keep_margin_mv = (keep_trip - keep_run)*1e3
  let guard_na = -iguard*1e9
  print trip_us iel_na keep_margin_mv guard_na
else
  echo Error: the guard tripped while the clock ran, or a measure failed
end
.endc
.end
