Giltune power bench: average power from VDD into the IP in steady oscillation
* Band code 4, tuning 0.9 V, trim 4. The VDD pin and the coil's centre tap hang on one source, VSUP
* (R4: the core's 4.5 mA enters through the tap, not the pin); IREF and the prescaler have sources of
* their own and are not counted. Power = mean of V(VDD) x I(VSUP) over the last 20 periods
* (benches/measure.py power); of it the core's part through the coil's centre tap (VCT, 0 V), and the
* rest through the IP's VDD pin (buffer, bias, ctrl), printed for the datasheet's power by block.
.param band=4 trim=4 vtune=0.9 en0=1 ten=1 vkick=0 ikick=1m vsup={vdd}
.include fixture.spice
.control
set filetype=binary
save v(tankp) v(tankn) v(vdd) i(vsup) i(vct)
tran 8p 40n 0 8p
write power_c4.raw v(tankp) v(tankn) v(vdd) i(vsup) i(vct)
.endc
.end
