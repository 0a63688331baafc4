Giltune swing bench: buffered differential swing at the prescaler gates
* Band code 0 at its highest frequency (VTUNE 0.2 V, least varactor capacitance) and band code 7 at its
* lowest (VTUNE 1.6 V), trim 4, each from a 0.1 V kick to steady oscillation; the differential
* peak-to-peak of V(OUTP) - V(OUTN) over the last 20 periods, the least of the two (benches/measure.py
* swing). The prescaler load with its 20 fF of wire a side is in benches/fixture.spice.
.param band=0 trim=4 vtune=0.2 en0=1 ten=1 vkick=0 ikick=1m vsup={vdd}
.include fixture.spice
.control
set filetype=binary
save v(tankp) v(tankn) v(outp) v(outn)
alterparam band=0
alterparam vtune=0.2
reset
tran 8p 40n 0 8p
write swing_c0_v0p2.raw v(tankp) v(tankn) v(outp) v(outn)
destroy all
alterparam band=7
alterparam vtune=1.6
reset
tran 8p 40n 0 8p
write swing_c7_v1p6.raw v(tankp) v(tankn) v(outp) v(outn)
.endc
.end
