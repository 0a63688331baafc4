nfet_01v8 gm/ID table: gm/ID, current density, fT and gds against Vgs at the lengths Giltune uses
* Four devices of W = 10 um (nf = 2, 5 um fingers, drain shared in the middle: junction areas by the
* kit's finger convention), one a length, share a gate sweep. Vds = 0.6 V sits
* between the tail's and the buffer's operating drain voltages; Vsb = 0. The kit's models and the
* corner come from sizing/corners.py, which prepends them (sizing/run.py).
.param wd=10
VG g 0 0.6
VD d 0 0.6
XL015 d g 0 0 sky130_fd_pr__nfet_01v8 W={wd} L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XL018 d g 0 0 sky130_fd_pr__nfet_01v8 W={wd} L=0.18 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XL050 d g 0 0 sky130_fd_pr__nfet_01v8 W={wd} L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XL100 d g 0 0 sky130_fd_pr__nfet_01v8 W={wd} L=1.0 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.control
set num_threads=1
save v(g) @m.xl015.msky130_fd_pr__nfet_01v8[id] @m.xl015.msky130_fd_pr__nfet_01v8[gm] @m.xl015.msky130_fd_pr__nfet_01v8[gds] @m.xl015.msky130_fd_pr__nfet_01v8[cgg]
save @m.xl018.msky130_fd_pr__nfet_01v8[id] @m.xl018.msky130_fd_pr__nfet_01v8[gm] @m.xl018.msky130_fd_pr__nfet_01v8[gds] @m.xl018.msky130_fd_pr__nfet_01v8[cgg]
save @m.xl050.msky130_fd_pr__nfet_01v8[id] @m.xl050.msky130_fd_pr__nfet_01v8[gm] @m.xl050.msky130_fd_pr__nfet_01v8[gds] @m.xl050.msky130_fd_pr__nfet_01v8[cgg]
save @m.xl100.msky130_fd_pr__nfet_01v8[id] @m.xl100.msky130_fd_pr__nfet_01v8[gm] @m.xl100.msky130_fd_pr__nfet_01v8[gds] @m.xl100.msky130_fd_pr__nfet_01v8[cgg]
dc VG 0.2 1.4 0.02
set wr_singlescale
set wr_vecnames
wrdata nfet_gmid.dat v(g) @m.xl015.msky130_fd_pr__nfet_01v8[id] @m.xl015.msky130_fd_pr__nfet_01v8[gm] @m.xl015.msky130_fd_pr__nfet_01v8[gds] @m.xl015.msky130_fd_pr__nfet_01v8[cgg] @m.xl018.msky130_fd_pr__nfet_01v8[id] @m.xl018.msky130_fd_pr__nfet_01v8[gm] @m.xl018.msky130_fd_pr__nfet_01v8[gds] @m.xl018.msky130_fd_pr__nfet_01v8[cgg] @m.xl050.msky130_fd_pr__nfet_01v8[id] @m.xl050.msky130_fd_pr__nfet_01v8[gm] @m.xl050.msky130_fd_pr__nfet_01v8[gds] @m.xl050.msky130_fd_pr__nfet_01v8[cgg] @m.xl100.msky130_fd_pr__nfet_01v8[id] @m.xl100.msky130_fd_pr__nfet_01v8[gm] @m.xl100.msky130_fd_pr__nfet_01v8[gds] @m.xl100.msky130_fd_pr__nfet_01v8[cgg]
.endc
.end
