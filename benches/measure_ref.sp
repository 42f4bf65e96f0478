measure_ref: reference load, 10 kOhm parallel 16.3 nF
* Whole circuit at transistor level with the sequencer RTL, one measurement from start to done
.param nclk=8000
.include core_harness.inc

* electrode
vel el el_load 0
rel el_load vmid 10k
cel el_load vmid 16.3n

.include measure_run.inc
.end
