* Giltune bias and trim: the 20 uA reference, its filtered gate line, the trimmed tail bias (TAILG), the
* buffer's tail bias (BUFB) and the two fixed levels VBV and VMID.
*   IREF   sinks 20 uA from an ideal source at VDD into an nfet diode that stays connected whatever EN
*          (R13), so that IREF always sits at a diode voltage (about 0.75 V).
*   TAILG  gate of the pair's tail (nfet_01v8 W = 200, L = 1, nf = 40); the TAILG diode here (on node
*          TD) is four of its 5 um fingers, so the tail carries 10 times the diode: 45 uA x (6 + trim) in
*          the diode, 0.45 mA x (6 + trim) in the tail. TAILG is TD through an RC filter (review M3),
*          bypassed while EN is low and for a self-timed window after EN rises.
*   BUFB   gate of the buffer's tail (ip/buffer.spice, 40 fingers of this block's BUFB diode): 22.5 uA
*          here, 0.9 mA there. TD (and TAILG through the bypass) and BUFB are grounded by small nfets
*          while EN is low (EN_OFF high).
*   VBV, VMID  copies of IREF into res_high_po to VSS, not gated by EN; they follow VDD by 0.01 to 0.02
*          and 0.05 to 0.08 V/V over the corners (budget 0.1 V/V, R8): every pfet source is cascoded.
*   VNW    the varactors' n-well: VDD through a 4 MOhm, 20 pF low-pass (review M4; corner 1.2 to
*          2.4 kHz with the core's well), bypassed while EN is low, so that above the corner the well
*          holds still while VDD moves.
* Topology. The reference diode's gate line goes through a microsecond RC (RF, C_NG: corner about
* 12 kHz) to NG, which feeds only always-on nfets with constant drain voltages, so that nothing that
* switches ever kicks the filtered line: an intermediate nfet sinks a fixed 450 uA from a cascoded pfet
* diode (PG); pfet copies of that diode, 11.25 uA a finger, make the trimmed branches into the TAILG
* diode's node TD (24 fingers of base, 16:8:4 of trim), the BUFB branch (2), VMID (1) and VBV (1). TD
* reaches TAILG through RT (4 MOhm) into CT and the tail's gate (about 4.8 pF): a corner of 7.3 to
* 9.8 kHz, so every source ahead of TAILG (the diode, the intermediate, the pfets, RF) reaches the tail
* 40 to 43 dB down at 1 MHz. A transmission gate across RT (the bypass) is on while EN is low and for a
* window of 103 to 148 ns after EN rises, timed by an RC delay of EN_ON here, so that TAILG charges
* through it: the tail reaches 90 % of its current 15 to 22 ns after EN (bias bench, five corners).
* Each trimmed branch is switched by a pfet in its source, on when its enable is high: EN_ON for the base
* (its switch gate is EN_OFF, already its complement) and TRIM_ONk for the trims (through a local
* inverter), each sized 8 um a finger so that its 5 mV drop is the same on every finger; the diode side
* and the always-on branches carry the same switch, held on, so that the drop cancels.
* Tail noise (issue 4 case 2, review M3; `signoff sim signoff/giltune.toml bias --corner tt`, .noise at
* 1 MHz, trim 4): 0.089 nA/rtHz in the 4.5 mA tail, -154.1 dB/Hz, 11.0 dB below the unfiltered block;
* of it the tail's own noise 0.080 (79 % of the power; its flicker 0.075, 71 %), and 0.041 through
* TAILG, nearly all the filter's resistor XRT (0.041, 21 %; the TAILG diode 0.0021, the intermediate
* 0.0011). Five corners: 0.082 (ss_hot) to 0.097 nA/rtHz (ff_cold), 0.040 to 0.041 of it through TAILG.
* What is left is mostly the tail's own flicker, and the tail sits in the drawn core (ip/pair.spice): in
* the kit's model its flicker power falls about as (gate area)^-0.77 at the same W/L and current, not as
* 1/area. With
* the tail and XMT scaled alike at the same W/L (ngspice .noise at tt on this bench's circuit, a scratch
* run): 2 times the gate area (W = 283, L = 1.41) gave flicker 0.060 nA/rtHz, 4 times (W = 400, L = 2)
* 0.044, 6 times (W = 490, L = 2.45) 0.037. Half its flicker power needs about 2.5 times the area
* (about 500 um2), half its amplitude (-6 dB) about 5.5 times (about 1100 um2, e.g. W = 470, L = 2.35);
* each adds gate capacitance on TAILG (about 1.2 pF now), which lengthens EN to tail current.
* Before the TAILG filter (the same bench and corner): 0.32 nA/rtHz, -143.1 dB/Hz; of it the TAILG
* diode 0.25 (flicker 0.24), the intermediate 0.13, the tail's own 0.08, the pfet diode 0.07, RF 0.06.
* The first cut (one diode finger, tail L = 0.5, a 112.5 uA intermediate) gave 0.97 nA/rtHz,
* -133.4 dB/Hz, 0.87 of it the diode's flicker noise.
* Sizing tables: sizing/bias.spice (one finger of each device, |Vds| 0.6 V; run through sizing/run.py).
* Currents are per finger; the kit is simulated in its hsa mode (as the sign-off tool runs it), in which
* a multi-finger device is binned by its finger width W/nf, so a finger here matches a finger elsewhere.
* Own current at trim 4, tt: 450 (intermediate) + 450 (TAILG) + 10 (VCP) + 22.5 (BUFB) + 11.25 +
* 11.25 (VMID, VBV) = 955 uA by design, 967 uA simulated (benches/bias.spice): the plan's 0.3 mA budget
* is raised to 1.0 mA for the tail's noise. With EN low the intermediate, VCP, VMID and VBV stay on:
* about 490 uA. The TAILG filter and its timer draw no DC current, nor does the VNW filter (the well's
* leakage only, under 2 nA).
.subckt bias VDD VSS IREF EN_ON EN_OFF TRIM_ON2 TRIM_ON1 TRIM_ON0 TAILG BUFB VBV VMID VNW

