* Giltune varactors: per side an inversion-mode pfet_01v8 varactor, AC-coupled to the tank through a MIM.
* TANKP, TANKN: tank nodes (DC at VDD through the coil's centre tap). VTUNE: 0.2 to 1.6 V, drives the
* varactors' sources and drains only. VBV: the gates' DC bias, allowed 0.1 to 0.3 V, a fixed voltage
* (not following VDD); the bias block makes 0.18 V at tt (0.16 to 0.21 V over the corners), which puts
* the step low enough in VTUNE for the band overlap when cold (model bench; 0.28 V gave 19.4% at ff_cold
* against 20%). VNW: the n-well (R1), VDD through the bias block's RC low-pass (below). VSS: bias
* resistors' body and gate MIMs.
*
* Inversion mode (R1): the n-well sits at VNW (VDD in DC) by its own tap, source and drain at VTUNE, so
* the gate (at VBV plus its share of the swing, at most 0.61 V at ff_cold) never reaches accumulation.
* C rises with VTUNE, from depletion (0.52 fF per um of W at L = 0.15, tt) to inversion (1.34 fF/um);
* frequency falls as VTUNE rises. Tables: sizing/varactor_cv_CORNER.csv (from sizing/varactor_cv.spice),
* column c_l015_g02_ff_per_um: pfet_01v8, L = 0.15 um, gate at 0.2 V, per um of W, 2.4 GHz.
*
* VBV (R11): pfet_01v8's |Vth| is near 1 V with the n-well at VDD, so the step needs a gate near VSS.
* At 0.2 V the device's step (middle of C at VTUNE 0.2 and 1.6 V) sits at 0.91 (ss_hot), 1.01 (tt),
* 1.09 (ff_cold) and 1.15 V (ss_cold); each 0.1 V of VBV moves it about 0.09 V (columns g01, g03).
* Seen from the tank (benches/varactor.spice) the step is 0.83 to 1.11 V over the five corners, and the
* C-V's end slopes are at most 6.4% of its steepest (ss_hot_rclow, low end): both ends flat. Over VBV
* 0.1 to 0.3 V the end slopes stay near or below 10% (0.1 V: 10% at ss_hot_rclow, low end; 0.3 V: 8% at
* ss_cold, high end); VBV = 0 leaves the 0.2 V end on the slope at ss_hot (17%). VBV's own noise
* reaches the gates through the bias resistor and the gate node (corner 19 kHz), so a VBV made from
* IREF with a res_high_po needs no further filter.
*
* VNW (review M4): the n-well is a net of its own, fed from VDD through the bias block's RC low-pass
* (ip/bias.spice: 4 MOhm into 20 pF, 27 pF with the wells' own capacitance; corner 1.2 to 2.4 kHz), so
* that above the corner the well holds still while VDD moves. On VDD the well moved the C-V with every
* supply ripple through the body effect and pulled the gates along through the gate-to-well capacitance:
* |df/dVDD| at 1 MHz fell from 235.7 to 134.9 MHz/V at code 0 and from 146.2 to 82.0 at code 4, VTUNE
* 0.9 V, tt (40 to 48 % at every corner; `signoff sim signoff/giltune.toml supply --corner C`). In DC VNW
* is VDD less the well's leakage through 4 MOhm (0.27 mV at tt, 4.0 mV at 105 C, about 5.2 mV with the
* n-well's own junction to the substrate, which the extraction does not hold), so the C-V, the
* band and the static pushing stay as they were, and VNW stays above every p+ diffusion in the well
* (source and drain at VTUNE <= 1.6 V; VDD >= 1.62 V); at power-up the bias block's bypass holds VNW at
* VDD while EN is low.
*
* Sizes, per side, set together for four budgets (tt unless named):
*   swing 0.47 pF at the tank over VTUNE 0.2 to 1.6 V: Ctank = Cc (Cv + Cg) / (Cc + Cv + Cg);
*   gate node Cc + Cv + Cg >= 4 pF at the depletion end (bias-resistor noise, R8): 4.16 pF on the
*   schematic with the first cut's gate MIM; 5.2 pF on the extracted core without it (Cg the wiring);
*   |Vgs| <= 1.98 V at ff_cold, trim 7, 0.8 V a node (R12): 1.6 V - VBV + k 0.8 V, k = Cc/(Cc + Cv + Cg)
*   = 0.32 in inversion at cap low: 1.66 V in the bench's transient at VBV 0.28 V (2.04 V with VTUNE
*   at VDD); at VBV 0.18 V about 0.1 V more (the peakv bench reports the drawn core's);
*   Q >= 30 at 2.4 GHz: the kit's model is quasi-static (acnqsmod = 0) and shows no channel loss; with
*   acnqsmod = 1 a finger's Q falls to 13.5 mid-step (tt, q_nqs_l015_g02), which the coupling lifts
*   at the tank by (Cv + Cg)/Cv x (Cc + Cv + Cg)/Cc, to 31 (tt). That least Q sets L = 0.15: at
*   L = 0.5 a finger's mid-step Q is 1.5 (q_nqs_l05_g02), for a C ratio (5.5) that is not needed.
* The device's C ratio over 0.2 to 1.6 V (2.6) is more than the tank needs once Cc is large enough for
* the gate node: the first cut's Cg = 0.25 pF to VSS brought Cv + Cg to 1.86 to 4.32 pF (2.3); the drawn
* gate wiring (1.28 pF) now brings it to 2.85 to 5.31 pF (1.9), the swing the extracted core tunes with.
.subckt varactor TANKP TANKN VTUNE VBV VNW VSS
* Varactors: per side 20 rows of 75 fingers of 2 um at L = 0.15 (W = 3000 um): Cv 1.57 pF at VTUNE
* 0.2 V, 4.03 pF at 1.6 V (tt, 0.522 and 1.344 fF/um). Minimum L for the least channel resistance (Q
* above); 2 um fingers with the gate contacted at both ends keep poly resistance (about 50 Ohm a finger
* at 48 Ohm/sq) out of the Q, since the kit's model has no gate resistance (rgatemod = 0): as drawn
* (layout/varactor.py), 0.075 Ohm a side for the 1500 fingers and their bars' contacts, and 0.056 Ohm
* of gate feed from the coupling MIM, in series with about 4 pF (L2; the benches carry them in the
* tank's series resistance, benches/core_wires.spice). One instance
* a row: the kit's body network (rbodymod = 1) puts 50 Ohm between channel and n-well tap whatever the
* instance's size, which for a 75-finger row (about 45 um long) with n-well taps along both sides is
* more than the well gives (1.7 kOhm/sq, 1.5 um to the taps on either side over 45 um: 28 Ohm); one
* 3000 um instance would put that 50 Ohm in series with the whole depletion capacitance and show Q 8 at
* VTUNE 0.2 V. Odd nf: drain and source strips alike (ad = as = 38 x 2 x 0.29, pd = ps = 2 x 38 x
* 2.29). Rows are separate instances (matched, no m).
XVP0 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP1 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP2 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP3 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP4 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP5 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP6 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP7 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP8 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP9 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP10 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP11 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP12 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP13 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP14 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP15 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP16 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP17 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP18 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVP19 VTUNE GP VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN0 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN1 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN2 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN3 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN4 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN5 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN6 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN7 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN8 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN9 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN10 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN11 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN12 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN13 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN14 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN15 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN16 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN17 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN18 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
XVN19 VTUNE GN VTUNE VNW sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04
* Coupling capacitors: 33.8 x 33.8 um cap_mim_m3_1, 2 fF/um2 on (W + 0.15)(L + 0.15): 2.31 pF (2.04 pF
* at cap low, 2.58 pF at cap high). Top plate (c0, capm) on the gate, bottom plate (c1, met3) on the
* tank node, whose own capacitance hides the bottom plate's parasitic.
XCCP GP TANKP sky130_fd_pr__cap_mim_m3_1 W=33.8 L=33.8
XCCN GN TANKN sky130_fd_pr__cap_mim_m3_1 W=33.8 L=33.8
* No gate capacitor to VSS. The first cut had an 11 x 11 um MIM (0.25 pF) from each gate node to VSS to
* lift the node to 4.16 pF (R8's 4 pF). The drawn rows' gate bars and feed put 1.28 pF a side on the gate
* node (598 fF to VNW, 354 fF to VTUNE, 292 fF to the tank; signoff extract of the core), so the node is
* 5.2 pF at the depletion end without it, and the MIM went with the fixed MIM of the bank to bring the
* band back to its frequency plan on the extracted core (docs/design-notes.md, layout note 2).
* Gate bias resistors: res_high_po W = 0.35 um, L = 2005 um: 325 Ohm/sq x (L + 0.247)/0.326 plus a
* 0.72 kOhm head, 2.0 MOhm (1.70 MOhm at res low, then +4% at 105 C): >= 1.5 MOhm at every corner
* (R8). Corner frequency 1/(2 pi R Cgate) about 19 kHz, so at 1 MHz offset the gate node shunts the
* resistor's noise current (and VBV's noise). Its poly-to-substrate capacitance (body terminal on VSS)
* adds to Cg.
XRBP GP VBV VSS sky130_fd_pr__res_high_po W=0.35 L=2005
XRBN GN VBV VSS sky130_fd_pr__res_high_po W=0.35 L=2005
.ends varactor
