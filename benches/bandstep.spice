Giltune band-step bench: BAND 3 to 4 and back to 3 while oscillating (design review L7)
* VTUNE 0.9 V, trim 4, EN high from the DC point; the tank is started by the fixture's 1 mA, 200 ps
* current kick at t = 0 and is steady by about 10 ns. Codes 3 (011b) and 4 (100b) differ in all three
* bits: bit 2 changes one way, bits 1 and 0 the other. Each edge takes 100 ps.
* Two sequences:
*   'up'   from the DC point at code 3: at t1 = 50 ns to code 4, and at t2 = 300 ns, once the amplitude
*          has resettled, back to 3 (a band search that steps back soon);
*   'back' from the DC point at code 4 (a long idle at code 4, EN then high): at t1 = 50 ns to code 3.
*          After a step the off units' switch nodes creep to VMID for hundreds of ns (through the
*          subthreshold XCT switch), and the dip of a step back deepens with the dwell before it
*          (exploratory runs at ss_hot, VBV 0.28 V, the bank's bias resistors then 100 kOhm: least peak
*          0.286 V after 250 ns at code 4, 0.227 V after 1 us, 0.189 V from the DC point, whose code-4
*          frequency and amplitude equal the 1 us dwell's within 0.03%).
* Order of the bits: the static pins of a chip change within a few hundred ps of each other, so each
* sequence is run with a skew of 300 ps in both directions: 'rf', the rising bits 300 ps before the
* falling ones (the code passes through 7, every unit on), and 'ff', the falling bits first (through
* code 0, every unit off). The bank's own switching lasts tens of ns (each unit's switch nodes move
* between VSS and VMID through its 61 kOhm bias resistors, and bit 2's four switch gates hang on one
* 59 kOhm divider), so the order moves the figures little; all four runs are judged.
* The figures (benches/modes.py bandstep): the least differential tank peak over each period after each
* step, the time from the step (the first bit's 50% point) to the last time the amplitude is outside
* +-10% of the new steady amplitude, and the steady amplitude and frequency before each step and at the
* end of each phase (the last 20 ns, proven oscillating and settled).
* Step: 10 ps, about a fortieth of a period (2.3 to 2.4 GHz at ss_hot; 2.74 GHz in the passage through
* code 0, 36 steps a period). Only the tank nodes and two band bits (to find the steps) are saved.
.param band=3 trim=4 vtune=0.9 vkick=0 ikick=1m vsup={vdd}
.param t1=50n t2=300n skew=300p
.include fixture_dut.spice
* Each bit starts at the level of code `band`, takes the other level at t1 and its own again at t2. A
* rising edge comes skew/2 early and a falling edge skew/2 late: skew > 0, the rising bits lead (through
* code 7); skew < 0, the falling bits lead (through code 0). t2 beyond the run's end: one step only.
.param s2={floor(band/4)} s1={floor(band/2)-2*floor(band/4)} s0={band-2*floor(band/2)}
VB2 BAND2 0 PWL(0 {vsup*s2} {t1+skew/2*(2*s2-1)} {vsup*s2} {t1+skew/2*(2*s2-1)+100p} {vsup*(1-s2)}
+ {t2-skew/2*(2*s2-1)} {vsup*(1-s2)} {t2-skew/2*(2*s2-1)+100p} {vsup*s2})
VB1 BAND1 0 PWL(0 {vsup*s1} {t1+skew/2*(2*s1-1)} {vsup*s1} {t1+skew/2*(2*s1-1)+100p} {vsup*(1-s1)}
+ {t2-skew/2*(2*s1-1)} {vsup*(1-s1)} {t2-skew/2*(2*s1-1)+100p} {vsup*s1})
VB0 BAND0 0 PWL(0 {vsup*s0} {t1+skew/2*(2*s0-1)} {vsup*s0} {t1+skew/2*(2*s0-1)+100p} {vsup*(1-s0)}
+ {t2-skew/2*(2*s0-1)} {vsup*(1-s0)} {t2-skew/2*(2*s0-1)+100p} {vsup*s0})
* EN high throughout: the DC point is solved with the VCO on.
VEN EN 0 DC {vsup}
.control
set filetype=binary
save v(tankp) v(tankn) v(band2) v(band1)
* 'up': code 3, to 4 at 50 ns, back to 3 at 300 ns, to 550 ns
alterparam band=3
alterparam t2=300n
alterparam skew=300p
reset
tran 10p 550n 0 10p
write bandstep_up_rf.raw v(tankp) v(tankn) v(band2) v(band1)
destroy all
alterparam skew=-300p
reset
tran 10p 550n 0 10p
write bandstep_up_ff.raw v(tankp) v(tankn) v(band2) v(band1)
destroy all
* 'back': code 4 settled at the DC point, to 3 at 50 ns, to 300 ns
alterparam band=4
alterparam t2=1
alterparam skew=300p
reset
tran 10p 300n 0 10p
write bandstep_back_rf.raw v(tankp) v(tankn) v(band2) v(band1)
destroy all
alterparam skew=-300p
reset
tran 10p 300n 0 10p
write bandstep_back_ff.raw v(tankp) v(tankn) v(band2) v(band1)
.endc
.end
