* Giltune pair and tail: the cross-coupled NMOS negative-gm pair on the tank and its tail current source.
* TANKP, TANKN: tank nodes (DC at VDD through the coil's centre tap); TAILG: tail gate from ip/bias.spice.
.subckt pair TANKP TANKN TAILG VSS
* Cross-coupled pair. Budget (R6): (gm - gds)/2 >= 11.5 mS at ss_hot with the tail 10% low, i.e. about
* 25 mS a device at 2.0 mA each. sizing/nfet_gmid_ss_hot.csv, L = 0.15: gm/ID 13.0 /V at 8.4 uA/um and
* 11.5 /V at 13.7 uA/um (Vgs 0.76 and 0.80 V); W = 224 um puts 2.0 mA at 8.9 uA/um, gm/ID about 12.8,
* gm 25.6 mS; gm/gds 26 there, gds about 1 mS. Minimum L for the least capacitance a side (Cgg about
* 0.13 pF at fT 40 GHz, tt). Two separate instances (matched: no m=), 28 fingers of 8 um each,
* junction areas by the kit's finger convention. One instance a device: the kit gives each instance a
* fixed body network (rbodymod = 1), so splitting a device into more instances would lower its junction
* loss in simulation only.
* Gate resistance (review finding L2): the kit's model has none. Drawn as a cross-quad (layout/pair.py),
* each finger's gate contacted at both ends: 48.2 Ohm/sq x 8/(12 x 0.15) = 214 Ohm a finger distributed
* plus 48 Ohm of necks, 28 in parallel 9.4 Ohm, with the bars' contacts 2.1 Ohm and metal 0.8 Ohm: 12.4
* Ohm a device (one end only it would be about 33 Ohm). The benches carry its loss as a shunt a tank node
* (benches/core_wires.spice, from layout/core.py).
XM1 TANKP TANKN CS VSS sky130_fd_pr__nfet_01v8 W=224 L=0.15 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
XM2 TANKN TANKP CS VSS sky130_fd_pr__nfet_01v8 W=224 L=0.15 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
* The layout's dummy fingers (layout/pair.py): one at each end of each of the pair's two diffusion rows,
* 8 um x 0.15 like the pair's, gate and body on VSS, both strips on CS (off, shorted: no current). The
* sign-off LVS keeps a device whose source and drain are shorted but whose gate is not, so they are listed
* here; they load CS with their gate and junction capacitance, as drawn. ad/pd: their four outer strips
* (0.33 x 8 um each); their inner strips are the pair's end sources, counted in XM1/XM2's as.
XMD CS VSS CS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=4 ad=10.56 as=0 pd=34.64 ps=0
* Tail: 40 fingers of 5 um at L = 1, ten times the bias block's TAILG diode (nfet_01v8 W = 20, L = 1,
* nf = 4: the same fingers), so tail = 10 x diode = 0.45 mA x (6 + trim): 4.5 mA at trim 4.
* sizing/nfet_gmid_tt.csv, L = 1.0: gm/ID 4.2 /V at 22.5 uA/um (Vgs 1.03 V), W = 200 um; Vdsat about
* 0.41 V at ss_hot against about 0.9 V at the common source. L = 1 (0.5 in the first cut) for the
* flicker noise of the diode and the tail at 1 MHz: twice the gate area at a lower gm/ID, 5 dB less
* (ip/bias.spice). Low gm/ID also keeps the tail's thermal noise small; gm/gds about 43.
XMT CS TAILG VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=1 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
* Common-source capacitor (R8): >= 2 pF to VSS shorts the tail's noise at 2 f0 and holds the common
* source still. cap_mim_m3_1 at 2 fF/um2: 34 um x 34 um gives 2.33 pF (2.08 pF at cap low).
XCCS CS VSS sky130_fd_pr__cap_mim_m3_1 W=34 L=34
.ends pair
