Giltune start-up bench: EN to 90% of final amplitude, a 1 mV tank imbalance the only kick
* The specification's reading: a 1 mV DC source in series with the coil's P end from t = 0, no other
* asymmetry and no transient noise; EN rises from 0 to VDD in 100 ps at 5 ns; the DC point is solved
* with EN low. Band code 7 (the lowest band, most capacitance, slowest growth) at both tuning ends,
* trim 4. t90 is taken from EN's 50% point to the first time |V(TANKP) - V(TANKN)| reaches 90% of its
* mean peak over the last 20 ns, which must be settled (benches/measure.py startup). V(IREF) and
* V(TAILG) at the EN-low point are printed; unless V(IREF) is a diode voltage (R13) no start-up figure
* is taken, so that the startup row fails unmeasured (the binding row reference_diode judges the bias
* bench's figure of V(IREF)).
.param band=7 trim=4 vtune=0.2 en0=0 ten=5n vkick=1m ikick=0 vsup={vdd}
.include fixture.spice
.control
set filetype=binary
save v(tankp) v(tankn) v(iref) v(xdut.tailg)
alterparam vtune=0.2
reset
tran 12p 230n 0 12p
write startup_c7_v0p2.raw v(tankp) v(tankn) v(iref) v(xdut.tailg)
destroy all
alterparam vtune=1.6
reset
tran 12p 230n 0 12p
write startup_c7_v1p6.raw v(tankp) v(tankn) v(iref) v(xdut.tailg)
.endc
.end
