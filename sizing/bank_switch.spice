nfet_01v8 bank switch: on-resistance and off-state node capacitance per um of width, L = 0.15 um
* One finger of W = 4 um (nf = 1: the bin is that of the switch's 4 um fingers whether or not ngspice
* bins on W/nf), junction areas per finger as in a many-finger device (shared diffusions):
* ad = as = 4 * 0.29 / 2 = 0.58, pd = ps = 4 + 0.29 = 4.29.
* On: gate at the corner's vdd (SWk high), drain and source at 0 V (pulled to VSS, R2): ron_w_ohm_um is
* 1/gds at Vds = 0 times W. Off: gate at 0 V, drain and source at VMID = 0.9 V driven in antiphase at
* 2.0 GHz, as the tank drives them: coff_ff_per_um = (Cdb + Cgd + 2 Cds) / W, the capacitance that one
* switch node puts in series with its unit's MIM. The kit's models and the corner come from
* sizing/corners.py (sizing/run.py); the figures land in sizing/out/CORNER/bank_switch.log.
VGON gon 0 {vdd}
VDON don 0 0
XON don gon 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
VDOF dof 0 0.9 ac 1
VSOF sof 0 0.9 ac 1 180
XOF dof 0 sof 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
.control
set num_threads=1
op
let ron_w = 4/@m.xon.msky130_fd_pr__nfet_01v8[gds]
ac lin 1 2e9 2e9
let coff = imag(-i(VDOF))/(2*pi*2e9)/4*1e15
echo "ron_w_ohm_um = $&op1.ron_w"
echo "coff_ff_per_um = $&coff"
.endc
.end
