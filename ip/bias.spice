* Giltune bias and trim: the 20 uA reference, its filtered gate line, the trimmed tail bias (TAILG), the
* buffer's tail bias (BUFB) and the two fixed levels VBV and VMID.
*   IREF   sinks 20 uA from an ideal source at VDD into an nfet diode that stays connected whatever EN
*          (R13), so that IREF always sits at a diode voltage (about 0.75 V).
*   TAILG  gate of the pair's tail (nfet_01v8 W = 200, L = 0.5, nf = 40); the TAILG diode here is one of
*          its 5 um fingers, so the tail carries 40 times the diode: 11.25 uA x (6 + trim) in the diode,
*          0.45 mA x (6 + trim) in the tail.
*   BUFB   gate of the buffer's tail (ip/buffer.spice, 40 fingers of this block's BUFB diode): 22.5 uA
*          here, 0.9 mA there. TAILG and BUFB are grounded by small nfets while EN is low (EN_OFF high).
*   VBV, VMID  copies of IREF into res_high_po to VSS, not gated by EN; they follow VDD by 0.01 to 0.02
*          and 0.05 to 0.08 V/V over the corners (budget 0.1 V/V, R8): every pfet source is cascoded.
* Topology. The reference diode's gate line goes through a microsecond RC (RF, CF: corner about 14 kHz)
* to NG, which feeds only always-on nfets with constant drain voltages, so that nothing that switches
* ever kicks the filtered line: an intermediate nfet sinks a fixed 112.5 uA (>= 100 uA at every trim)
* from a cascoded pfet diode (PG); pfet copies of that diode, 11.25 uA a finger, make the trimmed
* branches into TAILG (6 fingers of base, 4:2:1 of trim), the BUFB branch (2), VMID (1) and VBV (1).
* Each trimmed branch is switched by a pfet in its source, on when its enable is high: EN_ON for the base
* (its switch gate is EN_OFF, already its complement) and TRIM_ONk for the trims (through a local
* inverter), each sized 8 um a finger so that its 5 mV drop is the same on every finger; the diode side
* and the always-on branches carry the same switch, held on, so that the drop cancels.
* Sizing tables: sizing/bias.spice (one finger of each device, |Vds| 0.6 V; run through sizing/run.py).
* Currents are per finger; the kit is simulated in its hsa mode (as the sign-off tool runs it), in which
* a multi-finger device is binned by its finger width W/nf, so a finger here matches a finger elsewhere.
* Own current at trim 4, tt: 112.5 (intermediate) + 112.5 (TAILG) + 10 (VCP) + 22.5 (BUFB) + 11.25 +
* 11.25 (VMID, VBV) = 280 uA by design, 284 uA simulated (benches/bias.spice), of the 0.3 mA budget.
* With EN low the intermediate, VCP, VMID and VBV stay on: about 145 uA.
.subckt bias VDD VSS IREF EN_ON EN_OFF TRIM_ON2 TRIM_ON1 TRIM_ON0 TAILG BUFB VBV VMID

* ---- reference: 20 uA, always connected (R13). 16 fingers of W = 1, L = 4 at 1.25 uA/um:
*      sizing/bias.spice tt, nfet W = 1 L = 4: gm/ID 9.3 at 1.20 uA/um (Vgs 0.76 V), gm/gds 218. Long L
*      for gm/gds (the intermediate's drain sits 0.0 to 0.5 V above the diode's) and for matching.
XMR IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22

