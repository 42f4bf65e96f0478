* sarzo_core: the analog blocks of the impedance monitor, wired
.include bias.spice
.include sine_gen.spice
.include clk_guard.spice
.include peak_det.spice
.include zc_comp.spice
.include v2i.spice
.include relax_osc.spice

.subckt sarzo_core vdd vss iin vmid vref el gclk en therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ sign el_rst pk_rst pk_trk sel_ref osc_en comp fosc
xbias vdd vss en itap vbp vbn bias
xsine vdd vss en mir_on iin therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 sign el_rst vbp vbn itap el vmid sine_gen
xguard vdd vss en vbp gclk mir_on clk_guard
xpeak vdd vss en vbp vbn el vmid pk_rst pk_trk hold peak_det
xzc vdd vss en vbp vbn el vmid comp zc_comp
xv2i vdd vss osc_en vbp vbn hold vref vmid sel_ref ichg idis v2i
xosc vdd vss osc_en vbp vbn ichg idis fosc relax_osc

* estimated wire loads of the routes between blocks
cw1 el vss 50f
cw2 hold vss 10f
cw3 vbp vss 30f
cw4 vbn vss 30f
cw5 vmid vss 50f
.ends sarzo_core
