measure_6k: 6 kOhm alone
* Whole circuit at transistor level with the sequencer RTL, one measurement from start to done
.param nclk=8000
.include core_harness.inc

* electrode
vel el el_load 0
rel el_load vmid 6k

.include measure_run.inc
.end
