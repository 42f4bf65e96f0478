sine_charge: charge left on a capacitive electrode after one measurement's sine
* The sequencer's 144 steps from the crest into 8.15 nF alone (20 kOhm at pi/2 of lag).
* A sine that stops on a zero crossing leaves A/(wC) = 200 mV on el for the next measurement.

.include ../spice/bias.spice
.include ../spice/sine_gen.spice

vdd vdd 0 {vdd}

* stimulator input current with its output resistance
iin 0 iin 1u
rin iin 0 1g

* electrode alone, return through 100 Ohm
vmids vmids 0 {vdd/2}
rmid vmids vmid 100
vel el el_load 0
cel el_load vmid 8.15n
* 100 MOhm sets the electrode's DC level for the operating point and leaks nothing that
* matters in 5 ms (tau = 0.8 s)
rleak el_load vmid 100meg

* controls through 1 kOhm, 5 ns edges
* en leads the first step (129 us) by the sequencer's 128 clocks of Wake, because a sine
* started earlier runs on an array and cascode biases that are still charging.
ven enr 0 pwl(0 0 1u 0 1.005u {vdd})
ren enr en 1k
vmir mir_onr 0 {vdd}
rmir mir_onr mir_on 1k
.include sine_charge_drive.inc

xbias vdd 0 en itap vbp vbn bias
xgen vdd 0 en mir_on iin therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 sign vbp vbn itap el sine_gen

.control
save v(el) v(vmid) i(vel)
tran 0.1u 4810u 0 1u

* el - vmid before en, at the largest swing and 64 us after the stop
* Reading before en keeps the charge the output mirrors draw from el while they come up
* to their standby current.
let vel = v(el) - v(vmid)
meas tran vstart find vel at=0.5u
meas tran vmax max vel from=129u to=4737u
meas tran vmin min vel from=129u to=4737u
meas tran vend find vel at=4801u
let swing_mv = (vmax - vmin)/2*1e3
let residual_mv = (vend - vstart)*1e3
print swing_mv residual_mv
.endc
.end
