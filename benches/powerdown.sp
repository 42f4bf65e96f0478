powerdown: core supply current with every control low
* The standard cells have their own supply, so vsup carries the core alone.
.include ../spice/sarzo_core.spice

vsup vdd 0 {vdd}
vcells vcell 0 {vdd}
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
xdrv_en low_a 0 0 vcell vcell en sky130_fd_sc_hd__buf_1
xdrv_osc low_a 0 0 vcell vcell osc_en sky130_fd_sc_hd__buf_1
xdrv_sel low_a 0 0 vcell vcell sel_ref sky130_fd_sc_hd__buf_1
xdrv_rst low_a 0 0 vcell vcell pk_rst sky130_fd_sc_hd__buf_1
vlow lows 0 0
rlow lows low_a 1k
xdrv_trk low_a 0 0 vcell vcell pk_trk sky130_fd_sc_hd__buf_1
xdrv_sign low_a 0 0 vcell vcell sign sky130_fd_sc_hd__buf_1
xdrv_el_rst low_a 0 0 vcell vcell el_rst sky130_fd_sc_hd__buf_1
xdrv_t0 low_a 0 0 vcell vcell therm0 sky130_fd_sc_hd__buf_1
xdrv_t1 low_a 0 0 vcell vcell therm1 sky130_fd_sc_hd__buf_1
xdrv_t2 low_a 0 0 vcell vcell therm2 sky130_fd_sc_hd__buf_1
xdrv_t3 low_a 0 0 vcell vcell therm3 sky130_fd_sc_hd__buf_1
xdrv_t4 low_a 0 0 vcell vcell therm4 sky130_fd_sc_hd__buf_1
xdrv_t5 low_a 0 0 vcell vcell therm5 sky130_fd_sc_hd__buf_1
xdrv_t6 low_a 0 0 vcell vcell therm6 sky130_fd_sc_hd__buf_1
xdrv_t7 low_a 0 0 vcell vcell therm7 sky130_fd_sc_hd__buf_1
xdrv_gclk low_a 0 0 vcell vcell gclk sky130_fd_sc_hd__buf_1
xrcv_fosc fosc 0 0 vcell vcell fosc_buf sky130_fd_sc_hd__buf_1
xrcv_comp comp 0 0 vcell vcell comp_buf sky130_fd_sc_hd__buf_1

xcore vdd 0 iin vmid vref el gclk en therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ sign el_rst pk_rst pk_trk sel_ref osc_en comp fosc sarzo_core

.control
save i(vsup)
tran 0.1u 100u 0 1u
let idd = -i(vsup)
meas tran ipd avg idd from=50u to=100u
let ipd_na = ipd*1e9
print ipd_na
.endc
.end
