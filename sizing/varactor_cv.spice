pfet_01v8 inversion-mode varactor C-V: n-well at VDD, source and drain swept, gate fixed
* One gate finger of W = 2 um (nf = 1: the bin is that of the varactor's 2 um fingers whether or not
* ngspice bins on W/nf) at L = 0.15 um with its gate at VBV's nominal 0.2 V (a) and at the ends of
* its allowed range, 0.1 V (b) and 0.3 V (c); and one finger at L = 0.5 um, gate at 0.2 V (d), to
* show what a longer channel costs. Source and drain (VTUNE) are swept from 0 to 1.98 V; the n-well
* sits at the corner's vdd (R1). At each point an AC run at 2.4 GHz drives the gates: C = Im(Y)/w and
* Q = Im(Y)/Re(Y), first with the kit's quasi-static model (acnqsmod = 0, no channel resistance in
* AC), then with acnqsmod = 1 set on the same bins by altermod, whose charge-relaxation channel
* resistance gives the Q that is designed to. The quasi-static Q here is that of one finger with the
* kit's 50 Ohm body network to itself (rbodymod = 1 gives every instance 50 Ohm whatever its size):
* the block's rows show their own in benches/varactor.spice.
* Junction areas per finger as in a many-finger device (shared diffusions): ad = as = 2 * 0.29 / 2,
* pd = ps = 2 + 0.29. The kit's models and the corner come from sizing/corners.py (sizing/run.py);
* sizing/varactor_cv.py turns the data into sizing/varactor_cv_CORNER.csv and docs/plots/varactor_cv.png.
VNW nw 0 {vdd}
VT t 0 0.9
VGA ga 0 0.2 ac 1
VGB gb 0 0.1 ac 1
VGC gc 0 0.3 ac 1
VGD gd 0 0.2 ac 1
XA t ga t nw sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XB t gb t nw sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XC t gc t nw sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XD t gd t nw sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.control
set num_threads=1
* bins: W = 2 um -> wmin 1 um; L = 0.15 -> pshort_model.32, L = 0.5 -> pshort_model.29 (the bins ngspice picks in the hsa mode that sizing/run.py sets, as the benches run)
echo "vtune_v c_a_ff q_a_qs q_a_nqs c_b_ff q_b_qs q_b_nqs c_c_ff q_c_qs q_c_nqs c_d_ff q_d_qs q_d_nqs" > varactor_cv.dat
let wr = 2*pi*2.4e9
foreach vt 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7 1.75 1.8 1.85 1.9 1.95 1.98
  alter VT dc = $vt
  altermod xa:pshort_model.32 acnqsmod=0
  altermod xb:pshort_model.32 acnqsmod=0
  altermod xc:pshort_model.32 acnqsmod=0
  altermod xd:pshort_model.29 acnqsmod=0
  ac lin 3 2.3e9 2.4e9
  foreach x a b c d
    let y = -i(vg$x)
    let c = imag(y[2])/const.wr*1e15
    let q = imag(y[2])/real(y[2])
    set c$x = "$&c"
    set q$x = "$&q"
  end
  altermod xa:pshort_model.32 acnqsmod=1
  altermod xb:pshort_model.32 acnqsmod=1
  altermod xc:pshort_model.32 acnqsmod=1
  altermod xd:pshort_model.29 acnqsmod=1
  ac lin 3 2.3e9 2.4e9
  foreach x a b c d
    let y = -i(vg$x)
    let q = imag(y[2])/real(y[2])
    set n$x = "$&q"
  end
  echo "$vt $ca $qa $na $cb $qb $nb $cc $qc $nc $cd $qd $nd" >> varactor_cv.dat
end
.endc
.end