* ---- microsecond RC on the reference's gate line, ahead of every mirror (issue 4 case 2): RF about
*      1.0 MOhm (res_high_po, 325 Ohm/sq, 0.326 um effective width, 1000 um) into NG, which carries
*      about 11 pF at tt (CF1, CF2: nfet gate capacitors, 2 x 640 um2, in inversion at the 0.75 V of
*      NG, plus the gates of the intermediate and the VCP sink). Corner 1/(2 pi RF C_NG) = 13.9 kHz at
*      tt (tau 11 us; AC run: 12.7 kHz ss_cold, 11.9 kHz ff_cold, 16.4 kHz ss_hot), so the reference
*      diode's noise reaches the tail 37 dB down at 1 MHz (.noise, tt: 8.8 pA/rtHz at the tail with the
*      RC, 0.57 nA/rtHz without it). RF's own noise current into C_NG adds 0.07 nA/rtHz; the tail's
*      total at 1 MHz is 0.97 nA/rtHz, most of it (0.87) the TAILG diode's flicker noise. NG settles in
*      tens of microseconds at power-up, before EN is used; no DC current flows in RF (gates only).
XRF IREF NG VSS sky130_fd_pr__res_high_po W=0.35 L=1000
XCF1 VSS NG VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=8 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XCF2 VSS NG VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=8 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* ---- intermediate: 90 fingers of the reference's finger, 20 uA x 90/16 = 112.5 uA, always on (the
*      tail gate's 1 pF is charged from >= 100 uA copies of it). Its drain PG sits at VDD - 0.69 V (tt)
*      to VDD - 0.88 V (ss_cold): 0.74 to 1.26 V against the reference's 0.75 V (+1.1 % at tt,
*      +1.7 % at ff_cold, which the tail diode's higher Vds than the replica tail's 0.8 V offsets).
XMNI PG NG VSS VSS sky130_fd_pr__nfet_01v8 W=90 L=4 nf=90 ad=13.05 as=13.34 pd=116.1 ps=118.68

