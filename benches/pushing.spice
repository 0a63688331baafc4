Giltune pushing bench: frequency against supply at band code 4, tuning 0.9 V
* The VDD pin and the coil's centre tap move together on VSUP (R4): at 1.75 V and 1.85 V, trim 4; IREF
* stays an ideal 20 uA. Pushing = |f(1.85) - f(1.75)| / 0.1 V, each frequency from the last 20 periods
* of steady oscillation (benches/measure.py pushing).
.param band=4 trim=4 vtune=0.9 en0=1 ten=1 vkick=0 ikick=1m vsup=1.75
.include fixture.spice
.control
set filetype=binary
save v(tankp) v(tankn)
alterparam vsup=1.75
reset
tran 8p 40n 0 8p
write pushing_1v75.raw v(tankp) v(tankn)
destroy all
alterparam vsup=1.85
reset
tran 8p 40n 0 8p
write pushing_1v85.raw v(tankp) v(tankn)
.endc
.end
