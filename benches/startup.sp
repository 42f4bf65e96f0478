startup: core from enable to settled bias and a running oscillator
* en and osc_en rise together at 5 us, with vref selected so that the oscillator has an input.
.include ../spice/sarzo_core.spice

vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}
vmids vmids 0 {vdd/2}
rmid vmids vmid 100
vrefs vrefs 0 {vdd/2+0.1}
rref vrefs vref 1k
istim 0 iin 1u
rstim iin 0 1g

* reference load
rel el vmid 10k
cel el vmid 16.3n

* controls from standard cells, driven through 1 kOhm
ven ens 0 pwl(0 0 5u 0 5.002u {vdd})
rens ens en_a 1k
xdrv_en en_a 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xdrv_osc en_a 0 0 vdd vdd osc_en sky130_fd_sc_hd__buf_1
vhigh highs 0 {vdd}
rhigh highs high_a 1k
xdrv_sel high_a 0 0 vdd vdd sel_ref sky130_fd_sc_hd__buf_1
xdrv_rst high_a 0 0 vdd vdd pk_rst sky130_fd_sc_hd__buf_1
vlow lows 0 0
rlow lows low_a 1k
xdrv_trk low_a 0 0 vdd vdd pk_trk sky130_fd_sc_hd__buf_1
xdrv_sign low_a 0 0 vdd vdd sign sky130_fd_sc_hd__buf_1
xdrv_el_rst low_a 0 0 vdd vdd el_rst sky130_fd_sc_hd__buf_1
xdrv_t0 low_a 0 0 vdd vdd therm0 sky130_fd_sc_hd__buf_1
xdrv_t1 low_a 0 0 vdd vdd therm1 sky130_fd_sc_hd__buf_1
xdrv_t2 low_a 0 0 vdd vdd therm2 sky130_fd_sc_hd__buf_1
xdrv_t3 low_a 0 0 vdd vdd therm3 sky130_fd_sc_hd__buf_1
xdrv_t4 low_a 0 0 vdd vdd therm4 sky130_fd_sc_hd__buf_1
xdrv_t5 low_a 0 0 vdd vdd therm5 sky130_fd_sc_hd__buf_1
xdrv_t6 low_a 0 0 vdd vdd therm6 sky130_fd_sc_hd__buf_1
xdrv_t7 low_a 0 0 vdd vdd therm7 sky130_fd_sc_hd__buf_1
* guard clock of 62.5 kHz, as the sequencer gives it
vgclk gclks 0 pulse(0 {vdd} 7u 2n 2n 7.998u 16u)
rgclk gclks gclk_a 1k
xdrv_gclk gclk_a 0 0 vdd vdd gclk sky130_fd_sc_hd__buf_1
xrcv_fosc fosc 0 0 vdd vdd fosc_buf sky130_fd_sc_hd__buf_1

xcore vdd 0 iin vmid vref el gclk en therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ sign el_rst pk_rst pk_trk sel_ref osc_en comp fosc sarzo_core

.control
save v(xcore.vbp) v(xcore.vbn) v(xcore.xsine.xunfold.vca) v(xcore.xsine.xunfold.vcn)
+ v(xcore.xsine.xunfold.vcp) v(fosc) v(half)
tran 0.1u 300u 0 0.5u

* vbp and vbn set every bias current in the core, so each must stay within 0.5 mV of its
* final value, which is 2% of the current at the gm/I of these weakly inverted mirrors.
* Cascode gates only hold drain voltages, and 10 mV there moves a cascoded current far less
* than 2%.
let tt = time
let tlast = 0
let band = 0.5m
foreach node xcore.vbp xcore.vbn
  meas tran vfinal avg v($node) from=280u to=300u
  let late = (abs(v($node) - vfinal) gt band) * tt
  let tnode = vecmax(late)
  let node_us = (tnode - 5e-6)*1e6
  echo "$node settles at $&node_us us"
  if tnode gt tlast
    let tlast = tnode
  end
end
let band = 10m
foreach node xcore.xsine.xunfold.vca xcore.xsine.xunfold.vcn xcore.xsine.xunfold.vcp
  meas tran vfinal avg v($node) from=280u to=300u
  let late = (abs(v($node) - vfinal) gt band) * tt
  let tnode = vecmax(late)
  let node_us = (tnode - 5e-6)*1e6
  echo "$node settles at $&node_us us"
  if tnode gt tlast
    let tlast = tnode
  end
end
let bias_us = (tlast - 5e-6)*1e6

* oscillator running: its second rising edge
meas tran tosc when v(fosc)=v(half) rise=2
let osc_us = (tosc - 5e-6)*1e6
let settle_us = bias_us*(bias_us ge osc_us) + osc_us*(bias_us lt osc_us)
print bias_us osc_us settle_us
.endc
.end
