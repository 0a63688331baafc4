Giltune gm bench: the pair's small-signal negative conductance against the tank's loss
* AC impedance of the whole tank (coil, core, buffer gates, wire loads) seen by a differential test
* current, with the tail on (EN high) and off (EN low), at every band code and both tuning ends, trim 4.
* At the biased tank's resonance (Im Y_on = 0): loss = Re Y_off (coil, bank, varactors and what else
* loads the tank), negative conductance = Re Y_off - Re Y_on; ratio = the two's quotient, least over
* the sixteen points (benches/measure.py gm). One instance throughout, so a mismatch sample keeps its
* draw across the runs.
.param band=0 trim=4 vtune=0.2 en0=1 ten=1 vkick=0 ikick=0 vsup={vdd}
.include fixture.spice
.control
set filetype=binary
save v(tankp) v(tankn)
foreach code 0 1 2 3 4 5 6 7
  foreach vt 0.2 1.6
    alterparam band=$code
    alterparam vtune=$vt
    alterparam en0=1
    reset
    ac lin 1201 1.4g 3.8g
    write gm_on_c{$code}_v{$vt}.raw v(tankp) v(tankn)
    destroy all
    alterparam en0=0
    reset
    ac lin 1201 1.4g 3.8g
    write gm_off_c{$code}_v{$vt}.raw v(tankp) v(tankn)
    destroy all
  end
end
.endc
.end
