# Giltune review table

One line for each finding of the design review of the plan (`../shared/design-review.md`, R1 to R14):
the test or run that shows its fix holds, and its latest result. "signoff run" is
`signoff run signoff/giltune.toml` of 2026-12-25, 11:32 to 11:49 UTC, on the drawn core's extraction
(every bench at every corner with the model, 30 mismatch samples at ss_hot, three planted faults); "sim BENCH at C" is `signoff sim signoff/giltune.toml BENCH --corner C`. The cases of
the second review (issue 4) are in `docs/review-cases.md`.

| # | fix | shown by | latest result |
|---|---|---|---|
| R1 | inversion-mode varactor: n-well at VDD, source and drain at VTUNE, gate through res_high_po to VBV | band bench's 0.1 V AC sweep of the tank's resonance at codes 0 and 7: binding row tuning_monotonic and a goal holding it at 1; planted fault tests/faults/r1_varactor_well.patch (n-well on VTUNE) must fail that row; varactor bench's `monotonic` | signoff run: tuning_monotonic 1 at all five corners, goal passed, the fault (now in the schematic and the layout script) caught |
| R2 | bank switch nodes at VSS when on, at VMID through >= 50 kOhm when off | bank bench (stretch rows bank_q_on, bank_off_on); gm bench at ss_hot | signoff run, bank bench (the schematic bank alone): on-state Q at least 43.5 (ss_hot) against 40, off/on at most 0.184 (ss_hot_rclow) against 0.2; on the drawn unit, by arithmetic, about 36 and 0.25 (the switch's diffusion contacts and its A-B wiring: pending row plan_budgets); the off-state bias resistors are now 61 kOhm (>= 50; L7); gm_margin 2.436 (ss_hot, 30 samples, extracted core) |
| R3 | resonance from L_eff(f) and capacitance outside the coil; coil fitted over 1.95 to 3.0 GHz with Q >= 11 at 2.0 GHz | coil bench (L_eff at 2.0 and 2.9 GHz, q_2g0); band bench at ff_cold and ss_hot_rclow | sim coil at tt: L_eff 1.974 nH at 2.0 GHz, 2.030 nH at 2.9 GHz, Q 12.04 at 2.0 GHz, SRF 9.02 GHz; signoff run on the extracted core: band_low worst 2.230 GHz (ff_cold) against 2.30 |
| R4 | power and pushing benches feed the VDD pin and the centre tap from one source; IREF and the prescaler on their own | benches/power.spice, benches/pushing.spice (VSUP feeds both; comments in the decks) | signoff run: power 11.69 mW at tt; pushing 28.7 MHz/V at tt |
| R5 | 20 fF a side permanent in the prescaler fixture; 80 fF of route a tank node until the top level is drawn; 100 fF of core wiring until the core is extracted | benches/prescaler.spice, benches/fixture.spice (which also carries 0.3 Ohm a side of trunk resistance, issue 4 case 1) | the 100 fF of core wiring went with the extraction, which puts about 0.9 pF on each tank node (docs/design-notes.md, layout note 2 and the schematic-against-extracted table); 20 fF and 80 fF stay in every circuit bench |
| R6 | (gm - gds)/2 >= 11.5 mS with the tail 10% low, G <= 5.0 mS, bank Q >= 40 | gm bench, 30 fixed-seed samples at ss_hot | signoff run on the extracted core: least ratio 2.436 (ss_hot, sample 29 of 30; 2.436, sample 30, in the CI run of commit 3bae117 (2026-12-25, 17:59 to 18:19 UTC)) against 2.0, at code 7, VTUNE 1.6 V, 2.034 GHz: loss 5.27 mS, negative conductance 12.84 mS |
| R7 | tt targets: code 0 top >= 2.82 GHz, code 7 bottom <= 2.12 GHz | band bench at every corner | signoff run on the extracted core, tt: code 0 top 2.894 GHz, code 7 bottom 2.141 GHz in oscillation (2.110 GHz small-signal; 1.0% above the 2.12 GHz target: pending row plan_budgets); the rows hold at every corner: band_high worst 2.847 GHz (ss_cold), band_low worst 2.228 GHz (ff_cold) |
| R8 | bias resistors >= 1.5 MOhm with a gate node >= 4 pF; >= 2 pF from the common source to VSS; VBV following VDD by <= 0.1 V/V | ip/varactor.spice (2.0 MOhm, 3.8 to 4.5 pF), ip/pair.spice (2.33 pF); bias bench vbv_dvdd and tail noise; the model bench's .noise runs (gates, common source, tank port) | bias bench at every corner: vbv_dvdd at most 0.019 V/V; the varactor gate node 5.2 pF a side at tt on the extracted core; the CS MIM 2.33 pF; model bench (signoff run): every poly resistor kind of the netlist makes 4kT Re(Z) in .noise (ratio 1.00); the gates' noise through the tuning gain -125.4 to -127.9 dBc/Hz at the worst points, the tail's AM-PM -114.4 to -121.4 (the largest part); phase noise -113.7 dBc/Hz worst (ss_cold), -114.0 at tt, against -108 and the -114 stretch; CI run of commit 3bae117 (2026-12-25, 17:59 to 18:19 UTC), with the AM-PM sensitivity over the whole grid (M1) and the TAILG filter (M3): -117.9 worst (ss_hot_rclow), -119.6 at tt, the gates' part -142.9 to -145.8 and the tail's AM-PM -124.7 to -129.9 at the worst points |
| R9 | start-up budget restated (<= 110 ns of 150); amplitude restated for the stress budget | startup bench at every corner; peakv | signoff run on the extracted core: startup worst 15.2 ns (ss_hot); CI run of commit 3bae117 (2026-12-25, 17:59 to 18:19 UTC), with the TAILG filter (M3): 29.7 ns (ss_hot) |
| R10 | each R-L branch of the coil carries tc1 as a unit, main inductance compensated, shunt loss as series R-C; Q at -40 and 105 C against 12/(1 + 0.003 dT) | coil bench at 27, -40 and 105 C | sim coil at tt: Q 14.98 at -40 C (0.28% from 15.02), 9.70 at 105 C (0.22% from 9.72) |
| R11 | C-V step between VTUNE 0.5 and 1.3 V at every corner, both ends saturated; overlap designed >= 40% at tt; phase noise on a 0.05 V grid | varactor bench step_v and end_slope_pct; band bench tuning curves; model bench (overlap row, phase noise on the 0.05 V grid) | model bench (signoff run, 0.05 V grid): overlap 23.1% (ff_cold) to 34.1% (ss_hot_rclow), 25.3% at tt (CI run of commit 3bae117 (2026-12-25, 17:59 to 18:19 UTC), with the n-well on VNW, M4: 22.8% (ss_cold) to 33.0% (ss_hot_rclow), 24.5% at tt), against 20% (the plan's 40% at tt is not reached: pending row plan_budgets); at VBV 0.28 V it was 19.4% (ff_cold) and 19.5% (ss_cold), so VBV went to 0.18 V (docs/design-notes.md, model item 4); varactor bench at VBV 0.18 V: step at 0.82 V (ss_hot), 0.93 V (tt), 1.09 V (ss_cold); the phase noise is taken on the 0.05 V grid, worst at the C-V step (code 0, 0.75 to 1.10 V) |
| R12 | peakv runs codes 0 and 7 at VTUNE 0.2 and 1.6 V and at VTUNE = VDD, at trim 7, and prints the worst device and terminal pair | peakv bench at every corner, VDD 1.98 V (reported row peak_voltage) | signoff run on the extracted core: 2.036 V (ss_cold), a varactor row's \|Vgs\| with VTUNE at VDD (out of lock; it rose with VBV 0.28 -> 0.18 V); within the tuning range 2.010 V, a static ctrl output (XPB2) with the ripple that the drawn bank couples back (1.9802 V on the schematic after three recorded attempts); the peakv bench now prints each device class's worst (datasheet); on the pending list |
| R13 | the 20 uA diode stays connected whatever EN; EN_OFF grounds only TAILG and BUFB | bias bench viref_off_v at the EN-low DC point, judged by the binding row reference_diode (0.3 to 1.3 V); the startup bench prints V(IREF) and V(TAILG) there too and takes no start-up figure unless V(IREF) is a diode voltage; planted fault tests/faults/r13_reference_switch.patch (a series switch in the reference) must fail that row | signoff run: V(IREF) with EN low 0.76 to 0.81 V over the five corners (bias bench; the startup bench prints it too), V(TAILG) below 0.1 mV; the fault caught (IREF parked at 50.2 V) |
| R14 | corners: ss_hot res low cap high; ff_cold res high cap low; the others as before | every row at the five corners | signoff run: every transistor row measured at all five corners on the extracted core (the coil rows at tt, as the limits state) |

The review of the first landing (`../shared/design-review.md`, L1 to L9): "signoff run" here is the
same `signoff run signoff/giltune.toml` on the extracted core, "core run" is
`signoff run signoff/core.toml`.

| # | fix | shown by | latest result |
|---|---|---|---|
| L1 | the startup measurement proves steady oscillation (zero crossings through the last 20 ns and a 0.2 V peak) before it takes a final amplitude, and takes t90 after the last time the envelope was below 10% of its final value | planted fault tests/faults/l1_weak_tail.patch (the tail at about 0.22 mA: the pair cannot start) must fail spec:startup | sim startup at tt on a patched copy: t90 224.95 ns (no oscillation, peak 1.0 mV) against 12.28 ns clean; signoff run: the fault caught, startup 224.95 ns at all five corners |
| L2 | the pair's gates contacted at both ends; each RF gate's poly resistance computed from the drawn fingers; the benches carry the pair's as a shunt loss | layout/pair.py and layout/varactor.py resistances(); benches/core_wires.spice (RGP, RGN) in every circuit bench | pair gates 12.4 Ohm a device (poly 9.4, contacts 2.1, metal 0.8): a 1.99 kOhm shunt a tank node; the varactor's gate poly 0.075 Ohm a side (carried in the lead, item L3); signoff run: gm_margin 2.437 (ss_hot, 30 samples) with the shunt in |
| L3 | every tank path's series resistance computed from the drawn metal with its temperature coefficient, in place of the 0.3 Ohm placeholders | layout/core.py writes build/gds/core_wires.spice; signoff's [[rebuilt]] compares the committed benches/core_wires.spice with it; gm, startup and swing benches on the extracted core | 0.118 Ohm a coil lead at 27 C (tc1 2.1e-3 /C), loss-equivalent, with the bank switch's 1.0 Ohm diffusion contacts in it; signoff run: rebuilt passed; gm, startup and swing met at every corner (README) |
| L4 | a table of the tank's capacitance and loss at codes 0 and 7, both tuning ends, tt: schematic against extracted, any fall of loss explained | docs/design-notes.md, layout section; layout/regroup.py joins each drawn row's fingers into the schematic's instance | loss rises on extraction (code 7, 1.6 V: 3.98 to 4.33 mS at the same placeholders); Magic's finger-by-finger netlist shows 3.6% less loss at code 0, 0.2 V (2.760 against 2.863 mS: 1500 body networks a side in parallel), which the regrouped netlist does not take |
| L5 | the model takes the pair's and varactors' capacitance at the simulated amplitude | model bench: the tank driven by a floating source at the amplitude from the oscillator transients at the tuning ends, the coil in place (its Z subtracted); model_freq against a separate transient at code 4, VTUNE 0.9 V, and the project's stretch row model_freq_ends at both ends of codes 0 and 7 | signoff run: model_freq 0.012 to 0.117% over the five corners (ff_cold worst), model_freq_ends at most 0.216%; the large-signal correction -38 fF at code 4, 0.9 V, tt (an ideal two-source drive with the common mode held gave -80 fF and 1.03%: docs/design-notes.md, model item 1) |
| L6 | the phase-noise model takes the tail's 2f0 noise through the simulated common-mode impedance, and the varactor's channel loss | model bench: .noise at the common source, the share into the pair from an AC run through a 0 V probe between the pair's sources and the common source, the common-mode impedance 3 to 7 GHz (zcm_peak_ghz, zcm_peak_ohm); acnqsmod = 1 on every varactor row at each code's mid-step, added as 4kT G | signoff run: the tail's share into the pair at 2 f0 0.42 to 0.68 (1.00 at 1 MHz); the common-mode impedance peaks at 5.1 to 5.3 GHz, 12.5 to 15.3 Ohm; the tail's 2 f0 part of the phase noise -138.8 to -143.1 dBc/Hz at the worst points; the varactor's channel loss at mid-step adds 0.30 to 0.43 mS (model estimate) |
| L7 | a bench steps BAND while oscillating | band-step bench at ss_hot (benches/bandstep.spice): 3 -> 4 -> 3 and a settled 4 -> 3, both bit orders; binding project row bandstep_alive (least peak >= 0.2 V), stretch row bandstep_settle (<= 150 ns) | signoff run at ss_hot: least peak 0.232 V (settled 4 -> 3), 0.287 and 0.290 V for 3 -> 4 -> 3, resettling within 108 ns; the oscillation never stopped. First 0.190 V: three attempts on VMID, then the bank's bias resistors 100 -> 60 um (docs/design-notes.md, mode changes item 1) |
| L8 | supply current with EN low reported | EN-cycling bench (benches/encycle.spice) at tt and ss_cold: EN low, on, off, on; binding project row encycle_restart (<= 150 ns), stretch row encycle_en_low_current against 0.5 mA | signoff run: EN-low current 0.492 mA (tt), 0.485 mA (ss_cold) (stretch, shown against 0.5 mA); restarts 12.3 and 12.6 ns (tt), 11.8 and 11.8 ns (ss_cold); a power-down of the reference, VMID and VBV is not built (L8: the next design step); CI run of commit 3bae117 (2026-12-25, 17:59 to 18:19 UTC): encycle_restart at every corner, 17.3 (ff_cold) to 32.3 ns (ss_hot) with the TAILG filter, EN-low current 0.492 mA (tt) |
| L9 | one documentation folder | the tree | docs/ only: the second review's cases moved to docs/review-cases.md |

The review of the drawn core, the model, the logic and the datasheet (`../shared/design-review.md`, M1 to
M7): "signoff run" here is `signoff run signoff/giltune.toml` of the CI run of commit 3bae117 (2026-12-25, 17:59 to 18:19 UTC, from a clean clone) on the extracted core (SIGNOFF
PASS); "sim BENCH at C" is `signoff sim signoff/giltune.toml BENCH --corner C`. M5 to M7 belong to the
next issue (modes and integration) and are open.

| # | fix | shown by | latest result |
|---|---|---|---|
| M1 | the tail's AM-PM sensitivity at every point of the 0.05 V grid at every code (the varactor branch's charge-conserving describing function on the gate's own C-V, plus a rest fitted at both tuning ends and the tuning-gain peak of each code), checked against direct +-10% tail transients at points not fitted; the trim table on the same model; the pair's gate resistance in series with each pair gate in the noise runs (the circuit benches' shunt left out there) | model bench at every corner (model.json's `ampm` holds the grid, the fits and the checks); datasheet section 4 | signoff run: the largest \|df/dI\| over the grid 10.2 MHz/mA at tt (code 0, 1.6 V), 9.9 at ss_cold; at the review's points (code 0, 0.45 and 0.65 V, tt) the model reads 8.65 and 8.17 against the direct 7.94 and 7.17 MHz/mA (high, so conservative, at code 0 at every corner); the gate resistance makes 17 to 28% of the white noise; with the tail's noise as it was the corrected estimate was -112.1 dBc/Hz at tt against -114.0 (sim model at tt, before the TAILG filter), now -119.6 at tt and -117.9 worst (ss_hot_rclow) with the TAILG filter (M3) |
| M2 | the injection check of the two conversions at tt at the estimate's worst point: a 5%-of-tail current at the common source at 20 and 40 MHz (AM-PM), and a tone across the tank at nominal offsets of 20 and 40 MHz (white, the quadrature half's phase modulation I / (B' A dw)), read from the transients' zero crossings | model bench at tt (model/inject.py); project stretch rows inject_ampm and inject_white (within 2 dB) | signoff run (tt, code 0, VTUNE 0.55 V): AM-PM 7.54 MHz/mA at 20 MHz and 7.44 at 40 MHz against the model's 8.69 (-1.2 and -1.4 dB: the model is conservative there); white +0.51 dB at 30.5 MHz and +0.42 dB at 50.5 MHz off the carrier; both rows met; equal readings at both offsets show the flat part the 1 MHz estimate uses |
| M3 | the TAILG filter: 4 MOhm of res_high_po into 4.8 pF (40 to 43 dB at 1 MHz), a bypass on while EN is low and for a self-timed 103 to 148 ns after EN rises; goal rows for the phase noise and FoM | bias bench (tailg_filter_db, tail_noise_na and its split, the bypass's step), startup and encycle benches at every corner; model bench; project stretch rows pn_goal, pn_goal_typ, fom_goal | signoff run: the tail's noise at 1 MHz 0.082 to 0.097 nA/rtHz (0.089 at tt, 0.32 before), 79% of it the tail's own; startup 17.2 to 29.7 ns, EN-cycling restart 17.3 to 32.3 ns at the five corners (150 ns); phase noise -117.9 dBc/Hz worst (ss_hot_rclow), -119.6 at tt, FoM -178.1 at tt: the goal rows (-120, -122, -180) missed after three attempts (pn_goal met at ss_cold and ff_cold), on signoff/pending (docs/design-notes.md, model item 10) |
| M4 | a supply bench (df/dVDD and the tuning gain at 10 kHz to 10 MHz from 20 mV steps in oscillation, static points and AC runs to the slow nodes); the varactors' n-well on its own net VNW, VDD through 4 MOhm into 20 pF (bypassed while EN is low); the model's supply term (a bound: the static shift plus the tuning gain times the gates' share of VDD above their corner) and the supply noise density that keeps it 6 dB under the rest; the AC tuning gain in the datasheet | sim supply at every corner (in the signoff run); model bench; stretch rows supply_pushing_1m_c0 and _c4 against 60 MHz/V | signoff run: \|df/dVDD\| at 1 MHz 66.8 to 142.3 MHz/V at code 0 and 47.3 to 82.0 at code 4 over the corners (tt 134.9 and 82.0; 235.7 and 146.2 with the well on VDD), static 29.6 at code 4; the supply noise the IP needs 3.46 nV/rtHz at 1 MHz at tt, 2.17 at ss_cold; the rows missed but code 4 at ss_cold and ff_cold, on signoff/pending; what would lower it further is in docs/design-notes.md, supply bench item 8 |
| M5 | (next issue) band steps between the end codes and the frequency's recovery | band-step bench | open: the bench runs 3 -> 4 -> 3 at ss_hot only (L7 above) |
| M6 | (next issue) a power-down under 5 uA | encycle bench | open: with EN low the IP draws 0.49 mA at tt (signoff run, encycle_en_low_current) |
| M7 | (next issue) the coil lead's resistance carried and its limit stated | gm bench with a lead sweep | open: the benches carry the 80 fF of route without resistance |
| Issue 22 | EN waits 100 us after VDD and IREF (pin table) while the reference's filter, VBV and VMID settle | startup bench's power-up case, every corner, binding row startup_powerup | CI run of commit dba3d99: 17.2 to 29.7 ns against 150 |
| Issue 25 | each res_high_po head's licon 0.08 inside the poly's end and 0.175 inside npc (layout/draw.py res_hpo; the top head mirrors the bottom) | tests/test_layout.py (licon.8, licon.15 on the segment alone); `signoff run signoff/core.toml` (Magic, sky130A_mr.drc, netgen) | the kit's sky130A.lydrc (FEOL rules on, top cell core) on build/gds/core.gds of commit 749f879: no licon.15 or licon.8 item; CI run of commit 749f879: both sign-off runs SIGNOFF PASS |
