measure_ref: reference load, 10 kOhm parallel 16.3 nF
* Whole circuit at transistor level with the sequencer RTL, one measurement from start to done
.param nclk=20000
.include core_harness.inc

* electrode
vel el el_load 0
rel el_load vmid 10k
cel el_load vmid 16.3n

.control
save v(vdd) v(zratio*) v(phase*) v(np*) v(nref*) v(done) v(ovr) v(nozc) i(vsup) i(vel) v(el) v(hold) v(fosc) v(comp)
tran 1u 13.16m 0 2u
meas tran zr0 find v(zratio0) at=13.15m
meas tran zr1 find v(zratio1) at=13.15m
meas tran zr2 find v(zratio2) at=13.15m
meas tran zr3 find v(zratio3) at=13.15m
meas tran zr4 find v(zratio4) at=13.15m
meas tran zr5 find v(zratio5) at=13.15m
meas tran zr6 find v(zratio6) at=13.15m
meas tran zr7 find v(zratio7) at=13.15m
meas tran zr8 find v(zratio8) at=13.15m
meas tran zr9 find v(zratio9) at=13.15m
meas tran zr10 find v(zratio10) at=13.15m
meas tran zr11 find v(zratio11) at=13.15m
meas tran zr12 find v(zratio12) at=13.15m
meas tran ph0 find v(phase0) at=13.15m
meas tran ph1 find v(phase1) at=13.15m
meas tran ph2 find v(phase2) at=13.15m
meas tran ph3 find v(phase3) at=13.15m
meas tran ph4 find v(phase4) at=13.15m
meas tran ph5 find v(phase5) at=13.15m
meas tran ph6 find v(phase6) at=13.15m
meas tran ph7 find v(phase7) at=13.15m
meas tran ph8 find v(phase8) at=13.15m
meas tran ph9 find v(phase9) at=13.15m
meas tran ph10 find v(phase10) at=13.15m
meas tran ph11 find v(phase11) at=13.15m
meas tran np0 find v(np0) at=13.15m
meas tran np1 find v(np1) at=13.15m
meas tran np2 find v(np2) at=13.15m
meas tran np3 find v(np3) at=13.15m
meas tran np4 find v(np4) at=13.15m
meas tran np5 find v(np5) at=13.15m
meas tran np6 find v(np6) at=13.15m
meas tran np7 find v(np7) at=13.15m
meas tran np8 find v(np8) at=13.15m
meas tran np9 find v(np9) at=13.15m
meas tran np10 find v(np10) at=13.15m
meas tran np11 find v(np11) at=13.15m
meas tran np12 find v(np12) at=13.15m
meas tran nr0 find v(nref0) at=13.15m
meas tran nr1 find v(nref1) at=13.15m
meas tran nr2 find v(nref2) at=13.15m
meas tran nr3 find v(nref3) at=13.15m
meas tran nr4 find v(nref4) at=13.15m
meas tran nr5 find v(nref5) at=13.15m
meas tran nr6 find v(nref6) at=13.15m
meas tran nr7 find v(nref7) at=13.15m
meas tran nr8 find v(nref8) at=13.15m
meas tran nr9 find v(nref9) at=13.15m
meas tran nr10 find v(nref10) at=13.15m
meas tran nr11 find v(nref11) at=13.15m
meas tran nr12 find v(nref12) at=13.15m
meas tran donev find v(done) at=13.15m
meas tran ovrv find v(ovr) at=13.15m
meas tran nozcv find v(nozc) at=13.15m

* results as integers, each bit 0 or vdd
let bitscale = 1/v(vdd)[0]
let zratio = floor((1*zr0 + 2*zr1 + 4*zr2 + 8*zr3 + 16*zr4 + 32*zr5 + 64*zr6 + 128*zr7 + 256*zr8 + 512*zr9 + 1024*zr10 + 2048*zr11 + 4096*zr12)*bitscale + 0.5)
let phase_raw = floor((1*ph0 + 2*ph1 + 4*ph2 + 8*ph3 + 16*ph4 + 32*ph5 + 64*ph6 + 128*ph7 + 256*ph8 + 512*ph9 + 1024*ph10 + 2048*ph11)*bitscale + 0.5)
let phase_count = phase_raw - 4096*(phase_raw >= 2048)
let np = floor((1*np0 + 2*np1 + 4*np2 + 8*np3 + 16*np4 + 32*np5 + 64*np6 + 128*np7 + 256*np8 + 512*np9 + 1024*np10 + 2048*np11 + 4096*np12)*bitscale + 0.5)
let nref = floor((1*nr0 + 2*nr1 + 4*nr2 + 8*nr3 + 16*nr4 + 32*nr5 + 64*nr6 + 128*nr7 + 256*nr8 + 512*nr9 + 1024*nr10 + 2048*nr11 + 4096*nr12)*bitscale + 0.5)
let done = floor(donev*bitscale + 0.5)
let ovr = floor(ovrv*bitscale + 0.5)
let nozc = floor(nozcv*bitscale + 0.5)
print zratio phase_count np nref done ovr nozc

* figures, only once the sequencer has finished
if done eq 1
  let zmag_kohm = zratio/1024*10
  let zmag_err_pct = (zmag_kohm/7.0711 - 1)*100
  let phase_err_pirad = phase_count/2048 - 0.25
  print zmag_kohm zmag_err_pct phase_err_pirad
end

* supply current less the current delivered into el, sine and counting phases
let idd = -i(vsup)
let ideliver = (i(vel) + abs(i(vel)))/2
meas tran idd_sine avg idd from=1.157m to=4.229m
meas tran iel_sine avg ideliver from=1.157m to=4.229m
meas tran idd_count avg idd from=4.81m to=8.8m
meas tran iel_count avg ideliver from=4.81m to=8.8m
let sine_ua = (idd_sine - iel_sine)*1e6
let count_ua = (idd_count - iel_count)*1e6
let supply_ua = sine_ua*(sine_ua ge count_ua) + count_ua*(sine_ua lt count_ua)
print sine_ua count_ua supply_ua

.endc
.end
