* Whole-circuit harness: supplies, clock, sequencer RTL, standard-cell drivers and the core
* Each deck adds its electrode load between el and vmid, and its own .param nclk.

* XSPICE limits a code model's analog input to 0.1 V a Newton iteration (convabsstep), so
* every clock or fosc edge into a bridge costs about ten iterations of the whole circuit.
* Lifting the limit stopped runs with a time reversal in the Icarus shim, so it stays, and
* the clock's bridge reads a tenth of the clock instead (below).
.options klu

* supplies and references
vsup vdd 0 {vdd}
vmids vmids 0 {vdd/2}
rmid vmids vmid 100
vrefs vrefs 0 {vdd/2+0.1}
rref vrefs vref 1k
* stimulator's 1 uA source, with a 1 GOhm output resistance
istim 0 iin 1u
rstim iin 0 1g

* 1 MHz clock, reset and start through their source resistance
* The clock rises at 1, 2, 3 ... us with tanh edges of about 45 ns (10 to 90%), and stops
* low after nclk rising edges. It is a behavioural source because a PULSE corner is a
* simulator breakpoint that costs about ten time points. With no breakpoint, the bridge
* sees an edge at the first time point past it, so every deck caps the time step at
* 0.4 us: each half period then holds a time point, and every edge reaches Icarus once,
* at most 0.4 us late. An XSPICE digital clock is no way out, because it runs Icarus
* ahead of a rejected analog time step ("time reversal").
bclks clks 0 v={(time > 0.75u && time < (nclk + 0.75)*1u) ? vdd/2*(1 + tanh(8*sin(2*pi*1e6*(time - 1u)))) : 0}
rclk clks clk_a 1k
* The clock reaches the sequencer's bridge through a 10:1 divider, so that each of its 16,000
* edges moves the bridge's input by 0.16 V and costs one or two Newton iterations instead of
* ten. The divider has no capacitance, and the bridge's threshold sits at the middle of the
* divided swing, so the clock crosses it at the same instants as the undivided one would.
* An edge that reaches Icarus within one iteration can come before ngspice accepts its time
* point, which needs the 1 ns precision of the sequencer's image (see the Makefile).
rclkt clk_a clk_s 9k
rclkb clk_s 0 1k
vrsts rsts 0 pwl(0 0 2.2u 0 2.202u {vdd})
rrst rsts rst_a 1k
vstarts starts 0 pwl(0 0 4.2u 0 4.202u {vdd} 5.2u {vdd} 5.202u 0)
rstart starts start_a 1k

* sequencer RTL in Icarus
* A single threshold at vdd/2, because an input inside a bridge's unknown band reaches
* Icarus as a second edge and clocks the counters twice.
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2})
* Sequencer outputs leave the bridge with 20 ns ramps, about a flop's output slew, into the
* standard-cell drivers, which sharpen them again. Ramps of 1 ns cost 9% more Newton
* iterations over the first 1.2 ms at tt.
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=20n t_fall=20n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sarzo_seq.vvp"]
.model clklogic adc_bridge(in_low={vdd/22} in_high={vdd/22})
aclk [clk_s] [clk_d] clklogic
ain [rst_a start_a comp_buf fosc_buf] [rst_d start_d comp_d fosc_d] tologic

aseq [clk_d rst_d start_d comp_d fosc_d] [en_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d sign_d el_rst_d pk_rst_d pk_trk_d sel_ref_d osc_en_d gclk_d zratio12_d zratio11_d zratio10_d zratio9_d zratio8_d zratio7_d zratio6_d zratio5_d zratio4_d zratio3_d zratio2_d zratio1_d zratio0_d phase11_d phase10_d phase9_d phase8_d phase7_d phase6_d phase5_d phase4_d phase3_d phase2_d phase1_d phase0_d np12_d np11_d np10_d np9_d np8_d np7_d np6_d np5_d np4_d np3_d np2_d np1_d np0_d nref12_d nref11_d nref10_d nref9_d nref8_d nref7_d nref6_d nref5_d nref4_d nref3_d nref2_d nref1_d nref0_d done_d busy_d ovr_d nozc_d] sequencer

