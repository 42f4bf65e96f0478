sine_match: peak-to-input current ratio, all branches on, both signs

.include ../spice/bias.spice
.include ../spice/sine_gen.spice

* supplies
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vbench vbench 0 {vdd}

* stimulator input current with its output resistance
iin vbench iinm 1u
rin vbench iinm 1g
viin iinm iin 0

* el held at the electrode return, which is fed through 100 Ohm
vmids vmids 0 {vdd/2}
rmid vmids vmid 100
vel el vmid 0

* controls through 1 kOhm, sign falls at 400 us
* el settles within 100 ppm about 240 us after en, while the relay and sink gates charge from
* the 50 nA standby. The start-up boost in sine_unfold stays off, as every branch is on.
ven enr 0 pwl(0 0 1u 0 1.005u {vdd})
ren enr en 1k
vmir mir_onr 0 {vdd}
rmir mir_onr mir_on 1k
vsign signr 0 pwl(0 {vdd} 400u {vdd} 400.005u 0)
rsign signr sign 1k
vrst rstr 0 0
rrst rstr el_rst 1k
vtherm thermr 0 {vdd}
rt0 thermr therm0 1k
rt1 thermr therm1 1k
rt2 thermr therm2 1k
rt3 thermr therm3 1k
rt4 thermr therm4 1k
rt5 thermr therm5 1k
rt6 thermr therm6 1k
rt7 thermr therm7 1k

* dut
xbias vddb 0 en itap vbp vbn bias
xgen vdd 0 en mir_on iin therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 sign el_rst vbp vbn itap el vmid sine_gen

.save i(vel) i(viin)
* Gear, because trapezoidal steps leave an undamped alternation of about
* 0.4% in i(vel), as el sits on ideal sources.
.option method=gear
.tran 0.5u 600u

.control
run
let isrc = i(vel)
let isnk = -i(vel)
let iref = i(viin)

* 10 us averages, each read twice 50 us apart
* Each starts at -1, so a measure that fails cannot pass for a current.
let el_src = -1
let el_src0 = -1
let in_src = -1
let el_snk = -1
let el_snk0 = -1
let in_snk = -1
meas tran el_src avg isrc from=389u to=399u
meas tran el_src0 avg isrc from=339u to=349u
meas tran in_src avg iref from=389u to=399u
meas tran el_snk avg isnk from=589u to=599u
meas tran el_snk0 avg isnk from=539u to=549u
meas tran in_snk avg iref from=589u to=599u

if el_src le 0 or el_src0 le 0 or in_src le 0 or el_snk le 0 or el_snk0 le 0 or in_snk le 0
  echo Error: a current measure failed
else
  let ratio = el_src / in_src
  let ratio_sink = el_snk / in_snk
  * source less sink gain, over their mean
  let gain_diff_pct = (ratio - ratio_sink) / ((ratio + ratio_sink) / 2) * 100
  let settle_ppm = max(abs(el_src - el_src0) / el_src, abs(el_snk - el_snk0) / el_snk) * 1e6
  print ratio
  print ratio_sink
  print gain_diff_pct
  print settle_ppm

  * A read that still moves by 100 ppm voids the run rather than dropping the sample.
  if settle_ppm > 100
    echo Error: el current not settled at the ratio read
  end
end
.endc

.end
