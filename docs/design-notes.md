# Giltune design notes

Each design failure met while building Giltune: what failed, its cause and its fix. A figure names the
run that made it. Newest at the end of each block's list.

## Coil model (coil/fit.py, ip/coil.spice)

1. **DC resistance left free by the fit.** The first fit drove the DC resistance to its lower bound:
   a flat Q target over 1.95 to 3.0 GHz does not decide it (0.2 to 0.6 Ohm differential all fitted).
   Fix: Rdc is set, not fitted, at 0.2 Ohm a half (about a sixth of Re(Zd) at 2.4 GHz).
2. **Two R-L branches a section settled on one corner** (2.29 GHz): the fitting band sees only one
   corner. Fix: one R-L branch a section; the fit error stayed the same.
3. **Band edges missed by the log sweep.** 200 points a decade has no point at 2.2 or 2.8 GHz and
   `meas MAX` uses grid points only, so the bench read an L error of 0.98% where 2.8 GHz gives 1.02%.
   Fix: a linear sweep of 2.2 to 2.8 GHz in 1 MHz steps for the L and Q errors and for Q at 2.4 GHz.
4. **A `meas` prints its result at once**, so a figure measured straight into its own name was printed
   before its check (q_m40 before the temperature was confirmed). Fix: measure into working names preset
   to a sentinel, and print the figure only after its check.

## Varactors (ip/varactor.spice)

1. **The C-V step wants the gate near VSS.** pfet_01v8 with its n-well at VDD has |Vth| near 1 V, so
   with the gate at 0 V the step sat at VTUNE 1.06 V (L = 0.5 um), and R12 (|Vgs| <= 1.98 V at ff_cold)
   then limited the coupling ratio to 0.475. Fix: L = 0.15 um (step at 0.83 V, higher Q), a large
   coupling MIM and a 0.25 pF MIM from the gate to VSS.
2. **VBV = VSS left the low tuning end on the slope** (end slope 17% of the steepest at ss_hot). Fix:
   VBV = 0.2 V (allowed 0.1 to 0.3 V), which brings the worst end slope to 6.4% (ss_hot_rclow).
3. **The kit's pfet model shows no channel loss in AC** (acnqsmod = 0). With acnqsmod = 1 a finger's
   mid-step Q is 13.5 at L = 0.15 um and 1.5 at L = 0.5 um. Fix: L = 0.15 um, and the varactor bench
   prints both the kit's Q (q_min) and the channel-resistance estimate (q_nqs_min).
4. **The kit gives every instance a fixed body network of about 50 Ohm (rbodymod = 1)**, whatever its
   size: one 3000 um instance showed Q 8 at VTUNE 0.2 V. Fix: one instance per 75-finger row (about
   28 Ohm of real well a row).
5. **Binning.** The kit has no bin above W = 1010 um when binning on total W, and 3 um fingers fall on a
   bin edge. Fix: 2 um varactor fingers, 4 um switch fingers; the sizing decks run with the benches'
   ngspice behaviour (hsa: binning on W/nf), which sizing/run.py now writes into each run folder (before,
   the gm/ID tables binned on total width; they were remade).
6. **Budgets not met, carried on** (sign-off sim of benches varactor and bank at each corner):
   the non-MIM capacitance a side at code 0 is 2.28 pF against 1.6 (R12 and the 4 pF gate node force a
   large coupling MIM, so the varactor's least capacitance is 1.03 pF; the fixed MIM is 0.80 pF a side
   instead of 1.5 to 2.0); the varactor's channel-resistance Q estimate is 28.8 at ss_hot and 25.5 at
   ss_cold mid-step against 30 (at least 125 at the tuning ends, where the gm bench looks); the gate node
   is 3.93 pF at ff_cold and 3.80 pF at ss_hot_rclow against 4; the small-signal tuning gain peaks at
   411 MHz/V at tt, 465 at ff_cold and 535 at ss_cold against the plan's 250 to 370, which raises the
   bias resistors' phase-noise term by up to about 3 dB (for the model, issue 3).

## Band bank (ip/bank.spice)

1. **An off unit's loss was first put at Q > 1000; measured, it is 59 to 78** (14 uS a side at ss_hot,
   an eighth of an on unit's loss). Fix: the comment is corrected and the bank bench prints q_off.
2. **VMID through an nfet passes only up to VDD - Vth** (about 0.8 V at ss_cold); the rest arrives by
   sub-threshold conduction. Harmless: any level from 0.6 to 1.2 V serves the off switch.

## Bias, buffer and control (ip/bias.spice, ip/buffer.spice, ip/ctrl.spice)

1. **pfet_01v8's |Vth| is about 1.0 V at tt and 1.1 V at ss_cold for L >= 0.5 um**, which leaves no
   mirror headroom at 1.62 V. Fix: pfet_01v8_lvt for the mirrors.
2. **Sizing runs outside the kit's hsa mode** binned multi-finger devices on total width: per-finger
   currents differed with nf by up to 35% and the tail diode looked 3.5% below a tail finger. Fix: every
   run in hsa mode (as the sign-off tool runs), and sizing/bias.spice uses nf = 1 devices.
3. **Switched nfets on the filtered reference line** dumped channel charge into it at EN (+18 mV), which
   decayed over the 11 us RC: the tail ran 17% high for tens of microseconds. Fix: all switching on the
   pfet side; the filtered line feeds only always-on devices.
4. **An nfet pass device to the cascode gate** stayed nearly off by body effect: EN to 90% tail took
   63 ns at tt and the cascode bias was kicked. Fix: pfet source switches with full-VDD gate drive;
   6 to 7 ns now (bias bench, every corner).
5. **Mirror pfets in triode**: a 3.3 uA cascode-bias generator left 0.11 V across them (2% mismatch).
   Fix: a 10 uA generator; they keep 0.22 to 0.25 V.
