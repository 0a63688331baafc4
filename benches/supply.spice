Giltune supply bench: the supply's fast path into the frequency, df/dVDD from 10 kHz to 10 MHz (review M4)
* Band codes 0 and 4, VTUNE 0.9 V, trim 4, EN high from the DC point, the tank started by the
* fixture's 1 mA, 200 ps ikick at t = 0 (steady within about 5 ns; the bench proves it before each
* figure). VSUP feeds the IP's VDD pin and the coil's centre tap together (R4); IREF, the prescaler and
* the static BAND, TRIM and EN levels keep their own sources, which do not move.
*
* Why a bench of its own. Each varactor gate node (GP, GN) is biased through 2 MOhm and AC-coupled to
* the tank: above its corner (about 13 kHz) it follows its capacitors, not its bias. Those tie it to the
* tank's common mode, which is VDD through the coil's centre tap, and to the varactors' n-well, which is
* VDD too, so the gate follows VDD by 0.61 to 0.78 (0.71 at tt) and the frequency moves several times
* more than two settled supplies show (the pushing bench, benches/pushing.spice).
*
* What the bench runs, for each code (runs written as supply_RUN_cCODE.raw):
*   ac_vsup   small-signal AC 1 Hz to 100 MHz from VSUP (DC point, tank not oscillating): the transfer
*             to the slow nodes, the gates (GP, GN) and an off bank unit's switch nodes (bit 0's A and
*             B, off at both codes), which sit at VMID through 61 kOhm and the XCT switch;
*   ac_vtune  the same from VTUNE to the gates;
*   base      the tank at the nominal VSUP and VTUNE, 0 to 130 ns;
*   vsup      VSUP 20 mV high at the DC point and until t1 = 30 ns, then the nominal VSUP (100 ps
*             edge), 0 to 130 ns;
*   vtune     VTUNE 20 mV high at the DC point and until t1, then 0.9 V, 0 to 60 ns.
* (Each run stops 0.4 ps later than its round figure: see the note before the runs.)
* Each of vsup and vtune differs from base by its DC point until t1: before t1 (window 12 to 29.5 ns)
* the difference is the static figure, two settled points as the pushing bench takes them; after t1 it
* is the static figure less the step response, so the run gives the step response too, and the base
* run removes the drift that all three share (the slow nodes relaxing from the start-up: 0.5 MHz over
* 300 ns at code 0, a tenth of the step's reading; scratch run at tt, ngspice on signoff's netlist).
*
* How df/dVDD is read (benches/supply.py). The frequency is taken as a quasi-static function of node
* voltages: VSUP moves it directly (the n-well under the varactors, the pair's and the bank's junctions
* on the tank, the tail's current: nodes that follow VSUP within a few ns) and through two slow nodes,
* the gates (GP, GN: 2 MOhm on about 6 pF, corner about 13 kHz) and the bank's off switch nodes (61 kOhm
* and the XCT switch to VMID, which follows the tank through the off units' MIMs: corner 0.24 MHz at
* code 0, 0.53 MHz at code 4, tt; about 0.1 kHz at ss_cold, where XCT hardly conducts), each by its
* sensitivity times its own voltage:
*     df/dVDD(f) = S0 + Sg xg(f) + Sm xm(f)
* - Sg, the frequency's sensitivity to the gates' voltage, from the VTUNE run: VTUNE reaches the
*   frequency only through the varactors, directly (S/D) and through the gates, which follow a VTUNE step
*   by about 0.29 (tt) through their capacitance to S/D; the step's reading less the static tuning gain,
*   over the gates' change, is Sg.
* - S0 and Sm from the supply run, least squares: the static point (gates near VBV's share, bank nodes
*   near VMID's) and the step's windows (gates at about 0.71, bank nodes falling from about 0.78), the
*   nodes' voltages measured in the same windows (period averages against the base run). The fit's rms
*   residual is printed and must stay under 2% of the fast value: it is the part of the step that these
*   two slow nodes do not explain.
* - xg(f), xm(f): each node's share of VSUP, from its long-settled share at 1 Hz (the AC run's: in a
*   settled oscillation no DC current flows in the 2 MOhm or the 61 kOhm, so the means sit at the DC
*   point's levels) up to its share in the step's first 20 ns (measured in oscillation), along the AC
*   run's normalised rise. The AC run is taken for the shape (the corner), not the levels: at the DC
*   point the varactors sit at one bias, in oscillation they sweep the C-V, and the shares differ (the
*   gates' share of VSUP: 0.82 at the DC point, 0.78 in oscillation at ss_cold).
* Why the step's reading serves from 100 kHz to 10 MHz (the argument of M4): in its window (5 to 100 ns
* after the step) every node that VSUP reaches has either settled within a few ns (the common source,
* TAILG's diode side, PG, VCP: their AC transfers from VSUP are flat over the band) or is one of the two
* slow nodes, whose voltages the run measures and whose shape the AC run gives. VBV and VMID move too
* but reach the frequency only through those two nodes' resistors, so they are part of the slow paths;
* the tail's current (TAILG, its filter and the reference's RC) is part of S0, and all of the IP pin's
* own path (bias, buffer, ctrl with the tank and n-well held) gave 0.3 and 1.7 MHz/V in a step at codes
* 0 and 4 (scratch run at tt with split supplies, ngspice on signoff's netlist before the bias block's
* TAILG filter), so its shape matters
* little. Hence S0 is flat over the band, and the rest follows the two nodes' shapes. A 1 us step at
* code 0, tt (scratch run, ngspice on signoff's netlist) checks the picture: the gates relax with about
* 13 us in oscillation (the AC run: 12.4 us), and S0 and Sm fitted to the first 100 ns as here give
* 218.0 MHz/V at 925 ns against the 223.7 read there (-2.5%; with Sg fitted too, -0.8%): the split
* between the bank nodes and the direct part is the least certain, a few MHz/V at tt, which moves the
* composed figures between about 30 kHz and 3 MHz by up to 2 or 3%.
* The static value is printed as two settled DC points read 12 to 29.5 ns after the start, as the
* pushing bench reads them (static), and as the composition's DC limit (static_dc): at 30 ns the slow
* nodes still hold the start-up's offsets (the swing over a nonlinear capacitance moves a node's mean at
* constant charge; the charge relaxes with the node's own time constant), which the settled oscillation
* no longer has.
* The AC tuning gain is read the same way: dfdVTUNE(f) = S0t + Sg xgt(f), S0t from the static point.
*
* Figures (`signoff sim signoff/giltune.toml supply --corner C`, each corner; |df/dVDD| in MHz/V at
* 10 kHz, 100 kHz, 1 MHz, 10 MHz; the step's fast value; static as the pushing bench reads it):
*   code 0  tt 142.7 223.8 235.7 237.0, fast 236.8, static 50.0;  ss_hot 142.5 223.0 236.5 238.0;
*           ss_hot_rclow 117.1 188.7 202.2 203.6;  ss_cold 103.8 143.9 144.9 145.4;  ff_cold 75.5 117.7
*           128.3 129.4
*   code 4  tt 90.8 142.1 146.2 147.2, fast 147.1, static 29.4 (the pushing row: 29.5);  ss_hot 83.7
*           129.1 132.8 133.5;  ss_hot_rclow 75.1 119.7 123.6 124.3;  ss_cold 70.5 104.7 105.4 105.8;
*           ff_cold 56.8 88.2 91.4 92.2
* The gates' corner: 12.7 to 14.3 kHz. The tuning gain above it is 0.66 to 0.88 of the static one
* (tt: 217 against 287 MHz/V at code 0, 140 against 186 at code 4).
*
* Steps of 20 mV: the gates move about 14 mV (VSUP) or 6 mV (VTUNE), small against the C-V's width;
* the review's step was 20 mV too. Time step 8 ps, a 44th to a 52nd of a period (2.8 to 2.4 GHz),
* as the pushing bench. Cost (step counts): per code 130 + 130 + 60 = 320 ns of transient, 640 ns a
* corner, and four AC sweeps of 81 points: 2.5 to 4.4 CPU-minutes a corner (signoff sim, user time:
* ss_hot 152 s, ss_hot_rclow 178 s, tt 192 s, ss_cold 212 s, ff_cold 262 s).
.param band=0 trim=4 vtune=0.9 en0=1 ten=1 vkick=0 ikick=1m vsup={vdd}
.include fixture.spice
.control
set num_threads=1
set filetype=binary
* Saved: the tank, the sources, and the slow nodes of the extracted core that benches/supply.py reads (the
* varactors' gates, bank unit XU0's switch nodes: bit 0, off at codes 0 and 4) and the bias block's
* VBV, VMID and TAILG. `reset` empties the save list, so every analysis below saves them again (without
* it each transient wrote every node: 178 MB a run, first version of this deck, tt).
set nodes = ( v(tankp) v(tankn) v(vdd) v(vtune) v(xdut.xcore.xvar_gp) v(xdut.xcore.xvar_gn) v(xdut.xcore.xbank_xu0_a) v(xdut.xcore.xbank_xu0_b) v(xdut.vbv) v(xdut.vmid) v(xdut.tailg) )
let vs0 = @vsup[dc]
let vs1 = vs0 + 0.02
let vt0 = @vtune[dc]
let vt1 = vt0 + 0.02
* The runs end 0.4 ps past 130 and 60 ns. A stop at 130 ns voided the vsup run at code 4 at ss_hot and
* ss_hot_rclow ("Timestep too small" at the last point, time step 1e-23 s); a breakpoint at 129 ns failed
* the same way, 130.5 and 130.0004 ns did not (scratch runs at ss_hot_rclow). That fits ngspice
* restarting after the step's breakpoint at 30.1 ns with a tenth of the 8 ps step and doubling it: its
* points then fall at 30.112 ns plus whole 8 ps steps, and 130 ns lies on that grid but for a rounding
* residue. 0.4 ps is a twentieth of a step off any such grid.
* Every analysis starts from `reset`, which also undoes the alters, and sets its sources again. Without
* it an operating point starts from the last transient's final state and can converge to a false one
* (the first version of this deck: the gates at 1.8 V and the switch nodes at 3.6 V, at tt). Each
* source's DC value is set to its waveform's value at t = 0, so that the operating point is that of the
* waveform's start (ngspice otherwise takes the DC value and notes it).
foreach code 0 4
  alterparam band=$code
* AC from VSUP, then from VTUNE, at the nominal levels; the fixture's ikick carries AC 1 for the
* impedance benches: off here.
  reset
  save $nodes
  alter @ikick[acmag]=0
  alter @vsup[acmag]=1
  ac dec 10 1 100meg
  write supply_ac_vsup_c{$code}.raw
  destroy all
  reset
  save $nodes
  alter @ikick[acmag]=0
  alter @vtune[acmag]=1
  ac dec 10 1 100meg
  write supply_ac_vtune_c{$code}.raw
  destroy all
* base: nominal VSUP and VTUNE
  reset
  save $nodes
  tran 8p 130.0004n 0 8p
  write supply_base_c{$code}.raw
  destroy all
* vsup: 20 mV high at the DC point and until 30 ns, then nominal
  reset
  save $nodes
  alter @vsup[dc] = $&vs1
  alter @vsup[pwl] = [ 0 $&vs1 30n $&vs1 30.1n $&vs0 ]
  tran 8p 130.0004n 0 8p
  write supply_vsup_c{$code}.raw
  destroy all
* vtune: 20 mV high at the DC point and until 30 ns, then 0.9 V
  reset
  save $nodes
  alter @vtune[dc] = $&vt1
  alter @vtune[pwl] = [ 0 $&vt1 30n $&vt1 30.1n $&vt0 ]
  tran 8p 60.0004n 0 8p
  write supply_vtune_c{$code}.raw
  destroy all
end
.endc
.end
