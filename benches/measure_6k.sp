measure_6k: 6 kOhm alone
* Whole circuit at transistor level with the sequencer RTL, one measurement from start to done
.param nclk=20000
.include core_harness.inc

* electrode
vel el el_load 0
rel el_load vmid 6k

.control
save v(vdd) v(el) v(comp) i(vsup) i(vel)
save v(zratio0) v(zratio1) v(zratio2) v(zratio3) v(zratio4) v(zratio5) v(zratio6) v(zratio7) v(zratio8) v(zratio9) v(zratio10) v(zratio11) v(zratio12)
save v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7) v(phase8) v(phase9) v(phase10) v(phase11) v(np0)
save v(np1) v(np2) v(np3) v(np4) v(np5) v(np6) v(np7) v(np8) v(np9) v(np10) v(np11) v(np12) v(nref0)
save v(nref1) v(nref2) v(nref3) v(nref4) v(nref5) v(nref6) v(nref7) v(nref8) v(nref9) v(nref10) v(nref11) v(nref12) v(done)
save v(ovr) v(nozc)
tran 1u 13.16m 0 2u

* result bits at the end of the run, each into readout.txt for benches/readout.py
* A bit starts at vdd/2 so that a measure that fails is read as garbled, never as 0.
let vdd0 = v(vdd)[0]
echo "vdd $&vdd0" > readout.txt
foreach name zratio0 zratio1 zratio2 zratio3 zratio4 zratio5 zratio6 zratio7 zratio8 zratio9 zratio10 zratio11 zratio12 phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11 np0 np1 np2 np3 np4 np5 np6 np7 np8 np9 np10 np11 np12 nref0 nref1 nref2 nref3 nref4 nref5 nref6 nref7 nref8 nref9 nref10 nref11 nref12 done ovr nozc
  let bitv = vdd0/2
  meas tran bitv find v($name) at=13.15m
  echo "$name $&bitv" >> readout.txt
end

* supply less the current delivered into el, in the sine and the counting phases
let idd = -i(vsup)
let ideliver = (i(vel) + abs(i(vel)))/2
meas tran idd_sine avg idd from=1.157m to=4.229m
meas tran iel_sine avg ideliver from=1.157m to=4.229m
meas tran idd_count avg idd from=4.81m to=8.8m
meas tran iel_count avg ideliver from=4.81m to=8.8m
echo "idd_sine $&idd_sine" >> readout.txt
echo "iel_sine $&iel_sine" >> readout.txt
echo "idd_count $&idd_count" >> readout.txt
echo "iel_count $&iel_count" >> readout.txt
.endc
.end