6. **Ripple on the SW lines**: the bank's 528 um of switch gate coupled +-79 mV onto SW2 at ff_cold and
   pushed ctrl's output pfet to |Vds| = 2.06 V. Fix: a wider output stage and gate capacitance to both
   rails on each SW node (+-10 mV); the bank's gate resistors (below) now also isolate the lines.
7. **A series tail resistor in the buffer** came from a stress estimate that ignored body effect; the
   simulated tail Vds peaks at 1.41 V. Fix: removed.

8. **The tail's noise at 1 MHz was 10 dB above what issue 4 case 2 assumed** (benches/bias.spice
   prints it since: 0.965 nA/rtHz, -133.4 dB/Hz against the tail's DC current, sim bias at tt). Cause:
   not the reference (its microsecond RC cuts it to 8.8 pA/rtHz) but the flicker noise of the one-finger
   TAILG diode (0.89 of the 0.97 nA/rtHz), copied 40 times, then the intermediate nfet (0.27), the
   tail's own flicker (0.14) and the pfet diode (0.13). With the amplitude-to-frequency sensitivity
   measured by transients of the whole VCO (band code 0, tt, trims 3 and 5: df/dln(Itail) peaks at
   21.5 MHz at VTUNE 1.1 V) that noise alone gives about -110 dBc/Hz at 1 MHz, against the -108 limit
   at the worst corner. A four-finger diode alone reached -138.1 dB/Hz. Fix: the TAILG diode is 4
   fingers (W = 20, L = 1, a 10:1 mirror), the tail and diode at L = 1 um (twice the gate area at a
   lower gm/ID), the trimmed branches and the intermediate 4 times wider (450 uA); the reference RC's
   second capacitor removed to keep its corner at 12.3 kHz (tt). Now -143.1 dB/Hz at tt, -142.7 at the
   worst corner (sim bias at each of the five corners), which by the same arithmetic is about
   -119.5 dBc/Hz at tt. The plan's budget for the bias block's own current is raised from 0.3 to
   1.0 mA (0.967 mA at tt); power rises from 10.6 to 11.7 mW at tt, of 18.
9. **V(TAILG) with EN low rose to 0.13 mV at ss_hot** when the off branches grew 4 times: they leak
   through the minimum pull-down. Fix: XMOT 1 um wide; 0.045 mV (startup at ss_hot).
10. **Cascode headroom is thin at ss_hot, trim 7** (TAILG at 1.14 V with L = 1 leaves the cascode 20 mV
    above its saturation voltage; the tail 2.3% low there, within the 10% budget). Not fixed: doubling
    the cascodes and raising VCP gained only 0.5%.
11. **The TAILG filter's bypass was too weak (review M3).** With the bypass pfet at W = 8 and its nfet at
    W = 2, TAILG trailed the diode's node with a time constant of about 12 ns and the tail was 0.3% low
    when the bypass opened, an error that the filter's time constant (tens of microseconds) would then
    have held. Cause: near 1 V the nfet's body-biased Vgs (VDD - 1.0 V) leaves it nearly off, so the pfet
    alone carries the last of the charge. Fix: the pfet W = 32 (four 8 um fingers) and a half-width dummy
    pfet on TAILG for its charge injection; the tail is within 0.04% of its DC value 15 ns before the
    opening at every corner (bias bench tail_preopen_pct, `signoff sim signoff/giltune.toml bias
    --corner C`, five corners).