* ---- reference: 20 uA, always connected (R13). 16 fingers of W = 1, L = 4 at 1.25 uA/um:
*      sizing/bias.spice tt, nfet W = 1 L = 4: gm/ID 9.3 at 1.20 uA/um (Vgs 0.76 V), gm/gds 218. Long L
*      for gm/gds (the intermediate's drain sits -0.07 to 0.49 V from the diode's) and for matching.
XMR IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22

* ---- microsecond RC on the reference's gate line, ahead of every mirror (issue 4 case 2): RF about
*      1.0 MOhm (res_high_po, 325 Ohm/sq, 0.326 um effective width, 1000 um) into NG, which carries
*      about 13 pF at tt (CF1: an nfet gate capacitor, 640 um2, in inversion at the 0.75 V of NG, plus
*      the gates of the intermediate, 1440 um2, the reference and the VCP sink). Corner
*      1/(2 pi RF C_NG) = 12.3 kHz at tt (tau 13 us; AC run: 11.3 kHz ss_cold, 10.6 kHz ff_cold,
*      14.6 kHz ss_hot), so the reference diode's noise reaches the tail 37 dB down at 1 MHz (.noise,
*      tt: 7.8 pA/rtHz at the tail with the RC, 0.58 nA/rtHz without it). RF's own noise current into
*      C_NG adds 0.06 nA/rtHz. NG settles in tens of microseconds at power-up, so EN waits 100 us after
*      VDD and IREF (README, pins; the startup bench's power-up runs); no DC current flows in RF (gates
*      only).
XRF IREF NG VSS sky130_fd_pr__res_high_po W=0.35 L=1000
XCF1 VSS NG VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=8 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* ---- intermediate: 360 fingers of the reference's finger, 20 uA x 360/16 = 450 uA, always on. Its
*      channel noise (gm/ID 9.3, moderate inversion) reaches the tail unfiltered and in proportion to
*      its current, so it runs at 450 uA: 0.13 nA/rtHz at the tail (tt), against 0.27 at 112.5 uA. Its
*      1440 um2 of gate on NG stands in for a second CF. Its drain PG sits at VDD - 0.71 V (tt) to
*      VDD - 0.88 V (ss_cold): 0.74 to 1.26 V against the reference's 0.76 to 0.81 V (+1.1 % at tt,
*      +1.7 % at ff_cold, which the tail diode's higher Vds than the replica tail's 0.8 V offsets).
XMNI PG NG VSS VSS sky130_fd_pr__nfet_01v8 W=360 L=4 nf=360 ad=52.2 as=52.49 pd=464.4 ps=466.98

