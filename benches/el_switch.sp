el_switch: electrode return switch, leakage open, reset time closed, charge on opening

.include ../spice/bias.spice
.include ../spice/sine_gen.spice

vdd vdd 0 {vdd}

* stimulator input current with its output resistance
iin 0 iin 1u
rin iin 0 1g

* 8.15 nF on its own return, so vmid carries the switch current alone
vmids vmids 0 {vdd/2}
rmid vmids vmid 100
vrets rets 0 {vdd/2}
rret rets ret 100
cel el ret 8.15n
rleak el ret 100meg
.ic v(el)={vdd/2}

* controls through 1 kOhm, 5 ns edges
* The crest current drives el to +0.4 V and then to -0.4 V, where the open switch leaks.
* The switch then closes on -0.4 V and opens again at 2000 us, and en falls at 2020 us.
ven enr 0 pwl(0 0 1u 0 1.005u {vdd} 2020u {vdd} 2020.005u 0)
ren enr en 1k
vmir mir_onr 0 {vdd}
rmir mir_onr mir_on 1k
vtherm thermr 0 pwl(0 0 128u 0 128.005u {vdd} 454u {vdd} 454.005u 0 520u 0 520.005u {vdd} 1172u {vdd} 1172.005u 0)
rt0 thermr therm0 1k
rt1 thermr therm1 1k
rt2 thermr therm2 1k
rt3 thermr therm3 1k
rt4 thermr therm4 1k
rt5 thermr therm5 1k
rt6 thermr therm6 1k
rt7 thermr therm7 1k
vsign signr 0 pwl(0 0 127u 0 127.005u {vdd} 500u {vdd} 500.005u 0)
rsign signr sign 1k
vrst rstr 0 pwl(0 0 1u 0 1.005u {vdd} 127u {vdd} 127.005u 0 1230u 0 1230.005u {vdd} 2000u {vdd} 2000.005u 0)
rrst rstr el_rst 1k

xbias vdd 0 en itap vbp vbn bias
xgen vdd 0 en mir_on iin therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 sign el_rst vbp vbn itap el vmid sine_gen

.option method=gear

.control
save v(el) v(ret) i(vmids)
tran 0.5u 2070u 0 2u

* switch current while open, at each end of the swing
let vel = v(el) - v(ret)
let isw = i(vmids)
let vhigh = 1e3
let vlow = 1e3
let ihigh = 1e3
let ilow = 1e3
meas tran vhigh avg vel from=480u to=500u
meas tran vlow avg vel from=1190u to=1220u
meas tran ihigh avg isw from=480u to=500u
meas tran ilow avg isw from=1190u to=1220u

* closing on -0.4 V, time from 20 mV to 0.2 mV
let t20 = 1
let t02 = 1
meas tran t20 when vel=-20m rise=1 from=1230u
meas tran t02 when vel=-0.2m rise=1 from=1230u

* opening at 2000 us, el 5 us later against its level just before
let vshut = 1e3
let vopen = 1e3
meas tran vshut find vel at=1999.9u
meas tran vopen find vel at=2005u

* en falling with the switch open, el 50 us later
let vidle = 1e3
let voff = 1e3
meas tran vidle find vel at=2019.9u
meas tran voff find vel at=2070u

if abs(vhigh) + abs(vlow) + abs(ihigh) + abs(ilow) + abs(vshut) + abs(vopen) + abs(vidle) + abs(voff) < 10 & t20 < 1 & t02 < 1
  let swing_high_v = vhigh
  let swing_low_v = vlow
  let leak_pa = max(abs(ihigh), abs(ilow))*1e12
  let reset_us = (t02 - t20)*1e6
  let inject_mv = (vopen - vshut)*1e3
  let enoff_mv = (voff - vidle)*1e3
  print swing_high_v swing_low_v leak_pa reset_us inject_mv enoff_mv
else
  echo Error: a measure of the return switch failed
end
.endc
.end
