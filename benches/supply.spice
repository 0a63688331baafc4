Giltune supply bench: the supply's fast path into the frequency, df/dVDD from 10 kHz to 10 MHz (review M4)
* Band codes 0 and 4, VTUNE 0.9 V, trim 4, EN high from the DC point, the tank started by the
* fixture's 1 mA, 200 ps ikick at t = 0 (steady within about 5 ns; the bench proves it before each
* figure). VSUP feeds the IP's VDD pin and the coil's centre tap together (R4); IREF, the prescaler and
* the static BAND, TRIM and EN levels keep their own sources, which do not move.
*
* Why a bench of its own. Each varactor gate node (GP, GN) is biased through 2 MOhm and AC-coupled to
* the tank: above its corner (about 13 kHz) it follows its capacitors, not its bias. Those tie it to the
* tank's common mode, which is VDD through the coil's centre tap, and to the varactors' n-well. With the
* well on VDD by its own tap the gates followed VDD by 0.61 to 0.78 (0.71 at tt), and the well moved
* the C-V through the body effect as well, so the frequency moved several times more than two settled
* supplies show (the pushing bench, benches/pushing.spice). Since review M4's fix the well is a net of
* its own, VNW, fed from VDD through the bias block's RC low-pass (4 MOhm into about 27 pF with the
* well's own capacitance: corner 1.2 to 2.4 kHz), so above the corner the well holds still and the gates
* follow VDD by 0.45 (tt) through the coupling MIM alone.
*
* What the bench runs, for each code (runs written as supply_RUN_cCODE.raw):
*   ac_vsup   small-signal AC 1 Hz to 100 MHz from VSUP (DC point, tank not oscillating): the transfer
*             to the slow nodes, the gates (GP, GN), an off bank unit's switch nodes (bit 0's A and
*             B, off at both codes), which sit at VMID through 61 kOhm and the XCT switch, and the
*             well (VNW);
*   ac_vtune  the same from VTUNE to the gates and the well;
*   base      the tank at the nominal VSUP and VTUNE, 0 to 130 ns;
*   vsup      VSUP 20 mV high at the DC point and until t1 = 30 ns, then the nominal VSUP (100 ps
*             edge), 0 to 130 ns;
*   vtune     VTUNE 20 mV high at the DC point and until t1, then 0.9 V, 0 to 60 ns;
*   vnw       the well alone stepped up at t1 by a charge (INW: 0.25 mA for 2 ns, about 19 mV, which
*             the well holds through the run), 0 to 60 ns;
*   noise     .noise at the DC point, 1 and 10 MHz, at the well, each device's part kept.
* (Each transient stops 0.4 ps later than its round figure: see the note before the runs.)
* Each of vsup and vtune differs from base by its DC point until t1: before t1 (window 12 to 29.5 ns)
* the difference is the static figure, two settled points as the pushing bench takes them; after t1 it
* is the static figure less the step response, so the run gives the step response too, and the base
* run removes the drift that all of them share (the slow nodes relaxing from the start-up: 0.5 MHz over
* 300 ns at code 0, a tenth of the step's reading; scratch run at tt, ngspice on signoff's netlist).
* The vnw run equals base until t1; after it the difference is the well's step response.
*
* How df/dVDD is read (benches/supply.py). The frequency is taken as a quasi-static function of node
* voltages: VSUP moves it directly (the pair's and the bank's junctions on the tank, the tail's current:
* nodes that follow VSUP within a few ns) and through three slow nodes, the gates (GP, GN: 2 MOhm on
* about 6 pF, corner about 13 kHz), the bank's off switch nodes (61 kOhm and the XCT switch to VMID,
* which follows the tank through the off units' MIMs: corner 0.24 MHz at code 0, 0.53 MHz at code 4,
* tt; about 0.1 kHz at ss_cold, where XCT hardly conducts) and the well (VNW: a low-pass from VSUP, its
* share of VSUP falling from 1 below its corner to the 4.5 % that the gates' capacitance to it pulls
* it by), each by its sensitivity times its own voltage:
*     df/dVDD(f) = S0 + Sg xg(f) + Sm xm(f) + Sw xw(f)
* - Sg and Sw, the frequency's sensitivities to the gates' and to the well's voltage (each with the
*   other nodes held), from two equations: the VTUNE step's reading less the static tuning gain is
*   Sg dxg + Sw dxw (VTUNE reaches the frequency through the varactors, directly at S/D and through the
*   gates, which follow a VTUNE step by about 0.33 at tt through their capacitance to S/D, and the well,
*   which follows it by about 0.17 through the varactors' p+ junctions and channels); the well's step
*   reads Sg dg + Sw dw + Sm dm (the gates follow the well by about 0.28 through their capacitance to it).
* - S0 and Sm from the supply run, least squares, with Sg and Sw known: the static point (gates near
*   VBV's share, bank nodes near VMID's, the well at 1) and the step's windows (gates at about 0.45, bank
*   nodes falling from about 0.78, the well near 0.05), the nodes' voltages measured in the same windows
*   (period averages against the base run). The fit's rms residual is printed and must stay under 2% of
*   the fast value: it is the part of the step that these three slow nodes do not explain.
* - xg(f), xm(f), xw(f): each node's share of VSUP, from its long-settled share at 1 Hz (the AC run's: in
*   a settled oscillation no DC current flows in the 2 MOhm or the 61 kOhm, and the well's 4 MOhm
*   carries only its leakage, so the means sit at the DC point's levels) to its share in the step's
*   first 20 ns (measured in oscillation), along the AC run's normalised shape. The AC run is taken for
*   the shape (the corner), not the levels: at the DC point the varactors sit at one bias, in
*   oscillation they sweep the C-V, and the shares differ (the gates' share of VSUP: 0.82 at the DC
*   point, 0.78 in oscillation at ss_cold, before the well was filtered).
* Why the step's reading serves from 100 kHz to 10 MHz (the argument of M4): in its window (5 to 100 ns
* after the step) every node that VSUP reaches has either settled within a few ns (the common source,
* TAILG's diode side, PG, VCP: their AC transfers from VSUP are flat over the band) or is one of the
* slow nodes, whose voltages the run measures and whose shape the AC run gives. VBV and VMID move too
* but reach the frequency only through the gates' and bank nodes' resistors, so they are part of the
* slow paths; the tail's current (TAILG, its filter and the reference's RC) is part of S0, and all of the
* IP pin's own path (bias, buffer, ctrl with the tank and n-well held) gave 0.3 and 1.7 MHz/V in a step at
* codes 0 and 4 (scratch run at tt with split supplies, ngspice on signoff's netlist before the bias
* block's TAILG filter), so its shape matters little. Hence S0 is flat over the band, and the rest
* follows the slow nodes' shapes. A 1 us step at code 0, tt (scratch run, ngspice on signoff's netlist,
* with the well on VDD) checked the picture: the gates relax with about 13 us in oscillation (the AC run:
* 12.4 us), and S0 and Sm fitted to the first 100 ns as here gave 218.0 MHz/V at 925 ns against the
* 223.7 read there (-2.5%; with Sg fitted too, -0.8%): the split between the bank nodes and the direct
* part is the least certain, a few MHz/V at tt, which moves the composed figures between about 30 kHz
* and 3 MHz by up to 2 or 3%.
* The static value is printed as two settled DC points read 12 to 29.5 ns after the start, as the
* pushing bench reads them (static), and as the composition's DC limit (static_dc): at 30 ns the slow
* nodes still hold the start-up's offsets (the swing over a nonlinear capacitance moves a node's mean at
* constant charge; the charge relaxes with the node's own time constant), which the settled oscillation
* no longer has.
* The AC tuning gain is read the same way: dfdVTUNE(f) = S0t + Sg xgt(f) + Sw xwt(f), S0t from the static
* point.
* The well's own figures: its DC drop below VDD at the DC point (vnw_drop: its leakage through 4 MOhm
* as the kit models it; the n-well's junction to the substrate is not in the extraction: about 0.36 nA
* more at 105 C, 1.2 mV, by the kit's ps2nw diode on the two wells' 6500 um2), its noise at 1 MHz and
* the filter resistor's part of it (vnw_noise, vnw_noise_rnw), and that part's phase noise at 1 MHz
* through the well's fast sensitivity sw_fast (the well's step: the frequency per volt of the well with
* the gates following it), pn_vnw.
*
* Figures (`signoff sim signoff/giltune.toml supply --corner C`, each corner; |df/dVDD| in MHz/V at
* 10 kHz, 100 kHz, 1 MHz, 10 MHz; the step's fast value; static as the pushing bench reads it):
*   code 0  tt 75.8 125.3 134.9 135.9, fast 135.8, static 50.5;  ss_hot 75.7 128.2 142.3 144.0;
*           ss_hot_rclow 58.8 102.0 116.2 117.8;  ss_cold 51.0 75.0 75.5 75.9;  ff_cold 36.9 60.4 66.8
*           67.5
*   code 4  tt 48.1 78.9 82.0 82.8, fast 82.6, static 29.5 (the pushing row: 29.6);  ss_hot 44.3 73.0
*           77.6 78.5;  ss_hot_rclow 37.7 63.7 68.4 69.3;  ss_cold 34.8 56.4 56.9 57.1;  ff_cold 29.2
*           46.7 47.3 47.4
* Before review M4's fix (the well on VDD), at 1 MHz: code 0 235.7 (tt), 236.5 (ss_hot), 202.2
* (ss_hot_rclow), 144.9 (ss_cold), 128.3 (ff_cold); code 4 146.2, 132.8, 123.6, 105.4, 91.4: the fix
* takes 40 to 48% off at every corner and code. The gates' corner: 12.6 to 13.7 kHz; the well's: 1.17
* (ff_cold) to 2.38 kHz (ss_hot_rclow; the bypass pfet's off-state conductance beside the 4 MOhm at
* 105 C). The tuning gain above the gates' corner is 0.59 to 0.81 of the static one (tt: 199 against
* 286 MHz/V at code 0, 129 against 186 at code 4; with the well on VDD 217 and 140: a VTUNE step now
* moves the well too, against the gates' part). The well: DC drop 0.27 mV (tt), 3.96 mV (ss_hot,
* ss_hot_rclow), 0.25 (ss_cold), 0.39 (ff_cold); the filter resistor's noise at 1 MHz 0.32 to
* 0.46 nV/rtHz, -150 dBc/Hz at 1 MHz at code 0 at worst (ss_hot: -149.8; tt -151.0).
*
* Steps of 20 mV: the gates move about 9 mV (VSUP) or 7 mV (VTUNE), small against the C-V's width;
* the review's step was 20 mV too. Time step 8 ps, a 44th to a 52nd of a period (2.8 to 2.4 GHz),
* as the pushing bench. Cost (step counts): per code 130 + 130 + 60 + 60 = 380 ns of transient, 760 ns
* a corner, four AC sweeps of 81 points and two noise points: 3.1 to 5.1 minutes a corner (signoff sim,
* wall time on a shared machine: ss_hot 188 s, ss_hot_rclow 213 s, tt 224 s, ss_cold 248 s, ff_cold
* 305 s).
.param band=0 trim=4 vtune=0.9 en0=1 ten=1 vkick=0 ikick=1m vsup={vdd}
.include fixture.spice
* The well's charge step (run vnw): a current into the IP's VNW net (the flattened name of the net
* between the bias block and the core), zero in every other run. 0.25 mA for 2 ns puts 0.5 pC on the
* well's 20 to 30 pF: a step of about 20 mV, like the other runs' steps; the script measures it.
INW 0 xdut.vnw DC 0 PWL(0 0 1 0)
.control
set num_threads=1
set filetype=binary
* Saved: the tank, the sources, and the slow nodes of the extracted core that benches/supply.py reads (the
* varactors' gates, bank unit XU0's switch nodes: bit 0, off at codes 0 and 4) and the bias block's
* VBV, VMID and TAILG. `reset` empties the save list, so every analysis below saves them again (without
* it each transient wrote every node: 178 MB a run, first version of this deck, tt).
set nodes = ( v(tankp) v(tankn) v(vdd) v(vtune) v(xdut.xcore.xvar_gp) v(xdut.xcore.xvar_gn) v(xdut.xcore.xbank_xu0_a) v(xdut.xcore.xbank_xu0_b) v(xdut.vnw) v(xdut.vbv) v(xdut.vmid) v(xdut.tailg) )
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
* vnw: the well alone stepped up at 30 ns by a charge (INW, 0.25 mA from 30.1 to 32 ns); VSUP and VTUNE
* stay nominal. The well holds the step (its RC is about 0.1 ms) through the run.
  reset
  save $nodes
  alter @inw[pwl] = [ 0 0 30n 0 30.1n 0.25m 32n 0.25m 32.1n 0 ]
  tran 8p 60.0004n 0 8p
  write supply_vnw_c{$code}.raw
  destroy all
* noise: the well's voltage noise at 1 MHz at the DC point (the filter's resistor XRNW and the rest),
* each device's part kept (the last argument); its share of the phase noise is benches/supply.py's.
  reset
  noise v(xdut.vnw) ikick dec 1 1meg 10meg 1
  setplot noise1
  write supply_noise_c{$code}.raw all
  destroy all
end
.endc
.end
