bias block gm/ID tables: the finger of each device of ip/bias.spice and ip/buffer.spice against |Vgs|
* sizing/nfet_gmid.spice sweeps nfet_01v8 only, at L <= 1 um; the bias mirrors need long nfets and pfets.
* Each device here is one finger (nf = 1) of the width that the blocks use, so that the table does not
* depend on how ngspice picks a model bin: with nf = 1, W/nf = W, and the kit's hsa mode (which bins by
* W/nf, as the sign-off runs do) and the default mode (which bins by total W) give the same numbers.
* pfet_01v8 is swept only to show why it is not used: at L >= 0.5 um its |Vth| is about 1.0 V at tt and
* 1.1 V at ss_cold, which leaves no headroom under 1.62 V; pfet_01v8_lvt is used instead.
* |Vds| = 0.6 V, Vsb = 0, gate swept. Run: python3 sizing/run.py sizing/bias.spice tt ss_hot (and
* ss_cold ff_cold); each table is printed into sizing/out/CORNER/bias.log: |Vgs| (V), gm/ID (1/V),
* ID/W (uA/um), gm/gds.
VGN gn 0 0.6
VDN dn 0 0.6
VGP gp 0 -0.6
VDP dp 0 -0.6
* reference diode, intermediate and VCP sinks (1 um fingers)
XN4 dn gn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* BUFB diode and the buffer's tail (2 um fingers)
XN05 dn gn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* buffer pair (5 um fingers)
XN015 dn gn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pfet mirror devices (8 um fingers)
XL1 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pfet cascodes (8 um fingers)
XL05 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* standard-Vth pfet, for comparison only
XP05 dp gp 0 0 sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.control
set num_threads=1
set width=160
save v(gn) v(gp)
save @m.xn4.msky130_fd_pr__nfet_01v8[id] @m.xn4.msky130_fd_pr__nfet_01v8[gm] @m.xn4.msky130_fd_pr__nfet_01v8[gds]
save @m.xn05.msky130_fd_pr__nfet_01v8[id] @m.xn05.msky130_fd_pr__nfet_01v8[gm] @m.xn05.msky130_fd_pr__nfet_01v8[gds]
save @m.xn015.msky130_fd_pr__nfet_01v8[id] @m.xn015.msky130_fd_pr__nfet_01v8[gm] @m.xn015.msky130_fd_pr__nfet_01v8[gds]
save @m.xl1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xl1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xl1.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xl05.msky130_fd_pr__pfet_01v8_lvt[id] @m.xl05.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xl05.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xp05.msky130_fd_pr__pfet_01v8[id] @m.xp05.msky130_fd_pr__pfet_01v8[gm] @m.xp05.msky130_fd_pr__pfet_01v8[gds]
dc VGN 0.4 1.2 0.02
let vgs = abs(v(gn))
let xn4_gmid = abs(@m.xn4.msky130_fd_pr__nfet_01v8[gm] / @m.xn4.msky130_fd_pr__nfet_01v8[id])
let xn4_jd = abs(1e6 * @m.xn4.msky130_fd_pr__nfet_01v8[id] / 1)
let xn4_av = abs(@m.xn4.msky130_fd_pr__nfet_01v8[gm] / @m.xn4.msky130_fd_pr__nfet_01v8[gds])
echo "nfet_01v8 W = 1 um L = 4 um nf = 1, |Vds| 0.6 V: |Vgs|, gm/ID, ID/W (uA/um), gm/gds"
print vgs xn4_gmid xn4_jd xn4_av
let xn05_gmid = abs(@m.xn05.msky130_fd_pr__nfet_01v8[gm] / @m.xn05.msky130_fd_pr__nfet_01v8[id])
let xn05_jd = abs(1e6 * @m.xn05.msky130_fd_pr__nfet_01v8[id] / 2)
let xn05_av = abs(@m.xn05.msky130_fd_pr__nfet_01v8[gm] / @m.xn05.msky130_fd_pr__nfet_01v8[gds])
echo "nfet_01v8 W = 2 um L = 0.5 um nf = 1, |Vds| 0.6 V: |Vgs|, gm/ID, ID/W (uA/um), gm/gds"
print vgs xn05_gmid xn05_jd xn05_av
let xn015_gmid = abs(@m.xn015.msky130_fd_pr__nfet_01v8[gm] / @m.xn015.msky130_fd_pr__nfet_01v8[id])
let xn015_jd = abs(1e6 * @m.xn015.msky130_fd_pr__nfet_01v8[id] / 5)
let xn015_av = abs(@m.xn015.msky130_fd_pr__nfet_01v8[gm] / @m.xn015.msky130_fd_pr__nfet_01v8[gds])
echo "nfet_01v8 W = 5 um L = 0.15 um nf = 1, |Vds| 0.6 V: |Vgs|, gm/ID, ID/W (uA/um), gm/gds"
print vgs xn015_gmid xn015_jd xn015_av
dc VGP -0.4 -1.4 -0.02
let vgs = abs(-v(gp))
let xl1_gmid = abs(@m.xl1.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xl1.msky130_fd_pr__pfet_01v8_lvt[id])
let xl1_jd = abs(1e6 * @m.xl1.msky130_fd_pr__pfet_01v8_lvt[id] / 8)
let xl1_av = abs(@m.xl1.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xl1.msky130_fd_pr__pfet_01v8_lvt[gds])
echo "pfet_01v8_lvt W = 8 um L = 1 um nf = 1, |Vds| 0.6 V: |Vgs|, gm/ID, ID/W (uA/um), gm/gds"
print vgs xl1_gmid xl1_jd xl1_av
let xl05_gmid = abs(@m.xl05.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xl05.msky130_fd_pr__pfet_01v8_lvt[id])
let xl05_jd = abs(1e6 * @m.xl05.msky130_fd_pr__pfet_01v8_lvt[id] / 8)
let xl05_av = abs(@m.xl05.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xl05.msky130_fd_pr__pfet_01v8_lvt[gds])
echo "pfet_01v8_lvt W = 8 um L = 0.5 um nf = 1, |Vds| 0.6 V: |Vgs|, gm/ID, ID/W (uA/um), gm/gds"
print vgs xl05_gmid xl05_jd xl05_av
let xp05_gmid = abs(@m.xp05.msky130_fd_pr__pfet_01v8[gm] / @m.xp05.msky130_fd_pr__pfet_01v8[id])
let xp05_jd = abs(1e6 * @m.xp05.msky130_fd_pr__pfet_01v8[id] / 8)
let xp05_av = abs(@m.xp05.msky130_fd_pr__pfet_01v8[gm] / @m.xp05.msky130_fd_pr__pfet_01v8[gds])
echo "pfet_01v8 W = 8 um L = 0.5 um nf = 1, |Vds| 0.6 V: |Vgs|, gm/ID, ID/W (uA/um), gm/gds"
print vgs xp05_gmid xp05_jd xp05_av
.endc
.end
