* Giltune output buffer: a CML stage whose gates sit on the tank nodes and whose outputs drive the
* prescaler's input pair, DC-coupled.
*   INP, INN   tank nodes: DC at VDD (through the coil's centre tap), 0.45 V a side at tt, up to 0.8 V a
*              side at ff_cold with trim 7
*   OUTP, OUTN in phase with INP, INN: OUTP = VDD - (tail current through RLP) while INN is high
*   BUFB       tail gate from ip/bias.spice (its BUFB diode is one 2 um finger of this tail at 22.5 uA)
* Budget: 1.2 mA; >= 600 mVpp differential at the prescaler gates at tt (the swing row wants >= 400 mVpp
* at every corner); bandwidth for 3.0 GHz at ss_hot_rclow; few fF on the tank; no thin-oxide |Vgs|,
* |Vgd|, |Vds| above 1.98 V at ff_cold with 0.8 V a side (R12). benches/buffer.spice measures each.
* Tail 0.9 mA, loads 500 Ohm: fully switched, 2 x 0.9 mA x 500 Ohm = 0.9 Vpp differential at tt; the
* output's common mode is VDD - 0.23 V, which keeps the on device's gate-drain voltage under 1.4 V.
* The tail needs no cascode and no series resistor for R12: with the gates at VDD +- 0.8 V the common
* source follows the higher gate less its body-affected Vgs (about 1.4 V), so the tail's Vds peaks at
* 1.41 V, the largest terminal voltage of the buffer (benches/buffer.spice, ff_cold, 0.8 V a side).
.subckt buffer VDD VSS INP INN OUTP OUTN BUFB
* ---- pair: nfet_01v8 L = 0.15, W = 20 um (4 fingers of 5 um), 0.45 mA a device at balance = 22.5 uA/um:
*      sizing/bias.spice tt, nfet W = 5 L = 0.15: gm/ID 10.6 at 23.4 uA/um (Vgs 0.84 V). The input needs
*      about sqrt(2) x 2 / (gm/ID) = 0.27 V differential to switch fully, well inside the tank's 0.6 V
*      (ss_hot) to 0.9 V (tt) differential peak. The gate's area is kept small for the tank: about
*      34 fF a side at tt from the AC run (Cgs with Cgd times 1 + gm x RL), inside the 50 fF that the
*      frequency plan holds for the buffer gates. Separate instances (matched: no m).
XM1 OUTN INP CS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM2 OUTP INN CS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* ---- loads: res_high_po W = 2.85 um, L = 3.1 um, about 500 Ohm (115 Ohm of head, 385 Ohm of body at
*      325 Ohm/sq); -15 % at res low and +4 % at 105 C. The output node carries about 45 fF (prescaler
*      gate and Miller, 20 fF of wire, the pair's drain and Cgd): RC about 23 ps, a pole near 7 GHz, so
*      that 3.0 GHz passes with its swing at ss_hot_rclow.
XRLP VDD OUTP VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po W=2.85 L=3.1
* ---- tail: 40 fingers of the bias block's BUFB diode (nfet_01v8 W = 2, L = 0.5): 40 x 22.5 uA = 0.9 mA
*      at 11.25 uA/um (sizing/bias.spice tt, nfet W = 2 L = 0.5: gm/ID 8.7 at 11.1 uA/um, Vgs 0.84 V).
*      Its drain, the common source, sits at VDD - 0.9 V at balance: 0.70 V at ss_hot, in saturation.
XMT CS BUFB VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
.ends buffer
