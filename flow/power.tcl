# Power of the routed sequencer at the typical corner, from one measurement's activity
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# The report gives every pin on a clock's tree that clock's SDC rate and not its VCD activity.
# fosc is timed at 1 MHz but runs at about 100 kHz in the counting span alone, so it is
# dropped here and its tree reads the VCD like any other net.
delete_clock [get_clocks fosc]

read_vcd -scope power_tb/dut $::env(SARZO_VCD)
report_activity_annotation -report_unannotated
report_power -digits 4