* ---- cascode bias VCP for every pfet cascode (wide-swing): 8 fingers of the reference (10 uA) into a
*      pfet_01v8_lvt diode of W = 2, L = 1 at 5 uA/um, whose Vsg exceeds a cascode's (1.4 uA/um, L = 0.5)
*      by about 0.23 V; that is what each mirror pfet keeps across it (0.25 V tt, 0.21 V ss_cold,
*      0.22 V ff_cold, 0.27 V ss_hot), above its saturation voltage. sizing/bias.spice tt, pfet_01v8_lvt
*      W = 8 L = 1: 5.4 uA/um at Vsg 0.90 V. XCCP: about 3 pF of lvt pfet gate from VCP to VDD holds VCP
*      through the switching of the branches (a step of 9 mV at ss_cold to 20 mV at ss_hot at EN, within
*      0.5 mV of its end value after 0.2 to 0.3 us; the tail is within 0.16 % of its final current from
*      20 ns after EN on).
XMNC VCP NG VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMPC VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCCP VDD VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* ---- pfet mirror: 8 um fingers of pfet_01v8_lvt at 11.25 uA (1.41 uA/um). pfet_01v8 is not used: its
*      |Vth| is about 1.0 V at tt and 1.1 V at ss_cold for L >= 0.5 um (sizing/bias.spice), too much
*      under 1.62 V. Mirror devices L = 1: sizing/bias.spice tt, pfet_01v8_lvt W = 8 L = 1: gm/ID 8.4 at
*      1.4 uA/um (Vsg 0.69 V), gm/gds 61 (ss_cold: Vsg 0.86 V, gm/ID 10.3). Cascodes L = 0.5 at the same
*      density: gm/ID 10.2 at 1.48 uA/um (Vsg 0.56 V), gm/gds 22; the cascode multiplies the output
*      resistance by about 20, so the branches follow the diode's current whatever the TAILG voltage
*      (0.90 to 1.14 V over trims and corners). The output needs TAILG <= VCP + |Vth|: the worst is
*      ss_hot at trim 7 (TAILG 1.14 V), where a cascode keeps Vsd 0.22 V against its Vdsat of 0.20 V and
*      the tail is 2.3 % low (5.3 % low at VDD 1.50 V, below the specification's range).
*      Diode side: 40 fingers (450 uA), wide-swing (mirror gate on the cascode's drain PG); XWSD is the
*      branches' source switch, held on, so that every finger sees the same drop.
XWSD SD VSS VDD VDD sky130_fd_pr__pfet_01v8 W=320 L=0.15 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.18
XMPD AD PG SD VDD sky130_fd_pr__pfet_01v8_lvt W=320 L=1 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.18
XMCD PG VCP AD VDD sky130_fd_pr__pfet_01v8_lvt W=320 L=0.5 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.18

* ---- trimmed branches into TD: base 24 fingers (270 uA, EN), trims 16, 8, 4 fingers (180, 90,
*      45 uA, TRIM_ON2..0): 45 uA x (6 + code). Source switches: pfet_01v8 L = 0.15, 8 um a finger, gate
*      at VSS when on (Vsg = VDD: 450 Ohm a finger, 5 mV at 11.25 uA). Local inverters make the trims'
*      active-low switch gates from TRIM_ONk (nfet 0.42 um, pfet 0.84 um, L = 0.15); they drive up to
*      128 um of switch gate within a nanosecond or two (EN to 90 % tail current was 4.3 to 6.0 ns
*      before the TAILG filter, bias bench, all corners; the filter's capacitance now sets it).
XWS6 S6 EN_OFF VDD VDD sky130_fd_pr__pfet_01v8 W=192 L=0.15 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54
XMP6 A6 PG S6 VDD sky130_fd_pr__pfet_01v8_lvt W=192 L=1 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54
XMC6 TD VCP A6 VDD sky130_fd_pr__pfet_01v8_lvt W=192 L=0.5 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54
XWS4 S4 TRIM_OFF2 VDD VDD sky130_fd_pr__pfet_01v8 W=128 L=0.15 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
XMP4 A4 PG S4 VDD sky130_fd_pr__pfet_01v8_lvt W=128 L=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
XMC4 TD VCP A4 VDD sky130_fd_pr__pfet_01v8_lvt W=128 L=0.5 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
XWS2 S2 TRIM_OFF1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMP2 A2 PG S2 VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMC2 TD VCP A2 VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XWS1 S1 TRIM_OFF0 VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMP1 A1 PG S1 VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMC1 TD VCP A1 VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XIP2 TRIM_OFF2 TRIM_ON2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 TRIM_OFF2 TRIM_ON2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 TRIM_OFF1 TRIM_ON1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 TRIM_OFF1 TRIM_ON1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP0 TRIM_OFF0 TRIM_ON0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN0 TRIM_OFF0 TRIM_ON0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- TAILG diode on TD: four fingers of the tail's 5 um finger at L = 1 (the tail is 40: a 10:1
*      mirror), 450 uA at trim 4, 22.5 uA/um: sizing/nfet_gmid_tt.csv L = 1.0: gm/ID 4.2 at 22.5 uA/um
*      (Vgs 1.03 V). Its flicker noise reaches TD times the mirror ratio: four fingers instead of one cut
*      its share of the tail's noise power 4 times (6 dB), and L = 1 instead of 0.5 (the tail's too)
*      doubles the gate area and lowers gm/ID from 6.1 to 4.2 (another 5 dB): 0.25 nA/rtHz at the tail
*      at 1 MHz (tt) without the filter below, against 0.89 with one finger at L = 0.5. MOT grounds TD
*      while EN is low, and TAILG with it through the bypass, which is then on; W = 4 um discharges TD
*      and TAILG's 4.8 pF within nanoseconds of EN's fall (1 um before the filter), so that the encycle
*      bench's second start, after 100 ns off, is again a start from the kick alone. Its off-state
*      leakage goes into TD, which the diode holds, not into the filtered TAILG.
XMT TD TD VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMOT TD EN_OFF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- TAILG filter (review M3): RT from TD to TAILG, CT on TAILG. No DC current flows in RT (TAILG
*      feeds gates only), so TAILG sits at TD's voltage: the DC tail currents at trims 0, 4 and 7 are
*      within 0.02 % of the unfiltered block's at all five corners (bias bench before and after).
*      RT: res_high_po, 4000 um of W = 0.35 (325 Ohm/sq on 0.326 um; drawn as straight segments joined
*      by metal): 3.98 MOhm at tt, 3.44 (ss_hot) to 4.56 MOhm (ff_cold) (bias bench rfilt_mohm). Its
*      thermal noise is 4kT/R in .noise at every corner (bias bench rfilt_noise_ratio = 1.000 at all
*      five: an equal res_high_po alone against an ideal resistor at the same temperature). It reaches
*      the tail as that current into TAILG's capacitance, sqrt(4kT/R) / (2 pi f C) times the tail's gm:
*      0.041 nA/rtHz at 1 MHz, 21 % of the tail's noise power at tt (tail_noise_rfilt_na, 0.040 to
*      0.041 at every corner), against the tail's own 0.080. For a given C it falls as 1/sqrt(R), and C
*      is bounded by start-up (below): 8 MOhm would give about 0.029 (0.085 in all at tt) for another
*      4000 um of poly.
*      CT: nfet_01v8 gate capacitor, 440 um2 (W = 80, L = 5.5, nf = 8), in inversion at TAILG's 0.9 to
*      1.14 V; with the tail's gate about 4.8 pF on TAILG (from the filter's corner, below). Corner
*      1/(2 pi RT C): 8.4 kHz at tt, 7.3 (ff_cold) to 9.8 kHz (ss_hot_rclow); attenuation at 1 MHz
*      41.5 dB at tt, 40.2 to 42.7 dB (bias bench tailg_corner_khz and tailg_filter_db, five corners).
*      The size of C is start-up's trade: with the bypass on, the branches' 270 to 585 uA charge TD and
*      TAILG together, so the time to 90 % tail current grows with C: 4.3 to 6.0 ns before the filter
*      (about 1.5 pF), 14.9 ns at ff_cold to 22.0 ns at ss_cold with it (bias bench ten_ns), so the
*      filter adds 10.6 to 17.1 ns, inside the plan's 20 ns for a tail-gate filter (architecture,
*      start-up). The first CT, 800 um2 (7.5 pF in all, 45.5 dB, 0.084 nA/rtHz at tt), added up to
*      27 ns (ten_ns 32.1 ns at ss_cold). The start-up follows (startup bench t90, EN to 90 % of the
*      final amplitude: 12 to 15 ns before the filter; with it 23.3 ns at tt, 17.2 (ff_cold) to
*      29.7 ns (ss_hot), against 150 ns).
XRT TD TAILG VSS sky130_fd_pr__res_high_po W=0.35 L=4000
XCT VSS TAILG VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=5.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* ---- bypass across RT: a transmission gate, on while EN is low and for the window after EN rises.
*      XBN (nfet, gate BYP, W = 2) passes TAILG's low voltages at the start of the charge; XBP
*      (pfet_01v8_lvt, gate BYPB) passes the high end, where the nfet's body-biased Vgs (VDD - 1.0 V)
*      leaves it nearly off. XBP W = 32 (four 8 um fingers, L = 0.35, the lvt's least): about 0.4 kOhm
*      at Vsg 1 V (by hand), which with the diode's 1/gm (0.5 kOhm) settles TAILG on TD within a few ns
*      once the charge is done, so that TAILG has settled before the bypass opens (tail within 0.04 %
*      of its DC current 15 ns before the opening: bias bench tail_preopen_pct, -0.038 % at
*      ss_hot_rclow to +0.019 % at ff_cold). With XBP W = 8 (and the first CT) the time constant was
*      about 12 ns and the tail still 0.3 % low at the opening (scratch transient at tt). XBN W = 4
*      left a step of -0.26 % (trim 4) to -0.42 % (trim 0) at ff_cold, where VDD = 1.98 V gives the
*      nfet channel charge to inject; W = 2 leaves -0.12 and -0.20 % (scratch transients, five
*      corners). XBD: a dummy pfet of half XBP's width with source and drain on TAILG, gated by BYP (the
*      complement of XBP's gate): when the bypass opens it takes up the half of XBP's channel charge and
*      the gate overlap that would land on TAILG.
*      The step left on TAILG by the opening (bias bench tailg_step_mv and tail_step_pct, trim 4, 30 ns
*      after the opening against 15 ns before): +0.28 mV, +0.12 % of the tail current at tt; -0.23 mV,
*      -0.12 % (ff_cold) to +0.66 mV, +0.23 % (ss_hot_rclow); at trims 0 and 7 -0.20 to +0.23 %, and
*      during the edges the tail current moves 0.8 to 1.9 % for a few ns (scratch transients of this
*      bench's circuit, five corners, trims 0, 4 and 7). The step decays through RT with the filter's
*      time constant, 19.0 us at tt, 16.3 (ss_hot_rclow) to 21.9 us (ff_cold) (tailg_tau_us): the
*      worst 0.23 % is under 0.01 % after 3.1 time constants, about 50 us.
XBN TD BYP TAILG VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP TD BYPB TAILG VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XBD TAILG BYP TAILG VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* ---- bypass timer: EN_ON charges ED through RD (res_high_po, 370 um of W = 0.35: about 370 kOhm) into
*      CD (MIM 15 x 15 um, about 0.5 pF), tau about 0.18 us; the first inverter's threshold (about VDD/2)
*      ends the window at 0.6 to 0.7 tau. XRS resets ED at once when EN falls (EN_OFF), so that the
*      bypass is on again within a few ns and a restart after a short off-phase gets the whole window.
*      Window, EN's 50 % point to BYP falling through VDD/2 (bias bench bypass_open_ns): 119 ns at tt,
*      103 (ss_hot_rclow), 110 (ff_cold), 132 (ss_hot), 148 ns (ss_cold). With the bypass held on, the
*      tail is within 0.08 % of its DC current 70 ns after EN at trims 0, 4 and 7 at ss_hot_rclow and
*      ss_cold (scratch transients of this bench's circuit); what remains (0.02 to 0.05 % at 95 ns) is
*      VCP and PG settling, as in the unfiltered block. The first timer (RD 300 um: 84 to 121 ns), with
*      the first CT, opened at trim 0, ss_hot_rclow with the tail 0.43 % low.
*      The resistor and MIM corners move it together (res low and cap low the shortest). Three inverters:
*      the first (nfet 0.42, pfet 0.84 um) squares ED's slow ramp, the next two (1 and 2 um) drive BYPB
*      (XBP, about 0.1 pF of gate) and BYP (XBN and XBD) with sharp edges.
XRD EN_ON ED VSS sky130_fd_pr__res_high_po W=0.35 L=370
XCD ED VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XRS ED EN_OFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 BYPS ED VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3 BYPS ED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4 BYPB BYPS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN4 BYPB BYPS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP5 BYP BYPB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN5 BYP BYPB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
*      0.8 pF of MIM holds it against RF coupled from the bank (tau 64 ns). A band step that turns bit 2
*      off pulls VMID to near VSS for about 100 ns (its four units' switch nodes charge from it; review
*      finding L7, band-step bench at ss_hot). A 21 pF hold capacitor and a higher VMID were tried and
*      made the worst step's dip no better (docs/design-notes.md, mode changes item 1).
XWSM SM VSS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPM AM PG SM VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCM VMID VCP AM VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRM VMID VSS VSS sky130_fd_pr__res_high_po W=0.69 L=166
XCM VMID VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* ---- VBV: one finger (11.25 uA, always on) into res_high_po to VSS; 0.8 pF of MIM (tau 18 ns).
XWSV SV VSS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPV AV PG SV VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCV VBV VCP AV VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VBV SETTING: VBV = I x R, I = 11.6 uA at tt (one finger). L = 31.8 um of W = 0.69 um is 15.6 kOhm:
* VBV 0.181 V at tt (0.156 ss_hot_rclow, 0.191 ss_cold, 0.207 ff_cold: bias bench). It was 0.28 V
* (L = 50.1) until the model bench showed the band overlap at 19.4% (ff_cold) and 19.5% (ss_cold)
* against the specification's 20%: cold, the varactors' C-V step sits near VTUNE 1.2 V and the 1.6 V
* end is not flat. 0.18 V moves the step about 0.1 V down at every corner (overlap 23.2% at ff_cold,
* 23.6% at ss_cold; docs/design-notes.md, model item 4). The price: with VTUNE at VDD (a PLL out of
* lock) the varactors' |Vgs| rises by the same 0.1 V (R12; the peakv bench reports it). ip/varactor.spice
* allows 0.1 to 0.3 V. Retune this line only: R = VBV / 11.6 uA, L = (R - 410) x 0.689 / 325 - 0.247 um
* (410 Ohm of head); keep VBV below about 1.0 V (the cascode's headroom at ss_cold). Res corners move
* VBV by about +-15 %.
XRV VBV VSS VSS sky130_fd_pr__res_high_po W=0.69 L=31.8
XCV VBV VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* ---- VNW: the varactors' n-well (review M4), VDD through an RC low-pass. On VDD by its own tap, the
*      well carried every supply move to the frequency through the body effect and through the gates'
*      capacitance to it: a VDD step that moved only the n-well read 105 MHz/V at code 0, VTUNE 0.9 V,
*      tt, of the 236 MHz/V at 1 MHz (scratch split run on signoff's netlist). Here the well follows VDD
*      below the filter's corner (the C-V, the band and the static pushing as before) and holds still
*      above it: |df/dVDD| at 1 MHz 134.9 (code 0) and 82.0 MHz/V (code 4) at tt against 235.7 and
*      146.2, 40 to 48 % less at every corner and both codes (`signoff sim signoff/giltune.toml supply
*      --corner C`, benches/supply.spice lists them).
*      XRNW: res_high_po, 4000 um of W = 0.35 (XRT's geometry, whose 4kT/R noise the bias bench checks,
*      rfilt_noise_ratio; drawn as straight segments joined by metal): 3.98 MOhm at tt, 3.44 (res low)
*      to 4.56 MOhm (res high). With the capacitance it sets the corner: 1.45 kHz at tt, 1.17 (ff_cold)
*      to 2.38 kHz (ss_hot_rclow) with the core's well (supply bench well_corner_c0_khz). With the well's
*      leakage it sets the DC drop: 0.27 mV at tt, 3.96 mV at 105 C (ss_hot, ss_hot_rclow; the
*      varactors' p+ junctions as the kit models them, supply bench vnw_drop_c0_mv), and about 1.2 mV
*      more at 105 C from the n-well's junction to the substrate, which the extraction does not hold
*      (0.36 nA: the kit's ps2nw diode on the two wells' 6500 um2 and 500 um of edge, scratch op at
*      ss_hot). At VDD 1.62 V and VTUNE 1.6 V the varactors' p+ junctions keep at least 17.8 mV of
*      reverse bias in oscillation (band bench vnw_vtune_min_mv, ss_hot and ss_hot_rclow), 16.6 mV with
*      that 1.2 mV. A larger R would lower the corner and raise the drop in proportion.
*      Its noise: at 1 MHz its noise current sees the well's capacitance, 0.38 nV/rtHz at tt (0.32 to
*      0.46 over the corners; supply bench .noise, vnw_noise_rnw_c0_nv_rthz; for a given C it falls as
*      1/sqrt(R)), which reaches the frequency by the well's fast sensitivity, 104 MHz/V at code 0, tt
*      (the body effect and the gates following the well by 0.28; sw_fast_c0_mhz_per_v): -151.0 dBc/Hz
*      at 1 MHz at tt, -149.8 at worst (ss_hot), 37 dB under the oscillator's -114 (0.02 % of its noise
*      power; supply bench pn_vnw_c0_dbc; code 4 -154 to -160).
*      XCNW: nfet_01v8 gate capacitor, 2560 um2 (W = 320, L = 8, nf = 32: CF1's 10 um fingers), about
*      20 pF in inversion at VNW (|Vgs| = VDD, at most 1.98 V: the thin oxide's rating plus 10 %, the
*      peakv row's bound); the core's well (the varactors' wells, their p+ junctions and gate wiring)
*      adds about 7 pF (27 pF in all at tt, from the corner). Its size sets how still the well holds
*      above the corner: the gates pull the well through their 0.6 pF of wiring a side and the
*      varactors' depletion capacitance, VTUNE through the p+ junctions and channels, so the well
*      follows a VDD step by 4.5 % and a VTUNE step by 17 % (tt). That leaves about 5 MHz/V of the
*      well's path in df/dVDD at 1 MHz at code 0 (3.5 % of it), and takes the AC tuning gain above the
*      gates' corner at code 0 from 217 to 199 MHz/V at tt (the static 286 MHz/V unchanged). Twice the
*      area would about halve both, for another 2560 um2 of the bias block's layout.
*      XBNW: the bypass, pfet_01v8_lvt W = 8, L = 0.35 (one 8 um finger, the lvt's least L), on while
*      EN is low (gate EN_ON): VNW is then VDD with no drop, and at power-up with EN low it pulls the
*      well up with VDD, so that a VTUNE at VDD cannot forward-bias the varactors' p+ junctions in their
*      well (latch-up care). lvt so that it conducts from VDD of about 0.45 V: in a 1 us ramp VDD - VNW
*      is at most 438 mV (VDD below 1 V), at most 78 mV once VDD is above 1 V and 25 mV at the ramp's
*      end at tt (bias bench vnw_pu_lag_*; over the corners 405 to 631, 69 to 213 and 21 to 31 mV, the
*      most at ss_cold, where the lvt's threshold is highest); W = 2 left 564, 481 and 124 mV at tt
*      (scratch run, bias block alone). With EN high at power-up only XRNW charges the well: 1.21 to
*      1.46 V below VDD at the ramp's end, hardly less 2 us later (vnw_pu_en_high_*; the filter's time
*      constant is 0.1 ms), so EN must stay low while VDD ramps (the start-up reading's DC point has it
*      low). When EN rises the opening bypass moves the well by 1.5 mV at most and leaves it 0.5 to
*      0.6 mV above VDD, which decays through XRNW (scratch transient, bias block alone, tt, ss_hot,
*      ff_cold). Off, its subthreshold conductance lies beside XRNW: at 105 C it takes the corner from
*      1.7 to 2.6 kHz (bias block alone, scratch AC run at ss_hot). Its drain is p+ at VNW in its own
*      well at VDD: reverse biased by the drop.
XRNW VDD VNW VSS sky130_fd_pr__res_high_po W=0.35 L=4000
XCNW VSS VNW VSS VSS sky130_fd_pr__nfet_01v8 W=320 L=8 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
XBNW VNW EN_ON VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bias
