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
* the 30 pF array gate and the cascode biases take about 150 us to start
ven enr 0 pwl(0 0 1u 0 1.005u {vdd})
ren enr en 1k
vmir mir_onr 0 {vdd}
rmir mir_onr mir_on 1k
vsign signr 0 pwl(0 {vdd} 400u {vdd} 400.005u 0)
rsign signr sign 1k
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
xgen vdd 0 en mir_on iin therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 sign vbp vbn itap el sine_gen

.save i(vel) i(viin)
.tran 0.5u 600u

.control
run
let isrc = i(vel)
let isnk = -i(vel)
let iref = i(viin)
meas tran el_src find isrc at=399u
meas tran el_src0 find isrc at=349u
meas tran in_src find iref at=399u
meas tran el_snk find isnk at=599u
meas tran el_snk0 find isnk at=549u
meas tran in_snk find iref at=599u

* print only settled ratios
if abs(el_src - el_src0) < 1e-3 * el_src
  let ratio = el_src / in_src
  print ratio
end
if abs(el_snk - el_snk0) < 1e-3 * el_snk
  let ratio_sink = el_snk / in_snk
  print ratio_sink
end
.endc

.end
