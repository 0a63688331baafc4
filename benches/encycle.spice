Giltune EN-cycling bench: EN low, on, off, on again; restart times and the supply current (L7, L8)
* Band code 7, VTUNE 1.6 V, trim 4: the startup bench's slowest case at tt and ss_cold (code 7 has the
* most capacitance and the slowest growth; VTUNE 1.6 V started later than 0.2 V at both corners). Each
* start is set up as the specification reads start-up: the 1 mV DC kick in series with the coil's P end
* from t = 0 and no other asymmetry, no transient noise, EN's edges 100 ps, the DC point solved with EN
* low. EN rises at 5 ns, falls at 195 ns and rises again at 295 ns; the run ends at 485 ns.
* Phase lengths: an on-phase of 190 ns holds a restart up to the 150 ns limit followed by the 40 ns of
* settled oscillation that the measurement proves, and a tank that never starts prints a lower bound
* (the phase's span) above the limit. The off-phase of 100 ns: the tank's ring is below 0.01 uV 30 ns
* after EN falls and the EN-low current settled (exploratory run at tt), so the second start too is a
* start from the kick alone (benches/modes.py checks the ring left at each rise).
* The figures (benches/modes.py encycle): each on-phase's restart time, read as the startup bench reads
* t90 (EN's 50% point to the first 90% point after the last time the amplitude was below 10% of its
* final value, steady oscillation proven in the phase's last 20 ns); the supply current I(VSUP) (the
* IP's VDD pin and the coil's centre tap; IREF and the prescaler have sources of their own) with EN low
* at the DC point and over the last 20 ns of the off-phase, and with EN high over the last 20 ns of each
* on-phase. Step: 12 ps, about a fortieth of a period (2.1 to 2.2 GHz). Only the tank nodes, EN and
* I(VSUP) are saved.
.param band=7 trim=4 vtune=1.6 vkick=1m ikick=0 vsup={vdd}
.param ton1=5n toff1=195n ton2=295n
.include fixture_dut.spice
* Static band code, one source a bit (as in benches/fixture.spice).
VB2 BAND2 0 DC {vsup*floor(band/4)}
VB1 BAND1 0 DC {vsup*(floor(band/2)-2*floor(band/4))}
VB0 BAND0 0 DC {vsup*(band-2*floor(band/2))}
* EN: low at the DC point, on at ton1, off at toff1, on again at ton2; each edge 100 ps.
VEN EN 0 PWL(0 0 {ton1} 0 {ton1+100p} {vsup} {toff1} {vsup} {toff1+100p} 0 {ton2} 0 {ton2+100p} {vsup})
.control
set filetype=binary
save v(tankp) v(tankn) v(en) i(vsup)
tran 12p 485n 0 12p
write encycle.raw v(tankp) v(tankn) v(en) i(vsup)
.endc
.end