12. **The bypass window was too short at the fast corner.** The first timer (300 um of res_high_po: 84 to
    121 ns) opened with the tail 0.43% low at trim 0, ss_hot_rclow, the slowest charge (270 uA into the
    filter's capacitance) while VCP and PG still settled. Fix: 370 um, a window of 103 to 148 ns.
13. **The filter's capacitor overran the plan's start-up budget.** 800 um2 (7.5 pF on TAILG in all) gave
    45.5 dB at 1 MHz and 0.084 nA/rtHz of tail noise at tt but added up to 27 ns to EN-to-tail (ten_ns
    32.1 ns at ss_cold) against the plan's 20 ns for a tail-gate filter. Fix: 440 um2 (4.8 pF in all):
    it adds 10.6 to 17.1 ns, at 40 to 43 dB and 0.089 nA/rtHz (bias bench, five corners).
14. **Charge injection at ff_cold.** A bypass nfet of W = 4 left a step of -0.26% (trim 4) to -0.42%
    (trim 0) of the tail current when it opened (1.98 V gives it channel charge). Fix: W = 2; the steps
    are -0.20 to +0.23% over the corners and trims and decay with the filter's 16 to 22 us.
15. **Two traps of ngspice's control language in the bias bench.** A `>` inside `let` is read as output
    redirection (a stray file was written and the vector left undefined), and an `if` on an undefined
    vector takes its else branch, so a check written "if bad ... else print" printed -1e9 as a figure;
    and `e` is a built-in constant, so `let e = ...` does nothing. Fix: `gt` and `lt` inside `let`, and
    every check written as the condition for a good figure with `error:` in its else branch.
16. **Open: the second EN start is 1.2 to 2.6 ns slower than the first** at every corner (encycle bench),
    although the tail current restarts identically (a scratch transient of the bias bench's circuit);
    the cause lies in the tank's state and was not found. Both starts are far inside 150 ns.

## Peak terminal voltage (row peak_voltage, reported against 1.98 V)

First whole run (signoff run signoff/giltune.toml, all corners at VDD 1.98 V): 2.038 V, the varactor's
|Vgs| with VTUNE at VDD at ss_cold; 2.02 V elsewhere on the bank's on switch at band code 7.
1. **Attempt 1, bank switch.** The on switch's nodes follow the tank's common mode at 2 f0 through the
   MIMs and dip about 40 mV below VSS while its gate sits at VDD. Fix: a 21 kOhm res_high_po in series
   with each switch gate, so the gate follows the channel's common mode at 2 f0. The bank's worst came
   down from 2.02 to 1.99 V (signoff sim peakv at tt, ss_cold, ff_cold); its on-state Q (78 at tt) and
   off/on (0.158) did not move. The rest (about 10 mV) is the gate's own capacitance to the bulk, which
   the resistor cannot remove.
2. **Attempt 2, varactor.** |Vgs| = VTUNE - VBV plus the gate's share of the swing: with VBV 0.2 V and
   VTUNE at VDD it was 2.04 V at ss_cold. Fix: VBV 0.28 V (XRV in ip/bias.spice), inside the varactor's
   0.1 to 0.3 V; the step moves to 1.17 V at ss_cold (benches/varactor.spice), still below 1.3 V, with
   both ends' slopes at most 6.9% of the steepest. The varactor is no longer the worst device.
3. **Attempt 3, the switch gates' level.** With the gate resistor alone the bank's on switch still
   reached 1.99 V: the gate follows only three quarters of the channel's ripple. Fix: each bit's SW
   reaches its units' gate resistors through a divider, 59 kOhm over 2.0 MOhm to VSS (SWDk = 0.971 SWk,
   57 mV below VDD at 1.98 V; one divider a bit, about 1 uA while on), and the VSS pull-down XPD takes
   the same static level. The bank no longer holds the worst device: 1.9801 to 1.9804 V at the five
   corners (signoff sim peakv bank), now on a static ctrl output (XPB2, SWB2 at VDD with 0.1 mV of
   ripple coupled back from the units' VMID pass gates), that is, at VDD itself; the bank's least
   on-state Q stays 46.8 at ss_hot and off/on 0.186 at ss_hot_rclow. A gate held at 0 V beside a node
   held at VDD is at the 1.98 V bound by construction, so the row stays unmet by fractions of a
   millivolt; it is reported and gates nothing.

## Benches (benches/)

1. **The peak-voltage bench found no device** in its first run: the tool's run folder holds the deck
   (run.sp) with the cells in a separate cells.spice that it includes. Fix: measure.py follows the
   deck's .include lines when it flattens the netlist.
2. **`.if` in the fixture broke the kit's parameters** (ngspice: "Undefined parameter [rrdl]" in the
   kit's models) when the coil leads' wire resistance was to be switched in for issue 4 case 1. Fix:
   the case was run on a scratch copy of the fixture with the two resistors written in; the fixture
   keeps no switch.
3. **The planted R13 fault was not a catch** at first: the startup bench's post script stopped with an
   error on a bad V(IREF), so every startup run gave no value, and the sign-off tool counts an error as
   no catch (a row must go from pass to fail). Fix: the bench prints V(IREF) at the EN-low point as a
   figure, the binding project row reference_diode judges it (0.3 to 1.3 V), and no start-up figure is
   taken from such a point; the fault now fails that row with 50.2 V (signoff run).
4. **The benches carried no wire resistance** (issue 4 case 1): capacitance-only wire loads flatter the
   gm margin, start-up and swing. Fix: 0.3 Ohm a side of tank trunk and via resistance in the coil
   leads of benches/fixture.spice until the extraction carries it; gm_margin 2.84 -> 2.35 at ss_hot
   (30 samples), band_low's worst 2.235 -> 2.241 GHz, every row still met (signoff run).
5. **A fault aimed at a goal is refused** ("fails = 'goals' is not a check that can catch a fault"), and
   a stretch row cannot fail. Fix: tuning_monotonic is a binding project row (the goal on it stays), and
   the R1 fault fails that row.
6. **The varactor's C-V deck stopped** once the sizing runs took the benches' hsa mode ("no such device
   or model name xd:pshort_model.30"): its altermod names a model bin, and the L = 0.5 um comparison
   device sits in bin 29 in that mode. Fix: the deck names bin 29. When the tables were remade, the
   L = 0.15 um columns, which the varactor is sized from, stayed the same at tt, ss_hot and ss_cold and
   moved only in the last digit of a few quasi-static Q entries at ff_cold.
7. **A dead tank read as a fast start (review finding L1).** With the pair starved the start-up
   measurement took its "final amplitude" from the kick's 1 mV DC level and printed t90 = 0.004 ns.
   Fix: benches/measure.py proves steady oscillation first (at least 20 rising zero crossings in the
   last 20 ns, the last within 2 ns of the end, and a differential peak of at least 0.2 V); without it
   t90 is printed as the run's span after EN (225 ns, a lower bound), so the row fails measured; t90 is
   taken after the last time the envelope was below 10% of its final value. The planted fault
   tests/faults/l1_weak_tail.patch (the TAILG diode 20 times wider: about 0.22 mA of tail) gives
   t90 = 224.95 ns with a 1.0 mV peak (`signoff sim signoff/giltune.toml startup --corner tt` on a
   patched copy); the clean design gives 12.05 ns there (schematic) and 12.28 ns (extracted core).

## Layout (layout/, the drawn core)

The core is drawn by layout/core.py from three block scripts (layout/pair.py, bank.py, varactor.py,
each 250 um wide, mirror-symmetric about the tank's axis) on the primitives of layout/draw.py, and
checked alone by `signoff run signoff/core.toml` (Magic and KLayout DRC, netgen LVS, extraction).

1. **Magic reads every finger back as a device** (3345 MOS from 65 schematic instances; review finding
   L4). The kit gives each instance its own body network, so 1500 varactor fingers a side show a
   fraction of the drawn rows' junction loss, and the benches ran 3 to 4 times slower. Fix:
   layout/regroup.py joins each drawn row's fingers into the schematic's instance (by model, length,
   finger width, finger count and port nets); signoff checks the regrouped netlist against the
   schematic before it simulates it. The comparison is in the table below.
2. **The extracted wiring took the band 12% down.** Code 0's top fell from 2.875 to 2.528 GHz and code
   7's bottom from 2.104 to 1.978 GHz (small-signal resonance, `signoff sim signoff/giltune.toml gm
   --corner tt`): the core's extraction puts about 0.9 pF on each tank node (291 fF to the varactor gate
   node, 137 fF to VSS, 86 fF to CS, 46 fF across), against the 100 fF placeholder, and 1.28 pF on each
   varactor gate node (598 fF to VDD and 354 fF to VTUNE: the rows' gate bars and feed over the n-well),
   which also narrows the varactor's swing. Cause: the plan's non-MIM budget (1.6 pF a side) held no
   drawn wiring. Fix: the bank's fixed MIM (0.40 pF across) and the varactor's gate MIMs (0.25 pF a gate
   node) removed; the gate node stays at 5.2 pF (R8: >= 4). Now 2.862 and 2.122 GHz small-signal, 2.894
   and 2.142 GHz in oscillation (`signoff sim signoff/giltune.toml band --corner tt`), the frequency
   plan's 2.82 and 2.12 GHz (R7); the tuning gain peaks at 339 MHz/V (tt).
3. **Code 0's tuning swing is narrower** (170 MHz small-signal at tt, 191 MHz in the first cut): the
   gate wiring is fixed capacitance beside the varactor. Not fixed here; the overlap row is the model's
   (next issue; now measured: model item 4), and the swing is still 1.3 times the code 0 to 1 spacing
   at tt (gm bench at tt).
4. **Resistance that no simulation held** (review findings L2, L3), computed from the drawn geometry by
   each block's resistances() and by layout/core.py (`python3 layout/core.py` prints them):
   - the pair's gates, contacted at both ends: 12.4 Ohm a device (poly 9.4, bar contacts 2.1, metal
     0.8). The kit's MOS model has none; the benches carry it as a DC-blocked 1.99 kOhm shunt a tank
     node (omega^2 Cgg^2 Rg at 2.9 GHz with 0.35 pF, the most it can be in the band);
   - the tank's series path a side (met5 trunks and via4 to each block's pad, the blocks' straps, MIM
     plates, the varactor's gate feed and poly, 0.075 Ohm, and the bank switch's diffusion contacts,
     1.0 Ohm a unit a side, 185 Ohm a licon: in no device model): 0.118 Ohm a coil lead at 27 C,
     loss-equivalent at code 7, VTUNE 1.6 V (each branch's share of the tank current squared times its
     path), with tc1 2.1e-3 /C. It replaces the 0.3 Ohm placeholder (benches/core_wires.spice).
5. **The bank's own budgets on the drawn unit, by arithmetic** (not simulated: benches/bank.spice
   drives the schematic bank alone): the switch contacts (item 4) bring the on-state Q at ss_hot from
   about 48 to about 36 against the plan's 40, and the 29.7 fF between a unit's A and B strips brings
   off/on from 0.16 to about 0.25 against 0.2. Both show in the whole VCO's gm and band benches on the
   extracted core, which carry them; written under the pending row plan_budgets.
6. **signoff's LVS keeps shorted dummies** (a device whose source and drain are one net but whose gate
   is not): the pair's four dummy fingers (gate on VSS, both strips on CS) are listed in ip/pair.spice
   as XMD. `signoff help drawn` says shorted dummies are dropped; these are not.
7. **`signoff extract` refuses a configuration whose `extracted` file does not exist yet**, so the
   regrouped netlist could not be made from signoff/giltune.toml. Fix: `make layout` extracts through
   signoff/core.toml (which simulates Magic's netlist as it is) and regroups from that.
8. **Magic exited with -11 ("Loading DRC CIF style")** in 3 of about 15 DRC runs of the bank block
   alone; each rerun of the same GDS passed. The core's DRC passed in each of its runs here.

Schematic against extracted (review finding L4), band codes 0 and 7 at both tuning ends, tt, tail off:
the biased tank's small-signal resonance and the whole tank's loss (coil, core, buffer gates, wires),
from `signoff sim signoff/giltune.toml gm --corner tt --samples 0` (with `--schematic` for the
schematic), each on a copy whose benches/core_wires.spice held the named placeholders. C is the
capacitance outside the coil a side, 2/(w0^2 x 2.0 nH) (the coil's L_eff is 1.97 to 2.03 nH there).

| netlist | code 0, 0.2 V | code 0, 1.6 V | code 7, 0.2 V | code 7, 1.6 V | least gm ratio |
|---|---|---|---|---|---|
| first-cut schematic (fixed and gate MIMs), 100 fF, 0.3 Ohm | 2.875 GHz, 3.06 pF, 2.85 mS | 2.684, 3.52, 3.03 | 2.194, 5.26, 4.16 | 2.104, 5.72, 4.30 | 3.29 |
| schematic as now, 100 fF, 0.3 Ohm | 3.376 GHz, 2.22 pF, 2.37 mS | 3.054, 2.72, 2.57 | 2.399, 4.40, 3.83 | 2.272, 4.91, 3.98 | 3.55 |
| extracted, regrouped, 0.3 Ohm | 2.859 GHz, 3.10 pF, 2.86 mS | 2.690, 3.50, 3.03 | 2.201, 5.23, 4.21 | 2.119, 5.64, 4.33 | 3.27 |
| extracted, regrouped, the computed resistances (the benches) | 2.862 GHz, 3.09 pF, 2.85 mS | 2.692, 3.49, 2.97 | 2.204, 5.22, 3.99 | 2.122, 5.62, 4.07 | 3.48 |

The loss rises on extraction (3.98 to 4.33 mS at code 7, 1.6 V, at the same placeholders): the wiring
adds capacitance at lossy nodes and nothing falls, so no lower loss needed explaining for the regrouped
netlist. With the computed series resistance (0.118 Ohm a lead against 0.3) it is 4.07 mS. Magic's own
finger-by-finger netlist (the same run with it in place of the regrouped one, 0.3 Ohm) does show a fall:
2.760 against 2.863 mS at code 0, VTUNE 0.2 V (3.6%), where the varactor sits in depletion and its
junction loss counts most; at code 7, 1.6 V the two agree (4.324 against 4.331 mS). That fall is the
kit's fixed body network per instance (3000 instances instead of 40), not the drawn layout, and the
benches do not take it.

## Model (model/giltune_model.py, model/bench.py)

The model bench is `signoff sim signoff/giltune.toml model --corner C` (one corner a run, on the
extracted core); the figures below name the corner. "Attempt" marks a design change made for a row of
the specification that the model measured unmet (three recorded attempts, then pending).

1. **Ideal drive sources overstated the large-signal correction (L5).** The first large-signal run
   drove TANKP and TANKN from two ideal sources about VDD with the coil taken out: the common mode was
   then held at VDD, with none of the 2 f0 ripple that the coil's centre-tap path lets through. The core's
   capacitance fell 80 fF from small-signal at code 4, VTUNE 0.9 V (tt), the model read 2.442 GHz
   against the transient's 2.417 GHz: 1.03%, within the row's 1.5% but on the wrong side by twice the
   true shift. Cause: the pair's and varactors' large-signal capacitance depends on the common mode.
   Fix: one floating source across the tank with the coil in place (its three-port Z subtracted), so the
   common mode is the circuit's own: -38.5 fF, 2.4193 GHz, 0.087% (tt), and 0.01 to 0.13% at the five
   corners; at 10 mV the same drive gives the AC run's capacitance within 0.2%.
2. **ngspice's `savecurrents` gives no AC device current.** The tail's share into the pair at 2 f0 (L6)
   was first read from @m[id] of the pair in an AC run: the vectors hold the operating point (2.27 mA at
   every frequency). Fix: a copy of the netlist in the run folder with the pair's sources on a node of
   their own and a 0 V source (VPROBE_CS) to the common source; its AC current is the share: 0.50 at
   2 f0 (code 4, 0.9 V, tt), 1.00 at 1 MHz.
3. **The phase-noise curves against offset were the last grid point's.** The function that made the
   four parts of each grid point kept the loop's variables by reference, so the curves written for the
   datasheet at the worst point and at code 4 were those of code 7, VTUNE 1.6 V (the 1 MHz figures,
   computed inside the loop, were right). Found by the datasheet's cross-check of each curve against its
   figure. Fix: each point's inputs are kept in a dict and the parts are a function of it.
4. **Overlap below 20% when cold (attempt 1 for the row overlap).** At VBV 0.28 V the model gave 19.38%
   (ff_cold) and 19.47% (ss_cold) against the specification's 20% (23.3% tt, 25.1% ss_hot, 33.2%
   ss_hot_rclow): cold, the varactors' |Vth| is about 0.1 V higher, their C-V step sits near VTUNE
   1.15 to 1.2 V and the 1.6 V end is still on the slope (tuning gain 29 MHz/V there at code 0,
   ff_cold), so the bands are narrower than their spacing allows at the top codes (pairs 0-1 and 1-2).
   The step's centre moved from 0.85 V (ss_hot_rclow) to 1.2 V (ss_cold) over the corners against the
   range's middle, 0.9 V. Fix: VBV from 0.28 to 0.18 V (XRV in ip/bias.spice from 50.1 to 31.8 um;
   0.156 to 0.207 V over the corners, bias bench), which moves the step about 0.1 V down: overlap 23.2%
   (ff_cold), 23.6% (ss_cold), 25.3% (tt), 25.9% (ss_hot), 34.1% (ss_hot_rclow); phase noise at 1 MHz
   worst -113.7 dBc/Hz (ss_cold), -114.0 at tt. The price is R12's: with VTUNE at VDD (out of lock) the
   varactors' |Vgs| rises by the same 0.1 V (peakv bench, reported row). The overlap stays short of the
   plan's 40% at tt (R11): the drawn gate wiring narrowed the varactor's swing (layout note 3).
5. **The tail's low-frequency noise dominates the phase noise through AM-PM.** At the worst point (code
   0 near the C-V step) the frequency moves 8.5 MHz per mA of tail current (two transients, tail +-10%,
   tt), and the bias block's 0.32 nA/rtHz of tail noise at 1 MHz (the TAILG diode's flicker noise the
   most) gives -115.0 dBc/Hz of the total -114.0 at tt (white -122.3, gates -127.3, tail at 2 f0
   -141.5). The specification's -108 is met at every corner; the stretch row's -114 at tt is met by
   0.02 dB only. (Since then: item 6, the sensitivity over the whole grid,
   which made it worse, and the TAILG filter, item 10 and the bias block's item 11.)

6. **The AM-PM sensitivity was taken where it is least (review M1).** The rows took df/dI from +-10%
   tail transients at three VTUNE around code 0's tuning-gain peak (7.93 MHz/mA at tt) and applied it
   everywhere. Direct transients at tt, code 0 read 9.72 MHz/mA at 0.2 V, 4.82 at 0.95 V and 10.37 at
   1.6 V: the tuning-gain peak is the least, the flat ends the most. Cause: most of df/dI is outside the
   varactor (the pair's capacitance and a third harmonic that doubles, 1.0 to 2.1% of the fundamental,
   over +-10% tail); near the C-V step the varactor branch and the pair's answer to the varactors'
   common-mode second harmonic lower it. The suggested route alone, df/dA from the varactor's
   describing function times dA/dI, carries only about +-2 of about 10 MHz/mA, and a derivative of
   the driven runs read about 3 MHz/mA low. Fix: df/dI at every grid point, the varactor branch's
   charge-conserving describing function on the gate's own C-V (measured at every grid VTUNE with the
   gate's DC moved by -0.6 to 0.6 V) plus a rest fitted at three VTUNE a code (both ends and the
   tuning-gain peak) as a + b VTUNE + rho Re(q2); against direct +-10% transients at points not fitted
   (code 0 at 0.45 and 0.65 V, code 4 at 1.15 V, code 7 at 0.65 V, five corners) the model is 0 to 17%
   high at code 0, where every corner's worst point lies, and up to 17% low where the values are small.
   The trim table takes the same model. With the tail noise as it was (before the TAILG filter) the new
   grid gave -112.1 dBc/Hz at tt against -114.0 (`signoff sim signoff/giltune.toml model --corner tt`).
7. **The pair's gate resistance was loss only (M1).** Its 12.4 Ohm a device was carried as a DC-blocked
   shunt, so its noise 4kT Rg gm^2 was missing. Fix: in the model's noise runs a netlist copy puts it in
   series with each pair gate (values and tc1 read from benches/core_wires.spice) and the shunts are
   left out, so the loss is counted once: 21% of the white noise at tt, code 4, 0.9 V (17 to 28% over
   the corners), about +1 dB on the white part. The buffer's input gates add about 0.1%: left out.
8. **Transients after the first in one deck drifted once TAILG was filtered.** With `alter` and no
   `reset`, each later transient of a deck started from a drifting state (code 4, 1.6 V, tt: the peak
   fell from 0.93 to 0.67 V) and failed the settle check; the cause was not isolated. Fix: `alterparam`
   and `reset` before every transient.
9. **The 8 ps step reads |df/dI| 7% low at code 7, 1.6 V** and the transistor frequency about 0.09% low
   against a 4 ps step (ff_cold). Not fixed: halving the step costs about a third more time, and the
   worst points lie at code 0, where the 8 ps step reads 1% high.
10. **The goal rows (pn_goal -120 at every corner, pn_goal_typ -122 at tt, fom_goal -180 at tt) are
    missed after three attempts** (`signoff sim signoff/giltune.toml model --corner C`, five corners):
    - attempt 1, the TAILG filter (bias block, item 11 of its list): the tail's noise at 1 MHz 0.32 to
      0.089 nA/rtHz at tt; with the corrected AM-PM model the estimate went from -112.1 to -119.17
      dBc/Hz at tt (AM-PM -123.8, white -121.0 at code 0, 0.50 V), -117.76 at ss_hot_rclow (white
      -118.4 at code 0, 0.25 V), -120.03 at ss_cold, -120.41 at ff_cold; FoM -177.7 at tt. Adopted.
      After it the white part (85% of it the pair's noise at its bias point, 21% of the white the pair's
      gate resistance at code 4) sets the worst corner;
    - attempt 2, more amplitude from more tail current, evaluated by the model's trim table at the
      worst point (tt): trim 7 (+30% tail) -119.81 dBc/Hz at 14.4 mW (FoM -177.4), trim 0 -119.39 at
      8.2 mW (FoM -179.5): at code 0 the amplitude is near its voltage limit, so current buys little
      phase noise and FoM gets worse; the binding rows stay at trim 4, so nothing was changed;
    - attempt 3, the pair's noise over the cycle: a quasi-static scan of the pair's bias states over one
      period (the tank held at VDD +- A cos(theta)/2 by DC-only sources, .noise at f0 at 24 phases,
      weighted by the tank's impulse sensitivity sin^2 theta; scratch runs at tt, code 0, 0.9 V) gives a
      cycle-averaged white density within 0.6 dB of the bias point's (3.44 against 3.49e-22 A^2/Hz):
      the common-source capacitor carries the on device's noise into the tank, so the bias-point
      figure is not a loose bound. Without the common-source MIM the cycle average fell 0.9 dB, with
      half of it 0.3 dB, against the 1.6 dB that ss_hot_rclow needs for -120, and the MIM is R8's fix
      for the tail's 2 f0 noise: not changed.
    Best figures, with the n-well on its own filtered net as well (M4; the CI run of commit 3bae117,
    `signoff run signoff/giltune.toml`, five corners): -119.57 dBc/Hz at tt, -117.86 at ss_hot_rclow,
    -118.21 at ss_hot, met at ss_cold (-120.64) and ff_cold (-120.72), FoM -178.06 at tt (on
    signoff/pending). What is left to try is in the core: the pair's gate resistance (shorter fingers,
    about -0.7 dB on the white part by its 21% share), the tail's own flicker by its area (about 2.5
    times the gate area halves its power: ip/bias.spice), the tail current's definition.

## Supply bench (benches/supply.spice, benches/supply.py; review M4)

`signoff sim signoff/giltune.toml supply --corner C` runs band codes 0 and 4 at VTUNE 0.9 V, trim 4: AC
runs from VSUP and from VTUNE to the slow nodes (the varactor gates, bit 0's switch nodes, VBV, VMID,
TAILG), and three transients a code (a base run, and 20 mV steps of VSUP and of VTUNE after 30 ns whose
DC points differ from the base run's by the step, so that before the step their difference is the static
figure and after it the step response, the base run taking out the drift that all three share).
df/dVDD(f) = S0 + Sg xg(f) + Sm xm(f): Sg, the frequency per volt of gate, from the VTUNE step (VTUNE
acts only through the varactors); S0 and Sm (the bank's off switch nodes) fitted to the static point and
the step windows; each node's share x(f) from its settled 1 Hz share to its share in the step's first
20 ns along the AC run's normalised shape.

1. **False operating point in the later runs of one deck.** Without `reset` the operating point started
   from the previous transient's last state and converged with the gates at 1.8 V and the switch nodes
   at 3.6 V (tt); the post script read a gate share of -80. Fix: `reset` before every analysis, with
   each source's DC value altered to its waveform's start.
2. **`reset` empties the save list and undoes `alter`**: every node was written, 178 MB a run. Fix:
   `save` and the alters again after each reset.
3. **`alter @$s[acmag]` with a control variable in the device name did nothing** (an AC run all zeros).
   Fix: the sources' names written out.
4. **"Timestep too small" at the stop time**: the VSUP step run at code 4 was voided at 130 ns at ss_hot
   and ss_hot_rclow (after the 30.1 ns breakpoint the steps grow back to 8 ps and land on 130 ns with a
   rounding residue of about 1e-23 s). Fix: stop at 130.0004 and 60.0004 ns; all five corners pass.
5. **The DC point's AC run misreads the oscillating tank at ss_cold**: the gates' share from VSUP was
   0.82 there against 0.78 in oscillation, so the composed 1 to 10 MHz value overshot the step's own
   reading by 3%. Fix: the AC run gives only the shape (the corner); the levels come from the step and
   the settled 1 Hz share.
6. **A fit of S0, Sg and Sm from the supply step alone was ill-conditioned at ss_cold**, where the slow
   nodes hardly move within 100 ns: Sg read 135 against 102.6 MHz/V from the VTUNE step. Fix: Sg from
   the VTUNE step, S0 and Sm fitted.
7. **The static pushing read 12 to 30 ns after start-up still carries the slow nodes' start-up offsets**
   (charge held across a nonlinear capacitance), as the pushing bench's does: the settled DC limit
   differs by -1.7% (tt, code 0) to +2.9% (ss_cold, code 0). The bench prints both (static,
   static_dc).
8. **The dynamic pushing is 3 to 5 times the static** (the stretch rows supply_pushing_1m_c0 and
   _c4 against the static row's 60 MHz/V; pending). At tt, code 0, of the fast 237 MHz/V: the gates
   following VDD 171 (their 0.71 share, 0.44 of it through the tank's common mode and the coupling MIM,
   0.27 through the n-well's depletion capacitance and the wiring to VDD), the bank's off switch nodes
   16, the static part 50 (mostly the n-well's body effect on the varactor). Stepping only the centre
   tap gave 131 MHz/V, only the n-well 105, only the IP's VDD pin 0.3 (scratch runs at tt). What
   lowers it, each tried in a scratch run at tt: the n-well fed from VDD through 1 MOhm and 20 pF,
   136 MHz/V at code 0 with the tuning range unchanged; capacitance from the gates to VSS, which lowers
   the pushing about as fast as the tuning range (2 pF a side: 116 MHz/V and half the range), which the
   overlap row cannot pay for; a lower gate resistor, ruled out by its noise (R8).

## Mode changes (benches/bandstep.spice, benches/encycle.spice, benches/modes.py)

`signoff sim signoff/giltune.toml bandstep --corner ss_hot` runs four band steps while oscillating at
code 3 or 4, VTUNE 0.9 V: 3 -> 4 at 50 ns and back at 300 ns, and 4 -> 3 from a settled code 4, each
with the three bits 300 ps apart in both orders. The project's binding row bandstep_alive asks that the
tank's peak never falls below 0.2 V (the start-up measurement's floor for steady oscillation).

1. **A band step dips the amplitude to 0.190 V (review finding L7).** The oscillation does not stop,
   but the step 4 -> 3 from a settled code 4 left a least peak of 0.190 V (0.196 V in the other bit
   order; 0.286 V for 3 -> 4 -> 3 with 250 ns at code 4), resettling within 123 ns. Cause: the bank's
   switch nodes move between VSS and VMID through their 100 kOhm bias resistors (45 ns a node), so a
   unit that turns on passes slowly through its loss peak while its nodes discharge, and a unit that
   turns off sits near VSS, lossy, while its nodes charge; the four bit-2 units' charge also pulled VMID
   (0.8 pF) from 0.79 to 0.02 V. Attempts, each the whole band-step bench at ss_hot:
   - attempt 1, a 21 pF nfet gate capacitor on VMID: VMID held at 0.48 V, least peak 0.203 V in the
     settled 4 -> 3 case (that run alone); an ideal VMID gives 0.212 V there, so VMID's sag is not the
     main cause;
   - attempt 2, the same with VMID at 0.99 V instead of 0.90 V at tt (0.86 V at ss_hot; a lower VMID,
     0.65 V, gave 0.181 V): 0.231 and 0.234 V in the settled case, but 0.177 and 0.182 V for the step
     back after 250 ns at code 4, worse than without it (the larger, slower VMID leaves the bit-2 nodes
     farther from their end when the code steps back soon);
   - attempt 3, VMID at 0.99 V with the 0.8 pF MIM alone: 0.284 to 0.286 V for 3 -> 4 -> 3, but 0.166
     and 0.168 V in the settled 4 -> 3 case.
   None beat the design as it was (worst 0.190 V), so VMID is back at 0.90 V with its 0.8 pF.
   - Fix, in the drawn bank where the cause is: each unit's two bias resistors from 100 to 60 um (101
     to 61 kOhm, 52 kOhm at res low: R2's >= 50 kOhm holds), so the switch nodes move in 27 instead of
     45 ns (layout/bank.py: 12 segments of 5.0 instead of 8.335 um; ip/bank.spice). Least peak 0.232 V
     (settled 4 -> 3; 0.287 V for 3 -> 4, 0.290 V for its step back), resettling within 108 ns
     (`signoff sim signoff/giltune.toml bandstep --corner ss_hot`); the core alone still passes DRC,
     LVS and extraction (`signoff run signoff/core.toml`). The extra 6 uS a switch node is about 1% of
     the tank's loss at code 0.

## Supply path (review M4: the varactors' n-well, ip/bias.spice VNW, benches/supply.spice)

`signoff sim signoff/giltune.toml supply --corner C` at each corner: |df/dVDD| at codes 0 and 4, VTUNE
0.9 V, trim 4, from 10 kHz to 10 MHz (benches/supply.spice says how).

1. **The supply's fast path ran through the n-well.** |df/dVDD| at 1 MHz read 235.7 MHz/V at code 0 and
   146.2 at code 4 (tt) against a static 50.0 and 29.4. Cause: above the gates' 13 kHz corner the
   gates followed VDD by 0.71, through the coupling MIM from the tank's common mode and through their
   capacitance to the n-well, and the well, on VDD by its own tap, moved the C-V through the body
   effect as well (a split run at tt, code 0: the centre tap alone 131, the n-well alone 105, the IP's
   VDD pin 0.3 MHz/V; scratch runs on signoff's netlist). Fix: the well on a net of its own, VNW, a
   port of the core, fed from VDD through 4 MOhm of res_high_po into a 20 pF nfet gate capacitor in
   the bias block, bypassed while EN is low; 27 pF with the wells' own capacitance, corner 1.17 to
   2.38 kHz. 134.9 and 82.0 MHz/V at tt; 40 to 48% less at every corner and both codes (code 0:
   ss_hot 236.5 -> 142.3, ss_hot_rclow 202.2 -> 116.2, ss_cold 144.9 -> 75.5, ff_cold 128.3 -> 66.8);
   the static pushing as before (29.6 MHz/V, pushing bench at tt). What is left is the centre tap's
   path through the coupling MIM (the gates now follow VDD by 0.45) and, for about 5 MHz/V at code 0,
   the well's own residue (it follows a VDD step by 4.5%, pulled by the gates).
2. **The supply bench's composition no longer held once the well was filtered.** The bench's first
   script, run on the new circuit's runs at ff_cold: "code 4: the gates and bank nodes explain the
   supply step only within 1.11 MHz/V rms of 47.2 MHz/V: the composition does not hold". Cause: the
   well became a third slow node, at its full share of VSUP in the static point and near 0.05 in the
   step's windows, and a VTUNE step now moves it by 0.17 (tt), which the first script took for the
   gates' part. Fix: a charge step of the well alone (run vnw: 0.25 mA for 2 ns into VNW, about
   19 mV), the gates' and the well's sensitivities from it and the VTUNE step together, and the well's
   term in the composition along the AC run's low-pass shape; residual 0.06 to 0.52 MHz/V rms.
3. **The well's .noise run voided the bench** (ngspice: "Warning: Noise input source vsup has no AC
   value", "doAnalyses: Too many iterations without convergence", no noise1 plot). Cause: `reset`
   undoes the alter that gives VSUP its AC magnitude in the AC runs. Fix: IKICK, AC 1 in the
   fixture, as the noise input; and two points (1 and 10 MHz), since benches/measure.py reads no
   raw file of one point.
4. **The first bypass (pfet_01v8_lvt W = 2) was slow at power-up.** With EN low in a 1 us ramp of
   VDD the well lagged by up to 481 mV with VDD above 1 V and by 124 mV at the ramp's end (bias block
   alone, scratch run at tt): once VNW passes the MOS capacitor's threshold the 20 pF takes 49 uA at
   that slope. Fix: W = 8, 78 and 25 mV (bias bench vnw_pu_lag_1v_mv and vnw_pu_lag_end_mv, tt).
   With EN high during the ramp no bypass is on and the well lags VDD by 1.34 V at the ramp's end,
   catching up with the filter's 0.1 ms: EN must be low while VDD ramps (README, pins), or else a
   VTUNE near VDD forward-biases the varactors' p+ junctions until the well has caught up (they then
   charge the well themselves, at most its 27 pF times VDD, about 50 pC).
5. **Side effects, not failures.** (a) The AC tuning gain above the gates' corner fell from 217 to
   199 MHz/V at code 0 and from 140 to 129 at code 4 (tt; static 286 and 186 unchanged): a VTUNE step
   now moves the well too (by 0.17, through the p+ junctions and channels), against the gates' part;
   a PLL's loop gain above 13 kHz is that much lower. Twice XCNW would about halve the change. (b) The
   well's DC drop is 0.27 mV at tt and 3.96 mV at 105 C in simulation (the varactors' junctions), about
   5.2 mV with the n-well's junction to the substrate, which the extraction does not hold: at VDD
   1.62 V and VTUNE 1.6 V the varactors' p+ junctions keep 17.8 mV of reverse bias in oscillation (band
   bench vnw_vtune_min_mv, ss_hot), with VTUNE at VDD a forward bias of at most 0.6 mV (peakv). (c) The
   band bench's oscillating top at tt moved from 2.8929 to 2.8912 GHz (code 0, VTUNE 0.2 V) while its
   small-signal resonances did not move; the well, off the ideal supply, probably keeps some of the
   start-up's offset in the 40 ns run. Margin unaffected (band_high >= 2.60 GHz). (d) The model's
   overlap fell by 0.6 to 0.95 points: 25.44 -> 24.50% at tt, 23.71 -> 22.77% at ss_cold (now the
   worst corner), 23.77 -> 23.17% at ff_cold (`signoff sim signoff/giltune.toml model --corner C`,
   before on the starting commit); phase noise 0.4 to 0.5 dB better. The well's common mode at 2 f0 is
   no longer held by an ideal supply (20 pF is 1.7 Ohm at 4.8 GHz; 1 to 6 mV peak-to-peak on VNW in the
   band bench at ff_cold, its mean within 0.3 mV of its DC level), and the large-signal capacitance
   moves a little (code 4, VTUNE 0.9 V, tt: -44.9 -> -46.2 fF), 1 to 2 MHz at the band edges, which
   the overlap, a difference of edges over a spacing of about 110 MHz, magnifies. If the margin is
   wanted back: a local RF capacitor from VNW to VSS in the core, beside the varactors.
