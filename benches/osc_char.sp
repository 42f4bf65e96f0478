osc_char: V-to-I and oscillator, f(V), ratio errors, duty, delay, start-up, supply and double edges
.include ../spice/bias.spice
.include ../spice/v2i.spice
.include ../spice/relax_osc.spice

* supplies, converter and oscillator on their own source for idd
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vhalf half 0 {vdd/2}
vmidsrc vmids 0 {vdd/2}
rmid vmids vmid 100

* bias from a stand-in for the array tap
itap itap 0 0.5u
ven ens 0 {vdd}
ren ens en 1k
xbias vdd 0 en itap vbp vbn bias

* controls from standard cells
von ons 0 pwl(0 0 5u 0 5.005u {vdd})
xbon ons 0 0 vdd vdd on sky130_fd_sc_hd__buf_1
vsel sels 0 pwl(0 0 575u 0 575.005u {vdd})
xbsel sels 0 0 vdd vdd sel_ref sky130_fd_sc_hd__buf_1

* held peak on a 10 pF kit cap: 70.7 mV, then 400 mV, then 50 mV
vref vref vmid 0.1
vhs hs vmid pwl(0 70.7m 255u 70.7m 255.01u 400m 355u 400m 355.01u 50m)
rhs hs hold 100k
xchold hold vmid sky130_fd_pr__cap_mim_m3_1 w=70 l=70

xv2i vddo 0 on vbp vbn hold vref vmid sel_ref ichg idis v2i
xosc vddo 0 on vbp vbn ichg idis fosc relax_osc
xload fosc 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

* the whole-circuit run's solver, so that the coarse run below repeats its steps
.options klu

.control
save v(fosc) v(half) v(hold) i(vddo)
tran 10n 740u 0 10n

* idle current with on low
meas tran idd_off avg i(vddo) from=1u to=4u

* Each frequency is taken over whole periods, and a window that runs past its
* segment fails its figure rather than borrow edges from the next input. The
* segments hold their counts down to ss_cold (54, 300, 38 and 76 kHz).
meas tran tpk1 when v(fosc)=v(half) rise=1 td=60u
meas tran tpk2 when v(fosc)=v(half) rise=9 td=60u
meas tran t4001 when v(fosc)=v(half) rise=1 td=275u
meas tran t4002 when v(fosc)=v(half) rise=17 td=275u
meas tran t501 when v(fosc)=v(half) rise=1 td=380u
meas tran t502 when v(fosc)=v(half) rise=7 td=380u
meas tran tref1 when v(fosc)=v(half) rise=1 td=600u
meas tran tref2 when v(fosc)=v(half) rise=9 td=600u
meas tran tfall when v(fosc)=v(half) fall=1 td=tref1
meas tran idd_ref avg i(vddo) from=tref1 to=tref2

let f_ref_khz = 8/(tref2 - tref1)*1e-3
let f_pk_khz = 8/(tpk2 - tpk1)*1e-3
let f_400_khz = 16/(t4002 - t4001)*1e-3
let f_50_khz = 6/(t502 - t501)*1e-3
let ratio_err_pct = ((f_pk_khz/f_ref_khz)/0.707 - 1)*100
let ratio400_err_pct = ((f_400_khz/f_ref_khz)/4 - 1)*100
let ratio50_err_pct = ((f_50_khz/f_ref_khz)/0.5 - 1)*100
let duty_pct = (tfall - tref1)/((tref2 - tref1)/8)*100
let idd_ua = -idd_ref*1e6
let idd_off_na = -idd_off*1e9

* threshold delay from the period intercept at 100 and 400 mV, T = a/V + 2 td
let per_ref = 1e-3/f_ref_khz
let per_400 = 1e-3/f_400_khz
let slope = (per_ref - per_400)/(1/0.1 - 1/0.4)
let td_ns = (per_400 - slope/0.4)/2*1e9

* start-up, from on to the first period within 1% of the settled one
let per_pk = 1e-3/f_pk_khz
meas tran tfirst when v(fosc)=v(half) rise=1 td=5u
let tsettle = tfirst
let k = 1
while k < 12
  meas tran ta when v(fosc)=v(half) rise=$&k td=5u
  let kn = k + 1
  meas tran tb when v(fosc)=v(half) rise=$&kn td=5u
  if tb < 250u
    if abs((tb - ta)/per_pk - 1) > 0.01
      let tsettle = tb
    end
  end
  let k = k + 1
end
let settle_us = (tsettle - 5u)*1e6

if tpk2 < 255u
  print f_pk_khz ratio_err_pct settle_us
end
if t4002 < 355u
  print f_400_khz ratio400_err_pct td_ns
end
if t502 < 575u
  print f_50_khz ratio50_err_pct
end
if tref2 < 740u
  print f_ref_khz duty_pct idd_ua
end
print idd_off_na

* Coarse run, at the whole-circuit run's step settings (KLU, trapezoidal, at most
* 0.4 us a step), with the same inputs. Every fosc edge is held against a quarter
* of the nominal half period of its segment, taken from the fine run. For 10 us
* after each input step the faster of the two inputs sets it, since the held
* voltage settles through 100 kOhm and 10 pF (1 us).
let ok_fine = (tpk2 lt 255u) and (t4002 lt 355u) and (t502 lt 575u) and (tref2 lt 740u)
tran 1u 740u 0 0.4u
let double_edges = 0
let edges = 0
let n_pk = 0
let n_400 = 0
let n_50 = 0
let n_ref = 0
let tprev = -1
let k = 1
let more = 1
while more
  let te = -1
  meas tran te when v(fosc)=v(half) cross=$&k
  if te < 0
    let more = 0
  else
    let f_seg = tran1.f_ref_khz
    if te < 585u
      let f_seg = tran1.f_50_khz
    end
    if te < 575u
      let f_seg = tran1.f_50_khz
    end
    if te < 365u
      let f_seg = tran1.f_400_khz
    end
    if te < 265u
      let f_seg = tran1.f_400_khz
    end
    if te < 255u
      let f_seg = tran1.f_pk_khz
    end
    if (te > 575u) and (te < 585u)
      let f_seg = tran1.f_ref_khz
    end
    if (tprev > 0) and (te - tprev < 0.125e-3/f_seg)
      let double_edges = double_edges + 1
    end
    if (te > 40u) and (te < 255u)
      let n_pk = n_pk + 1
    end
    if (te > 265u) and (te < 355u)
      let n_400 = n_400 + 1
    end
    if (te > 365u) and (te < 575u)
      let n_50 = n_50 + 1
    end
    if (te > 585u) and (te < 740u)
      let n_ref = n_ref + 1
    end
    let tprev = te
    let edges = edges + 1
    let k = k + 1
  end
end
let coarse_points = length(time)

* A segment that stalls at coarse steps hides its double edges, so each must give at
* least 80% of the edges that the fine run's frequency calls for.
let ok_pk = n_pk ge 0.8*2*tran1.f_pk_khz*1e3*215u
let ok_400 = n_400 ge 0.8*2*tran1.f_400_khz*1e3*90u
let ok_50 = n_50 ge 0.8*2*tran1.f_50_khz*1e3*210u
let ok_ref = n_ref ge 0.8*2*tran1.f_ref_khz*1e3*155u
let ok_coarse = ok_pk and ok_400 and ok_50 and ok_ref
print n_pk n_400 n_50 n_ref
if tran1.ok_fine and ok_coarse
  print double_edges edges coarse_points
end
.endc
.end
