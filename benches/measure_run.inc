* One whole measurement from start to done, shared by the whole-circuit decks
* The time step is capped at 0.4 us for the clock's sake (see core_harness.inc).

* With any XSPICE device in a circuit ngspice cuts the truncation-error tolerance trtol from
* 7 to 1 for the whole circuit. xtrtol=3 takes 30% fewer time points and 15% fewer Newton
* iterations than 1 at tt and gives the same Np and Nref; at 7, Np read 1.4% low (see the
* design notes).
.control
set xtrtol=3
save v(vdd) v(el) v(comp) v(fosc) v(done) i(vsup) i(vel)
save v(zratio0) v(zratio1) v(zratio2) v(zratio3) v(zratio4) v(zratio5) v(zratio6) v(zratio7) v(zratio8) v(zratio9) v(zratio10) v(zratio11) v(zratio12)
save v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7) v(phase8) v(phase9) v(phase10) v(phase11) v(np0)
save v(np1) v(np2) v(np3) v(np4) v(np5) v(np6) v(np7) v(np8) v(np9) v(np10) v(np11) v(np12) v(nref0)
save v(nref1) v(nref2) v(nref3) v(nref4) v(nref5) v(nref6) v(nref7) v(nref8) v(nref9) v(nref10) v(nref11) v(nref12)
save v(ovr) v(nozc)
tran 1u 7.05m 0 0.4u
rusage all

* result bits at the end of the run, each into readout.txt for benches/readout.py
* A bit starts at vdd/2 so that a measure that fails is read as garbled, never as 0.
let vdd0 = v(vdd)[0]
echo "vdd $&vdd0" > readout.txt
foreach name zratio0 zratio1 zratio2 zratio3 zratio4 zratio5 zratio6 zratio7 zratio8 zratio9 zratio10 zratio11 zratio12 phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11 np0 np1 np2 np3 np4 np5 np6 np7 np8 np9 np10 np11 np12 nref0 nref1 nref2 nref3 nref4 nref5 nref6 nref7 nref8 nref9 nref10 nref11 nref12 done ovr nozc
  let bitv = vdd0/2
  meas tran bitv find v($name) at=7.04m
  echo "$name $&bitv" >> readout.txt
end

* clock edge on which done rose; the clock rises at 1, 2, 3 ... us
* The time starts past the end so that a failed measure reads as no edge at all.
let tdone = 1
meas tran tdone when v(done)=vdd0/2 rise=1
echo "tdone $&tdone" >> readout.txt

* fosc edges on the analog side while the Np window is open (4773 to 5797 us), for the
* readout to compare with the count that reached Icarus
let npoints = length(time)
let fhigh = v(fosc) gt vdd0/2
let fedge = abs(fhigh[1,npoints-1] - fhigh[0,npoints-2])
let tedge = time[1,npoints-1]
let np_analog = mean(fedge*(tedge gt 4.773m)*(tedge lt 5.797m))*(npoints-1)
echo "np_analog $&np_analog" >> readout.txt

* fosc edges closer than 1 us, a quarter of the shortest half period at ff_hot, over the
* whole run, and the time of the edge that ends the shortest gap; a measure that finds fewer
* crossings than the points show leaves no gap
let nedges = mean(fedge)*(npoints-1)
let fosc_double_edges = 0
let fosc_min_gap = 1
let fosc_min_gap_at = -1
let tprev = -1
let k = 1
while k le nedges
  let tk = -1
  meas tran tk when v(fosc)=vdd0/2 cross=$&k
  if tk lt 0
    let fosc_min_gap = -1
    let k = nedges
  end
  if (tprev gt 0) and (tk gt 0)
    let gap = tk - tprev
    if gap lt 1u
      let fosc_double_edges = fosc_double_edges + 1
    end
    if gap lt fosc_min_gap
      let fosc_min_gap = gap
      let fosc_min_gap_at = tk
    end
  end
  let tprev = tk
  let k = k + 1
end
echo "fosc_edges $&nedges" >> readout.txt
echo "fosc_double_edges $&fosc_double_edges" >> readout.txt
echo "fosc_min_gap $&fosc_min_gap" >> readout.txt
echo "fosc_min_gap_at $&fosc_min_gap_at" >> readout.txt

* supply less the current delivered into el, in the sine, its tail and the counting phases
* The tail is the last quarter period of the sine, with the oscillator already on.
let idd = -i(vsup)
let ideliver = (i(vel) + abs(i(vel)))/2
meas tran idd_sine avg idd from=1.157m to=4.229m
meas tran iel_sine avg ideliver from=1.157m to=4.229m
meas tran idd_tail avg idd from=4.49m to=4.74m
meas tran iel_tail avg ideliver from=4.49m to=4.74m
meas tran idd_count avg idd from=4.81m to=6.9m
meas tran iel_count avg ideliver from=4.81m to=6.9m
echo "idd_sine $&idd_sine" >> readout.txt
echo "iel_sine $&iel_sine" >> readout.txt
echo "idd_tail $&idd_tail" >> readout.txt
echo "iel_tail $&iel_tail" >> readout.txt
echo "idd_count $&idd_count" >> readout.txt
echo "iel_count $&iel_count" >> readout.txt

* charge drawn from the supply less the delivered charge, on the 1 us grid, for the
* datasheet's plot of the supply current; linearize leaves a new plot, so it comes last
let qnet = integ(idd - ideliver)
linearize qnet
wrdata supply_charge.txt qnet
.endc