* ---- cascode bias VCP for every pfet cascode (wide-swing): 8 fingers of the reference (10 uA) into a
*      pfet_01v8_lvt diode of W = 2, L = 1 at 5 uA/um, whose Vsg exceeds a cascode's (1.4 uA/um, L = 0.5)
*      by about 0.23 V; that is what each mirror pfet keeps across it (0.25 V tt, 0.22 V ss_cold,
*      0.23 V ff_cold), above its saturation voltage. sizing/bias.spice tt, pfet_01v8_lvt W = 8 L = 1:
*      5.4 uA/um at Vsg 0.90 V. XCCP: about 3 pF of lvt pfet gate from VCP to VDD holds VCP through
*      the switching of the branches (a 4 mV step at EN, gone within 0.3 us; the tail is within 0.1 %
*      of its final current from 20 ns on).
XMNC VCP NG VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMPC VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCCP VDD VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* ---- pfet mirror: 8 um fingers of pfet_01v8_lvt at 11.25 uA (1.41 uA/um). pfet_01v8 is not used: its
*      |Vth| is about 1.0 V at tt and 1.1 V at ss_cold for L >= 0.5 um (sizing/bias.spice), too much
*      under 1.62 V. Mirror devices L = 1: sizing/bias.spice tt, pfet_01v8_lvt W = 8 L = 1: gm/ID 8.4 at
*      1.4 uA/um (Vsg 0.69 V), gm/gds 61 (ss_cold: Vsg 0.86 V, gm/ID 10.3). Cascodes L = 0.5 at the same
*      density: gm/ID 10.2 at 1.48 uA/um (Vsg 0.56 V), gm/gds 22; the cascode multiplies the output
*      resistance by about 20, so the branches follow the diode's current whatever the TAILG voltage
*      (0.85 to 0.99 V); the output needs TAILG <= VCP + |Vth| (1.26 V at ss_cold, 0.3 V to spare).
*      Diode side: 10 fingers (112.5 uA), wide-swing (mirror gate on the cascode's drain PG); XWSD is the
*      branches' source switch, held on, so that every finger sees the same drop.
XWSD SD VSS VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
XMPD AD PG SD VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
XMCD PG VCP AD VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

* ---- trimmed branches into TAILG: base 6 fingers (67.5 uA, EN), trims 4, 2, 1 fingers (45, 22.5,
*      11.25 uA, TRIM_ON2..0): 11.25 uA x (6 + code). Source switches: pfet_01v8 L = 0.15, 8 um a
*      finger, gate at VSS when on (Vsg = VDD: 450 Ohm a finger, 5 mV at 11.25 uA). Local inverters
*      make the trims' active-low switch gates from TRIM_ONk (nfet 0.42 um, pfet 0.84 um, L = 0.15).
XWS6 S6 EN_OFF VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
XMP6 A6 PG S6 VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
XMC6 TAILG VCP A6 VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=0.5 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
XWS4 S4 TRIM_OFF2 VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMP4 A4 PG S4 VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMC4 TAILG VCP A4 VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XWS2 S2 TRIM_OFF1 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMP2 A2 PG S2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMC2 TAILG VCP A2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XWS1 S1 TRIM_OFF0 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1 A1 PG S1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC1 TAILG VCP A1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIP2 TRIM_OFF2 TRIM_ON2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 TRIM_OFF2 TRIM_ON2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 TRIM_OFF1 TRIM_ON1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 TRIM_OFF1 TRIM_ON1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP0 TRIM_OFF0 TRIM_ON0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN0 TRIM_OFF0 TRIM_ON0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- TAILG diode: one 5 um finger of the tail (fixed by the interface), 112.5 uA at trim 4, 22.5 uA/um:
*      sizing/nfet_gmid_tt.csv L = 0.5: gm/ID 6.1 at 22.7 uA/um (Vgs 0.92 V). No filter on TAILG: the
*      node's own pole (1/gm of the diode, 1.5 kOhm, with about 1 pF of tail gate) is 1.5 ns, and EN to
*      90 % tail current is about 7 ns. MOT grounds TAILG while EN is low (minimum nfet: the branches
*      are then off, it sinks no current).
XMT TAILG TAILG VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOT TAILG EN_OFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- BUFB: 2 fingers (22.5 uA), switched with EN like the base branch, into an nfet diode of W = 2,
*      L = 0.5 (11.25 uA/um: sizing/bias.spice tt, nfet W = 2 L = 0.5: gm/ID 8.7 at 11.1 uA/um, Vgs
*      0.84 V); the buffer's tail is 40 such fingers (0.9 mA). MOB grounds BUFB while EN is low.
XWSU SU EN_OFF VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMPU AU PG SU VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMCU BUFB VCP AU VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMB BUFB BUFB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOB BUFB EN_OFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- VMID: one finger (11.25 uA, always on) into about 80 kOhm of res_high_po: 0.90 V at tt (a fixed
*      level, about 0.06 V/V against VDD; res corners move it about +-15 %, temperature +0.05 %/C). Its
*      source resistance is that 80 kOhm: each uA that the bank draws from VMID lowers it by 80 mV.
*      0.8 pF of MIM holds it against RF coupled from the bank (tau 64 ns).
XWSM SM VSS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPM AM PG SM VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCM VMID VCP AM VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRM VMID VSS VSS sky130_fd_pr__res_high_po W=0.69 L=166
XCM VMID VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* ---- VBV: one finger (11.25 uA, always on) into res_high_po to VSS; 0.8 pF of MIM (tau 18 ns).
XWSV SV VSS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPV AV PG SV VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCV VBV VCP AV VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VBV SETTING: VBV = I x R, I = 11.6 uA at tt (one finger). L = 35.4 um of W = 0.69 um is 17.2 kOhm:
* VBV 0.2 V at tt, the varactors' nominal (ip/varactor.spice: 0.1 to 0.3 V allowed). Retune this line only:
* R = VBV / 11.6 uA, L = (R - 410) x 0.689 / 325 - 0.247 um (410 Ohm of head); keep VBV below about
* 1.0 V (the cascode's headroom at ss_cold). Res corners move VBV by about +-15 %.
XRV VBV VSS VSS sky130_fd_pr__res_high_po W=0.69 L=35.4
XCV VBV VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
.ends bias
