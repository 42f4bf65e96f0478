sine_steps: stepped sine into vmid + vout, one full period

.include ../spice/bias.spice
.include ../spice/sine_gen.spice

.param vout=0.4

* supplies, sine_gen on its own source for its current
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vbench vbench 0 {vdd}

* stimulator input current with its output resistance
iin vbench iinm 1u
rin vbench iinm 1g
viin iinm iin 0

* electrode return through 100 Ohm, el held at vmid + vout
vmids vmids 0 {vdd/2}
rmid vmids vmid 100
vel el vmid {vout}

* controls through 1 kOhm, 5 ns edges
ven enr 0 pwl(0 0 1u 0 1.005u {vdd})
ren enr en 1k
vmir mir_onr 0 {vdd}
rmir mir_onr mir_on 1k
vsign signr 0 pwl(0 {vdd} 640.000u {vdd} 640.005u 0 1152.000u 0 1152.005u {vdd})
rsign signr sign 1k
vrst rstr 0 0
rrst rstr el_rst 1k
vt0 therm0r 0 pwl(0 0 128.000u 0 128.005u {vdd})
rt0 therm0r therm0 1k
vt1 therm1r 0 pwl(0 0 160.000u 0 160.005u {vdd} 608.000u {vdd} 608.005u 0 672.000u 0 672.005u {vdd} 1120.000u {vdd} 1120.005u 0)
rt1 therm1r therm1 1k
vt2 therm2r 0 pwl(0 0 192.000u 0 192.005u {vdd} 576.000u {vdd} 576.005u 0 704.000u 0 704.005u {vdd} 1088.000u {vdd} 1088.005u 0)
rt2 therm2r therm2 1k
vt3 therm3r 0 pwl(0 0 224.000u 0 224.005u {vdd} 544.000u {vdd} 544.005u 0 736.000u 0 736.005u {vdd} 1056.000u {vdd} 1056.005u 0)
rt3 therm3r therm3 1k
vt4 therm4r 0 pwl(0 0 256.000u 0 256.005u {vdd} 512.000u {vdd} 512.005u 0 768.000u 0 768.005u {vdd} 1024.000u {vdd} 1024.005u 0)
rt4 therm4r therm4 1k
vt5 therm5r 0 pwl(0 0 288.000u 0 288.005u {vdd} 480.000u {vdd} 480.005u 0 800.000u 0 800.005u {vdd} 992.000u {vdd} 992.005u 0)
rt5 therm5r therm5 1k
vt6 therm6r 0 pwl(0 0 320.000u 0 320.005u {vdd} 448.000u {vdd} 448.005u 0 832.000u 0 832.005u {vdd} 960.000u {vdd} 960.005u 0)
rt6 therm6r therm6 1k
vt7 therm7r 0 pwl(0 0 352.000u 0 352.005u {vdd} 416.000u {vdd} 416.005u 0 864.000u 0 864.005u {vdd} 928.000u {vdd} 928.005u 0)
rt7 therm7r therm7 1k

* dut
xbias vddb 0 en itap vbp vbn bias
xgen vdd 0 en mir_on iin therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 sign el_rst vbp vbn itap el vmid sine_gen

.save i(vel) i(vdd) i(viin)
* Gear, because trapezoidal steps leave an undamped alternation in i(vel)
* after every fast edge, as el sits on ideal sources.
.option method=gear
.tran 0.05u 1184u

.control
run
let t0 = 128e-6
let ts = 32e-6
let worst = 0
let worst_step = -1
let level = vector(33)
let s = 0
let bad = 0
while s < 33
  let tm = t0 + ts * (s + 1) - 0.2e-6
  let ik = 1
  meas tran ik find i(vel) at=$&tm
  if ik > 0.1m
    let bad = 1
  end
  let level[s] = ik
  if s < 32
    let err = abs(ik - 10e-6 * sin((s + 0.5) * pi / 16)) / 10e-6 * 100
    if err > worst
      let worst = err
      let worst_step = s
    end
  end
  let s = s + 1
end

* handover after each sign edge
* settle is the last time outside 10% of the new step-0 level, cross the
* last time on the old side of half that level
let tt = time
let iel = i(vel)
let ta = t0 + 16 * ts
let window = (tt gt ta) * (tt lt ta + 30e-6)
let band = abs(iel - level[16]) gt abs(0.1 * level[16])
let h16 = (vecmax(band * window * tt) - ta) * 1e6
let early = iel gt 0.5 * level[16]
let c16 = (vecmax(early * window * tt) - ta) * 1e6
let tb = t0 + 32 * ts
let window = (tt gt tb) * (tt lt tb + 30e-6)
let band = abs(iel - level[32]) gt abs(0.1 * level[32])
let h0 = (vecmax(band * window * tt) - tb) * 1e6
let early = iel lt 0.5 * level[32]
let c0 = (vecmax(early * window * tt) - tb) * 1e6

* supply over one period, less the current sourced into el
let ipos = iel * (iel gt 0)
let idd = -i(vdd)
let tp = tb - 32 * ts
meas tran idd_avg avg idd from=$&tp to=$&tb
meas tran ipos_avg avg ipos from=$&tp to=$&tb

if bad = 0
  let step_err_pct = worst
  print step_err_pct
  print worst_step
  let handover_down_us = h16
  let handover_up_us = h0
  let handover_us = max(h16, h0)
  print handover_down_us handover_up_us handover_us
  let cross_down_us = c16
  let cross_up_us = c0
  let cross_us = max(c16, c0)
  print cross_down_us cross_up_us cross_us
  let supply_ua = (idd_avg - ipos_avg) * 1e6
  print supply_ua
end
.endc

.end
