* Giltune band bank: binary 1:2:4 units of MIM - nfet_01v8 switch - MIM across the tank, and one fixed
* differential MIM. TANKP, TANKN: tank nodes (DC at VDD through the coil's centre tap). SWk high (= VDD)
* puts the units of bit k on; SWBk = not SWk (from ip/ctrl.spice). VMID: about 0.9 V from the bias block,
* a fixed voltage (allowed 0.6 to 1.2 V; it carries no DC current, only leakage). Code 0: every unit off
* (top band); code 7: all on (bottom band).
*
* Budgets (architecture, R2, R7): LSB step 0.32 pF a side; on-state Q >= 40 at 2.0 GHz at ss_hot;
* off/on <= 0.2. Sizing table: sizing/bank_switch.spice (nfet_01v8, L = 0.15, 4 um fingers; figures in
* sizing/out/CORNER/bank_switch.log): ron_w_ohm_um 631 (tt), 1000 (ss_hot), 371 (ff_cold);
* coff_ff_per_um 0.53 (tt), 0.56 (ss_hot), 0.49 (ff_cold).

* One LSB unit, drawn seven times (bit 0 once, bit 1 twice, bit 2 four times: matched units are separate
* instances, never m=). A and B are the switch nodes, M the middle of their bias resistors.
.subckt bank_unit TANKP TANKN VMID SW SWB VSS
* Unit MIMs: 13.7 x 13.7 um cap_mim_m3_1, 2 fF/um2 on (W + 0.15)(L + 0.15) = 0.384 pF (0.337 cap low,
* 0.434 cap high). On, a side carries the MIM (node A sits at the differential virtual ground); off,
* the MIM in series with node A's own Cx (switch 132 um x 0.53 fF/um = 70 fF plus the resistor's), so
* the step is Cm^2/(Cm + Cx) = 0.323 pF and off/on = Cx/(Cm + Cx) = 0.16 (tt). Top plate (c0, capm) on
* the switch node, bottom plate (c1, met3) on the tank, whose capacitance hides the bottom plate's
* parasitic.
XCA A TANKP sky130_fd_pr__cap_mim_m3_1 W=13.7 L=13.7
XCB B TANKN sky130_fd_pr__cap_mim_m3_1 W=13.7 L=13.7
* Switch: nfet_01v8 W = 132 um (33 fingers of 4 um), L = 0.15. On, the gate at the divided level
* 0.971 VDD (below) with A and B at 0 V (R2): Ron = 1000 Ohm um / 132 um = 7.6 Ohm at ss_hot with the
* gate at VDD (sizing/bank_switch_ss_hot.txt), a little more at 0.971 VDD; a side sees Ron/2 in series
* with the MIM:
* Q = 2/(w Ron Cm) = 48 at 2.0 GHz with cap high (0.434 pF), against 40. A wider switch buys Q with
* off/on: both scale with W/Cm, and 132 um keeps off/on <= 0.19 at every corner. Off, A and B sit at
* VMID and swing about +-0.7 V in antiphase at ff_cold, so the lower node stays above 0.2 V: Vgs <=
* -0.2 V and no junction forward bias. Odd nf: drain and source strips alike, A and B matched (ad = as
* = 17 x 4 x 0.29, pd = ps = 2 x 17 x 4.29).
XS A G B VSS sky130_fd_pr__nfet_01v8 W=132 L=0.15 nf=33 ad=19.72 as=19.72 pd=145.86 ps=145.86
* Gate resistor: res_high_po W = 0.35, L = 20 um, about 21 kOhm into the switch's 0.25 pF of gate: a
* 30 MHz corner, so at 2 f0 the gate follows (about three quarters of) the channel's common mode that
* the MIMs couple in from the tank, and keeps that ripple off the SW lines. SW here is the bank's
* divided level SWDk, 2.9% below VDD (see the bank below), so that the on switch's |Vgs|, |Vgd| stay
* under 1.98 V at VDD 1.98 V with the channel dipping 52 mV below VSS at 2 f0 (R12: 2.02 V with the gate
* at VDD and no resistor, 1.99 V with the resistor alone; peakv at every corner). Static: no speed lost.
XRG SW G VSS sky130_fd_pr__res_high_po W=0.35 L=20
* Bias resistors (R2): res_high_po W = 0.35, L = 60 um: 325 Ohm/sq x (L + 0.247)/0.326 + 0.72 kOhm
* = 61 kOhm (52 kOhm at res low), >= 50 kOhm; M is the differential virtual ground, so each node sees
* one resistor, 16 uS. They were 100 um (101 kOhm, 10 uS) until the band-step bench (review finding
* L7) showed a band step's dip of the tank's peak to 0.190 V at ss_hot: a unit's switch nodes move
* between VSS and VMID through them (R x 0.45 pF: 45 ns at 100 um, 27 ns at 60 um), and a unit is lossy
* while they move (docs/design-notes.md, mode changes item 1). The extra 6 uS a node is about 1% of the
* tank's loss at code 0, where all seven units are off. Body on VSS.
XRA A M VSS sky130_fd_pr__res_high_po W=0.35 L=60
XRB B M VSS sky130_fd_pr__res_high_po W=0.35 L=60
* Second level (SWB): M goes to VSS through XPD when the unit is on (SW high, the static divided level,
* so that XPD's gate too stays under 1.98 V while M dips a few mV) and to VMID through XCT
* when it is off (SWB high), so A and B reach VSS or VMID through the resistors with no DC current in
* either state (VMID loads nothing), and no pull-down junction sits on the RF nodes. Both are minimum
* nfet_01v8 (W = 0.42, L = 0.15): they carry only the charge of the unit's nodes on a band change
* (61 kOhm x 0.45 pF = 27 ns). Their junctions sit on M, the virtual ground. XCT passes VMID while VDD
* - Vth(Vsb = 0.9 V) is above it, and by subthreshold the rest of the way, since nothing draws current
* from M.
XPD M SW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT M SWB VMID VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bank_unit

.subckt bank TANKP TANKN VMID SW2 SW1 SW0 SWB2 SWB1 SWB0 VSS
* Bit 0: one unit; bit 1: two; bit 2: four.
XU0 TANKP TANKN VMID SWD0 SWB0 VSS bank_unit
XU1A TANKP TANKN VMID SWD1 SWB1 VSS bank_unit
XU1B TANKP TANKN VMID SWD1 SWB1 VSS bank_unit
XU2A TANKP TANKN VMID SWD2 SWB2 VSS bank_unit
XU2B TANKP TANKN VMID SWD2 SWB2 VSS bank_unit
XU2C TANKP TANKN VMID SWD2 SWB2 VSS bank_unit
XU2D TANKP TANKN VMID SWD2 SWB2 VSS bank_unit
* Switch-gate level (R12): each bit's SW through 59 kOhm (res_high_po W = 0.35, L = 58) over 2.0 MOhm
* (L = 2005) to VSS, one divider a bit, shared by its units (their gates draw no DC): SWDk = 0.971 SWk,
* 57 mV below VDD at 1.98 V, 47 mV at 1.62 V; the least on-state Q stays 46.8 at ss_hot (bank bench,
* before and after). About 1 uA a bit at 1.98 V, drawn only while the bit is on.
XRT0 SW0 SWD0 VSS sky130_fd_pr__res_high_po W=0.35 L=58
XRD0 SWD0 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=2005
XRT1 SW1 SWD1 VSS sky130_fd_pr__res_high_po W=0.35 L=58
XRD1 SWD1 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=2005
XRT2 SW2 SWD2 VSS sky130_fd_pr__res_high_po W=0.35 L=58
XRD2 SWD2 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=2005
* No fixed differential MIM. The first cut carried 0.40 pF across (0.80 pF a side), the lead's tuning
* point for code 0 at VTUNE 0.2 V. The drawn core's wiring adds about 0.9 pF a tank node and the
* varactor's gate wiring 1.3 pF a gate node (signoff extract of the core), which took the top of code 0
* from 2.875 to 2.528 GHz at tt (gm bench, small-signal resonance). With the fixed MIM and the
* varactor's gate MIMs removed it is 2.862 GHz and code 7's bottom 2.122 GHz (signoff sim gm at tt,
* extracted core; 2.894 and 2.142 GHz in oscillation, signoff sim band at tt) against the frequency
* plan's 2.82 and 2.12 GHz (R7) (docs/design-notes.md, layout note 2).
.ends bank
