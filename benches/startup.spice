Giltune start-up bench: EN to 90% of final amplitude, a 1 mV tank imbalance the only kick; and after power-up
* The specification's reading: a 1 mV DC source in series with the coil's P end from t = 0, no other
* asymmetry and no transient noise; EN rises from 0 to VDD in 100 ps at 5 ns; the DC point is solved
* with EN low. Band code 7 (the lowest band, most capacitance, slowest growth) at both tuning ends,
* trim 4. t90 is taken from EN's 50% point to the first time |V(TANKP) - V(TANKN)| reaches 90% of its
* mean peak over the last 20 ns, which must be settled (benches/measure.py startup). V(IREF) and
* V(TAILG) at the EN-low point are printed; unless V(IREF) is a diode voltage (R13) no start-up figure
* is taken, so that the startup row fails unmeasured (the binding row reference_diode judges the bias
* bench's figure of V(IREF)).
* Power-up (the row startup_powerup, issue 22): the same code, tuning ends and kick, but from every node
* at 0 V (uic): VDD (the IP's pin and the coil's centre tap), IREF's source and its 20 uA, VTUNE and the
* static BAND and TRIM pins ramp from 0 to their values in 1 us with EN low (the prescaler keeps its own
* supply), and EN rises from 0 to VDD in 100 ps 100 us after the ramp's end: the wait that the README's
* pin table gives for EN. Until the reference's filtered line NG (about 13 us) and the mirrors,
* VBV and VMID behind it have settled, the tail, the bank's bias and the varactors' bias are short of
* their values. t90_pu is read from EN's 50% point to the first time |V(TANKP) - V(TANKN)| reaches 90%
* of the mean peak that the DC-point start above reaches at the same VTUNE (the run's length is in the
* control block below; measure.py also gives the largest |V(TANKP) - V(TANKN)| over the run's last 10 ns
* against that peak, and NG, VBV and VMID when EN rises).
* Step: the DC-point runs hold ngspice's maximum step at 12 ps (tmax). ngspice keeps one maximum step for
* a whole run, and 12 ps over the power-up's 100 us would be 8 million steps, so the power-up runs take
* tmax = 20 ns and the step limiter below holds the step at 12 ps or less from EN on.
.param band=7 trim=4 vtune=0.2 en0=0 ten=5n vkick=1m ikick=0 vsup={vdd}
.include fixture.spice
* Step limiter for the power-up runs, on nodes of their own (nothing of the IP connects to them): two
* 1 V, 5.5 GHz sines in quadrature into 1 pF each, started at EN. Their charge's truncation error
* (reltol 1e-4 and ngspice's trtol of 7) keeps every step under 12 ps (two in quadrature, so that one of
* them is steep at every point of the cycle). In the DC-point runs their delay of 1 s keeps them still.
* Checked on the DC-point start at tt, VTUNE 0.2 V, with tmax = 10 ns and the limiter from EN (a scratch
* run): steps of 10.8 ps at most and 8.0 ps on average, t90 22.549 ns and mean peak 0.98887 V against
* 22.562 ns and 0.98820 V with tmax = 12 ps. measure.py fails a power-up run whose step after EN exceeds
* 12.5 ps.
VAX1 AUX1 0 SIN(0 1 5.5g 1 0 0)
VAX2 AUX2 0 SIN(0 1 5.5g 1 0 90)
CAX1 AUX1 0 1p
CAX2 AUX2 0 1p
.control
set filetype=binary
save v(tankp) v(tankn) v(iref) v(xdut.tailg) v(xdut.xbias.ng) v(xdut.vbv) v(xdut.vmid) v(en) v(vdd)
* ---- DC-point starts; each one's largest |V(TANKP) - V(TANKN)| over its last 20 ns is kept (aref) for
*      the power-up run at the same VTUNE
set tags = ( v0p2 v1p6 )
set vts = ( 0.2 1.6 )
set arefs = ( )
foreach i 1 2
  alterparam vtune = $vts[$i]
  reset
  tran 12p 230n 0 12p
  write startup_c7_{$tags[$i]}.raw v(tankp) v(tankn) v(iref) v(xdut.tailg) v(xdut.xbias.ng) v(xdut.vbv) v(xdut.vmid)
  let vd = abs(v(tankp) - v(tankn))
  let a = -1
  meas tran a max vd from=210n to=230n > /dev/null
  set arefs = ( $arefs $&a )
  destroy all
end
* ---- power-up: every source that the ramp moves takes a PWL from 0 to its DC value (uic: no DC point);
*      the ramp ends at 1 us and EN rises at 1 us + 100 us (the wait), to VDD in 100 ps. The run pauses
*      60 ns after EN and stops there if |V(TANKP) - V(TANKN)| has reached 95% of aref over the last 10 ns
*      (then measure.py's 90% point lies in the run), else it goes on to 155 ns after EN, past the row's
*      150 ns. A VTUNE end whose DC-point start did not oscillate (aref under 0.2 V, the steady floor of
*      measure.py) gives no amplitude to hold the power-up to: its power-up is not run, and the row
*      startup_powerup is not measured. The times are written out (101u, 101.0001u, 101.06u, 101.155u):
*      a number substituted from a variable keeps only six digits.
foreach i 1 2
  set aref = $arefs[$i]
  if $aref < 0.2
    echo "power-up at VTUNE $vts[$i] not run: the DC-point start does not oscillate (peak $aref V)"
  else
    alterparam vtune = $vts[$i]
    reset
    foreach src vsup vrefs vtune vt2 vt1 vt0 vb2 vb1 vb0
      let v = @{$src}[dc]
      alter @{$src}[pwl] = [ 0 0 1u $&v ]
    end
    alter @iref[pwl] = [ 0 0 1u 20u ]
    let v = @vsup[dc]
    alter @ven[pwl] = [ 0 0 101u 0 101.0001u $&v ]
    alter @vax1[sin] = [ 0 1 5.5g 101u 0 0 ]
    alter @vax2[sin] = [ 0 1 5.5g 101u 0 90 ]
    stop when time > 101.06u
    tran 12p 101.155u 0 20n uic
    let vd = abs(v(tankp) - v(tankn))
    let late = -1
    meas tran late max vd from=101.05u to=101.06u > /dev/null
    if late < 0.95 * $aref
      delete all
      resume
    end
    delete all
    write startup_pu_c7_{$tags[$i]}.raw v(tankp) v(tankn) v(iref) v(xdut.xbias.ng) v(xdut.vbv) v(xdut.vmid) v(en) v(vdd)
    destroy all
  end
end
.endc
.end
