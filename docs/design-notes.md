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
