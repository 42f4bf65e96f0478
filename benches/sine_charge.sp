sine_charge: charge left on a capacitive electrode after one measurement
* The sequencer's 144 steps from the crest into 8.15 nF alone (20 kOhm at pi/2 of lag).
* A sine that stops on a zero crossing leaves A/(wC) = 200 mV on el for the next measurement.
* The return switch closes after the sine and opens 16 us after en falls.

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
* 100 MOhm gives el a DC path and leaks nothing that matters in 7 ms (tau = 0.8 s)
rleak el_load vmid 100meg
* el starts at vmid. Left to the operating point, the idle output mirrors' leakage through
* 100 MOhm would put it 0.75 mV (tt) to 9.6 mV (ff_hot) below vmid, and the closed switch
* would then read that offset as charge.
.ic v(el)={vdd/2}

* controls through 1 kOhm, 5 ns edges
* en leads the first step (129 us) by the sequencer's 128 clocks of Wake, because a sine
* started earlier runs on an array and cascode biases that are still charging.
ven enr 0 pwl(0 0 1u 0 1.005u {vdd} 7038u {vdd} 7038.005u 0)
ren enr en 1k
vmir mir_onr 0 {vdd}
rmir mir_onr mir_on 1k
.include sine_charge_drive.inc

* return switch, as the sequencer drives it
* Closed in Wake, open from one clock before the first step to one clock after the stop,
* then closed for 2.3 ms while the oscillator counts, and until 16 us after en falls.
vrst rstr 0 pwl(0 0 1u 0 1.005u {vdd} 128u {vdd} 128.005u 0 4738u 0 4738.005u {vdd} 7054u {vdd} 7054.005u 0)
rrst rstr el_rst 1k

xbias vdd 0 en itap vbp vbn bias
xgen vdd 0 en mir_on iin therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 sign el_rst vbp vbn itap el vmid sine_gen

.control
save v(el) v(vmid) i(vel)
tran 0.1u 7110u 0 1u

* el - vmid against its level before en
* Each measure starts from a value it cannot return, so a failed one is caught.
let vel = v(el) - v(vmid)
let vstart = 1e3
let vmax = 1e3
let vmin = 1e3
let vleft = 1e3
let vend = 1e3
meas tran vstart find vel at=0.5u
meas tran vmax max vel from=129u to=4737u
meas tran vmin min vel from=129u to=4737u
meas tran vleft find vel at=4738u
meas tran vend find vel at=7104u

* swing, what the sine leaves as the switch closes, and what is left 50 us after it opens
if abs(vstart) + abs(vmax) + abs(vmin) + abs(vleft) + abs(vend) < 10
  let swing_mv = (vmax - vmin)/2*1e3
  let sine_left_mv = (vleft - vstart)*1e3
  let residual_mv = (vend - vstart)*1e3
  print swing_mv sine_left_mv residual_mv
else
  echo Error: a measure of el failed
end
.endc
.end
