# Giltune review table

One line for each finding of the design review of the plan (`../shared/design-review.md`, R1 to R14):
the test or run that shows its fix holds, and its latest result. "signoff run" is
`signoff run signoff/giltune.toml` of 2026-12-25 (every bench at every corner, on the schematic: the core
is not yet drawn); "sim BENCH at C" is `signoff sim signoff/giltune.toml BENCH --corner C`. The cases of
the second review (issue 4) are in `docs/review-cases.md`.

| # | fix | shown by | latest result |
|---|---|---|---|
| R1 | inversion-mode varactor: n-well at VDD, source and drain at VTUNE, gate through res_high_po to VBV | band bench's 0.1 V AC sweep of the tank's resonance at codes 0 and 7: binding row tuning_monotonic and a goal holding it at 1; planted fault tests/faults/r1_varactor_well.patch (n-well on VTUNE) must fail that row; varactor bench's `monotonic` | signoff run: tuning_monotonic 1 at all five corners, goal passed, the fault caught; sim varactor: monotonic 1 at all five corners |
| R2 | bank switch nodes at VSS when on, at VMID through >= 50 kOhm when off | bank bench (stretch rows bank_q_on, bank_off_on); gm bench at ss_hot | signoff run: on-state Q at least 46.8 (ss_hot) against 40, off/on at most 0.186 (ss_hot_rclow) against 0.2; gm_margin 2.35 (ss_hot, 30 samples) |
| R3 | resonance from L_eff(f) and capacitance outside the coil; coil fitted over 1.95 to 3.0 GHz with Q >= 11 at 2.0 GHz | coil bench (L_eff at 2.0 and 2.9 GHz, q_2g0); band bench at ff_cold and ss_hot_rclow | sim coil at tt: L_eff 1.974 nH at 2.0 GHz, 2.030 nH at 2.9 GHz, Q 12.04 at 2.0 GHz, SRF 9.02 GHz; signoff run: band_low worst 2.241 GHz (ff_cold) against 2.30 |
| R4 | power and pushing benches feed the VDD pin and the centre tap from one source; IREF and the prescaler on their own | benches/power.spice, benches/pushing.spice (VSUP feeds both; comments in the decks) | signoff run: power 11.70 mW at tt; pushing 31.8 MHz/V at tt |
| R5 | 20 fF a side permanent in the prescaler fixture; 80 fF of route a tank node until the top level is drawn; 100 fF of core wiring until the core is extracted | benches/prescaler.spice, benches/fixture.spice (which also carries 0.3 Ohm a side of trunk resistance, issue 4 case 1) | all loads in place in every circuit bench; the extraction (plan issue 2) is not built yet, so the before/after comparison is not run |
| R6 | (gm - gds)/2 >= 11.5 mS with the tail 10% low, G <= 5.0 mS, bank Q >= 40 | gm bench, 30 fixed-seed samples at ss_hot | signoff run: least ratio 2.35 (ss_hot, sample 26) against 2.0; sim gm at ss_hot, no mismatch: 2.37, loss 5.47 mS (about 0.95 mS of it the trunk resistance), negative conductance 12.94 mS at code 7, VTUNE 1.6 V, 2.00 GHz |
| R7 | tt targets: code 0 top >= 2.82 GHz, code 7 bottom <= 2.12 GHz | band bench at every corner | signoff run, tt: code 0 top 2.896 GHz, code 7 bottom 2.130 GHz (0.5% above the 2.12 target); the rows hold at every corner: band_high worst 2.808 GHz (ss_cold), band_low worst 2.241 GHz (ff_cold) |
| R8 | bias resistors >= 1.5 MOhm with a gate node >= 4 pF; >= 2 pF from the common source to VSS; VBV following VDD by <= 0.1 V/V | ip/varactor.spice (2.0 MOhm, 3.8 to 4.5 pF), ip/pair.spice (2.33 pF); bias bench vbv_dvdd and tail noise; the phase-noise .noise run is the model's (issue 3) | signoff run, bias bench at every corner: vbv_dvdd at most 0.019 V/V; the tail's noise at 1 MHz -143.1 dB/Hz against its DC current at tt, -142.7 at the worst corner (ff_cold); the gate node is 3.80 pF at ss_hot_rclow and 3.93 pF at ff_cold, under the 4 pF budget (docs/design-notes.md); a .noise run of the bias resistors is not built yet (model) |
| R9 | start-up budget restated (<= 110 ns of 150); amplitude restated for the stress budget | startup bench at every corner; peakv | signoff run: startup worst 15.1 ns (ss_hot) |
| R10 | each R-L branch of the coil carries tc1 as a unit, main inductance compensated, shunt loss as series R-C; Q at -40 and 105 C against 12/(1 + 0.003 dT) | coil bench at 27, -40 and 105 C | sim coil at tt: Q 14.98 at -40 C (0.28% from 15.02), 9.70 at 105 C (0.22% from 9.72) |
| R11 | C-V step between VTUNE 0.5 and 1.3 V at every corner, both ends saturated; overlap designed >= 40% at tt; phase noise on a 0.05 V grid | varactor bench step_v and end_slope_pct; band bench tuning curves; model bench (issue 3) | sim varactor (VBV 0.28 V): step at 0.91 V (ss_hot), 1.12 V (ff_cold), 1.17 V (ss_cold); end slopes at most 6.9% of the steepest; overlap and phase noise not built yet (model) |
| R12 | peakv runs codes 0 and 7 at VTUNE 0.2 and 1.6 V and at VTUNE = VDD, at trim 7, and prints the worst device and terminal pair | peakv bench at every corner, VDD 1.98 V (reported row peak_voltage) | signoff run: 1.9802 V (ff_cold), a static ctrl output at VDD; the bank's on switch (2.02 V in the first cut) and the varactor at VTUNE = VDD (2.04 V) are below 1.98 V after three recorded attempts; the row is on the pending list |
| R13 | the 20 uA diode stays connected whatever EN; EN_OFF grounds only TAILG and BUFB | startup bench prints V(IREF) and V(TAILG) at the EN-low point, takes no start-up figure unless V(IREF) is a diode voltage, and the binding row reference_diode (0.3 to 1.3 V) judges it; planted fault tests/faults/r13_reference_switch.patch (a series switch in the reference) must fail that row; bias bench viref_off_v | signoff run: V(IREF) with EN low 0.76 to 0.81 V over the five corners, V(TAILG) below 0.1 mV; the fault caught (IREF parked at 50.2 V) |
| R14 | corners: ss_hot res low cap high; ff_cold res high cap low; the others as before | every row at the five corners | signoff run: every transistor row measured at all five corners (the coil rows at tt, as the limits state) |