* sequencer outputs through standard cells
actl [en_d therm0_d therm1_d therm2_d therm3_d therm4_d therm5_d therm6_d therm7_d sign_d el_rst_d pk_rst_d pk_trk_d sel_ref_d osc_en_d gclk_d] [en_q therm0_q therm1_q therm2_q therm3_q therm4_q therm5_q therm6_q therm7_q sign_q el_rst_q pk_rst_q pk_trk_q sel_ref_q osc_en_q gclk_q] toanalog
xdrv_en en_q 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xdrv_therm0 therm0_q 0 0 vdd vdd therm0 sky130_fd_sc_hd__buf_1
xdrv_therm1 therm1_q 0 0 vdd vdd therm1 sky130_fd_sc_hd__buf_1
xdrv_therm2 therm2_q 0 0 vdd vdd therm2 sky130_fd_sc_hd__buf_1
xdrv_therm3 therm3_q 0 0 vdd vdd therm3 sky130_fd_sc_hd__buf_1
xdrv_therm4 therm4_q 0 0 vdd vdd therm4 sky130_fd_sc_hd__buf_1
xdrv_therm5 therm5_q 0 0 vdd vdd therm5 sky130_fd_sc_hd__buf_1
xdrv_therm6 therm6_q 0 0 vdd vdd therm6 sky130_fd_sc_hd__buf_1
xdrv_therm7 therm7_q 0 0 vdd vdd therm7 sky130_fd_sc_hd__buf_1
xdrv_sign sign_q 0 0 vdd vdd sign sky130_fd_sc_hd__buf_1
xdrv_el_rst el_rst_q 0 0 vdd vdd el_rst sky130_fd_sc_hd__buf_1
xdrv_pk_rst pk_rst_q 0 0 vdd vdd pk_rst sky130_fd_sc_hd__buf_1
xdrv_pk_trk pk_trk_q 0 0 vdd vdd pk_trk sky130_fd_sc_hd__buf_1
xdrv_sel_ref sel_ref_q 0 0 vdd vdd sel_ref sky130_fd_sc_hd__buf_1
xdrv_osc_en osc_en_q 0 0 vdd vdd osc_en sky130_fd_sc_hd__buf_1
xdrv_gclk gclk_q 0 0 vdd vdd gclk sky130_fd_sc_hd__buf_1

* comparator and oscillator into standard cells
xrcv_comp comp 0 0 vdd vdd comp_buf sky130_fd_sc_hd__buf_1
xrcv_fosc fosc 0 0 vdd vdd fosc_buf sky130_fd_sc_hd__buf_1

* results, read by the deck
ares [zratio0_d zratio1_d zratio2_d zratio3_d zratio4_d zratio5_d zratio6_d zratio7_d zratio8_d zratio9_d zratio10_d zratio11_d zratio12_d phase0_d phase1_d phase2_d phase3_d phase4_d phase5_d phase6_d phase7_d phase8_d phase9_d phase10_d phase11_d np0_d np1_d np2_d np3_d np4_d np5_d np6_d np7_d np8_d np9_d np10_d np11_d np12_d nref0_d nref1_d nref2_d nref3_d nref4_d nref5_d nref6_d nref7_d nref8_d nref9_d nref10_d nref11_d nref12_d done_d ovr_d nozc_d] [zratio0 zratio1 zratio2 zratio3 zratio4 zratio5 zratio6 zratio7 zratio8 zratio9 zratio10 zratio11 zratio12 phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11 np0 np1 np2 np3 np4 np5 np6 np7 np8 np9 np10 np11 np12 nref0 nref1 nref2 nref3 nref4 nref5 nref6 nref7 nref8 nref9 nref10 nref11 nref12 done ovr nozc] toanalog
rres_zratio0 zratio0 0 1meg
rres_zratio1 zratio1 0 1meg
rres_zratio2 zratio2 0 1meg
rres_zratio3 zratio3 0 1meg
rres_zratio4 zratio4 0 1meg
rres_zratio5 zratio5 0 1meg
rres_zratio6 zratio6 0 1meg
rres_zratio7 zratio7 0 1meg
rres_zratio8 zratio8 0 1meg
rres_zratio9 zratio9 0 1meg
rres_zratio10 zratio10 0 1meg
rres_zratio11 zratio11 0 1meg
rres_zratio12 zratio12 0 1meg
rres_phase0 phase0 0 1meg
rres_phase1 phase1 0 1meg
rres_phase2 phase2 0 1meg
rres_phase3 phase3 0 1meg
rres_phase4 phase4 0 1meg
rres_phase5 phase5 0 1meg
rres_phase6 phase6 0 1meg
rres_phase7 phase7 0 1meg
rres_phase8 phase8 0 1meg
rres_phase9 phase9 0 1meg
rres_phase10 phase10 0 1meg
rres_phase11 phase11 0 1meg
rres_np0 np0 0 1meg
rres_np1 np1 0 1meg
rres_np2 np2 0 1meg
rres_np3 np3 0 1meg
rres_np4 np4 0 1meg
rres_np5 np5 0 1meg
rres_np6 np6 0 1meg
rres_np7 np7 0 1meg
rres_np8 np8 0 1meg
rres_np9 np9 0 1meg
rres_np10 np10 0 1meg
rres_np11 np11 0 1meg
rres_np12 np12 0 1meg
rres_nref0 nref0 0 1meg
rres_nref1 nref1 0 1meg
rres_nref2 nref2 0 1meg
rres_nref3 nref3 0 1meg
rres_nref4 nref4 0 1meg
rres_nref5 nref5 0 1meg
rres_nref6 nref6 0 1meg
rres_nref7 nref7 0 1meg
rres_nref8 nref8 0 1meg
rres_nref9 nref9 0 1meg
rres_nref10 nref10 0 1meg
rres_nref11 nref11 0 1meg
rres_nref12 nref12 0 1meg
rres_done done 0 1meg
rres_ovr ovr 0 1meg
rres_nozc nozc 0 1meg

* core
xcore vdd 0 iin vmid vref el gclk en therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ sign el_rst pk_rst pk_trk sel_ref osc_en comp fosc sarzo_core
.include ../spice/sarzo_core.spice
