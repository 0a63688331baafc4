* Giltune control: static CMOS gates in transistors (no kit standard cells) from the static pins.
*   SWBk = not BANDk, SWk = BANDk (through SWBk), EN_OFF = not EN, EN_ON = EN (through EN_OFF),
*   TRIM_ONk = TRIMk and EN (a NAND and an inverter).
* Nothing here is timing-critical: the codes are static and EN's edge only has to reach the bias
* switches within a nanosecond of the 80 ns enable budget. Every gate draws only leakage at rest.
* Sizes: the gates are nfet_01v8 W = 0.42 to 1 um with pfet_01v8 W = 0.84 to 2 um (L = 0.15), except
* the SW outputs. pfet_01v8 at L = 0.15 keeps |Vth| near 0.73 V (tt) to 0.94 V (ss_cold;
* sizing/bias.spice notes why longer pfet_01v8 are avoided): with 1.62 V of gate drive each pfet is on.
* SW outputs: SWk drives the gates of the bank's switches (132 um a unit: 132, 264 and 528 um for bits 0,
* 1, 2), whose overlap capacitance couples the tank's even-order (2 f0) ripple onto SW. With a 1 um /
* 2 um output stage that ripple reached -79 mV on SW2 at ff_cold (peakv bench), so the output pfet saw
* |Vds| = 2.06 V at VDD = 1.98 V. The output stage is therefore nfet W = 8 um with pfet W = 16 um (about
* 30 and 60 Ohm on, hand estimate) and each SW node carries gate capacitance to both rails in
* proportion to its bit's switch width (bit 0: 100 um2 a side, bit 1: 200, bit 2: 400; nfet to VSS,
* inverted when SW is high, pfet to VDD, inverted when SW is low; 0.85 pF per 100 um2): the ripple is
* then within +-10 mV on every SW node (peakv bench, ff_cold). Junction areas by the kit's finger
* convention.
.subckt ctrl VDD VSS EN BAND2 BAND1 BAND0 TRIM2 TRIM1 TRIM0 EN_ON EN_OFF SW2 SW1 SW0 SWB2 SWB1 SWB0
+ TRIM_ON2 TRIM_ON1 TRIM_ON0

* ---- band bits: SWBk = not BANDk, SWk = not SWBk (output stage and rail capacitors XCPk, XCNk)
XPB2 SWB2 BAND2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2 SWB2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS2 SW2 SWB2 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XNS2 SW2 SWB2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCP2 VDD SW2 VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XCN2 VSS SW2 VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XPB1 SWB1 BAND1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1 SWB1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS1 SW1 SWB1 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XNS1 SW1 SWB1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCP1 VDD SW1 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XCN1 VSS SW1 VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XPB0 SWB0 BAND0 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB0 SWB0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS0 SW0 SWB0 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XNS0 SW0 SWB0 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCP0 VDD SW0 VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCN0 VSS SW0 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- enable: EN_OFF = not EN (drives the small pulldowns on the TAILG diode's node and BUFB, the
*      bias block's timer reset and the pfet source switches of the base and BUFB branches: about 208 um
*      of pfet gate), EN_ON = not EN_OFF (the bias block's TAILG-filter bypass timer: 370 kOhm of
*      res_high_po into 0.5 pF, a few uA at EN's edge, which this W = 2 / 1 um inverter drives within
*      a nanosecond against the timer's 0.18 us; EN to 90% tail 14.9 to 22.0 ns over the corners with
*      the filter, `signoff sim signoff/giltune.toml bias --corner C`)
XPEF EN_OFF EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNEF EN_OFF EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPEO EN_ON EN_OFF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNEO EN_ON EN_OFF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- trim: TRIM_ONk = TRIMk and EN. NAND2 (pfets in parallel, nfets in series, series pair 0.84 um
*      wide for about the pull-down of one 0.42 um device), then an inverter.
XPT2A NT2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT2B NT2 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT2A NT2 TRIM2 ST2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT2B ST2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPO2 TRIM_ON2 NT2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO2 TRIM_ON2 NT2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT1A NT1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT1B NT1 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT1A NT1 TRIM1 ST1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT1B ST1 EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPO1 TRIM_ON1 NT1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO1 TRIM_ON1 NT1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT0A NT0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT0B NT0 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT0A NT0 TRIM0 ST0 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT0B ST0 EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPO0 TRIM_ON0 NT0 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO0 TRIM_ON0 NT0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ctrl
