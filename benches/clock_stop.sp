clock_stop: clock lost at the current crest in Measure
* The last rising clock edge comes at 2190 us, near Measure + 9, where the sine is at its crest and
* 10 uA flows. The guard must then turn both output mirrors off.
.param nclk=2190
.include core_harness.inc

* reference load
vel el el_load 0
rel el_load vmid 10k
cel el_load vmid 16.3n

* Gear integration, because the trapezoidal rule rings on the load capacitor's current once
* the output mirrors snap off, and i(vel) would alternate by +-0.6 uA from point to point.
.option method=gear

.control
save i(vel) v(gclk) v(en)
tran 1u 2215u 2100u 0.4u

* el current before the stop, and 20 us after the last clock edge
let iel = abs(i(vel))
meas tran iel_before find iel at=2185u
meas tran iel_after find iel at=2210.5u
let crest_ua = iel_before*1e6
let iel_na = iel_after*1e9
let late = (iel gt 10n) * (time gt 2190.5u) * time
let settle_us = vecmax(late)*1e6 - 2190.5
print crest_ua iel_na settle_us
.endc
.end
