Giltune varactor bench: per-side C-V, Q and C-V step of the varactor pair alone, AC at 2.0 and 2.4 GHz
* The varactor block (ip/varactor.spice) alone, fed from ideal sources: the tank nodes at the corner's
* vdd in DC (as the coil's centre tap holds them), driven in antiphase with AC 1 V each, so that the
* current of VTP over 1 V is the per-side admittance (half circuit): C = Im(Y)/w, Q = Im(Y)/Re(Y).
* VTUNE is swept from 0.2 to 1.6 V in 0.05 V steps; VBV at 0.18 V, the bias block's nominal at tt
* (ip/bias.spice, XRV; a fixed voltage that moves about +-15% with the resistor corner).
* Prints, per side and small-signal:
*   c_min_pf, c_max_pf, swing_pf: C at 2.4 GHz over VTUNE 0.2 to 1.6 V;
*   q_min, q_min_2g0: least Q at 2.4 and 2.0 GHz, the kit's quasi-static model as every bench has it;
*   q_nqs_min: least Q at 2.4 GHz with acnqsmod = 1 set on the varactor rows by altermod, for the
*     channel's charge-relaxation resistance that the kit's model leaves out (an estimate, labelled so);
*   step_v: VTUNE where C crosses the middle of c_min and c_max; monotonic: 1 when C rises at every
*     step; end_slope_pct: the steeper of the C-V's slopes over its first and last 0.05 V as a share
*     of its steepest (R11: both ends saturated);
*   c_gate_min_pf: the gate node's capacitance at 1 MHz and VTUNE 0.2 V, its least (R8);
*   vgs_max_v: the largest |Vgs| (= |Vgd|) of a varactor over a 2.1 GHz transient with 0.8 V a node
*     (ff_cold, trim 7: R12) at VTUNE 1.6 V, the gate charge as the operating point leaves it.
* Every figure is checked before it is printed; one that cannot be computed prints an Error line,
* which voids the run.
.include ../ip/varactor.spice

VDD vdd 0 {vdd}
VBV vbv 0 0.18
* Block under AC test
VTP tp 0 dc {vdd} ac 1
VTN tn 0 dc {vdd} ac 1 180
VTUNE vt 0 0.2
XDUT tp tn vt vbv vdd 0 varactor
* Gate-node probe: a second copy with its tank nodes held at vdd, an AC current into its gate node
VTG tg 0 {vdd}
XG tg tg vt vbv vdd 0 varactor
IGP 0 xg.gp dc 0 ac 0
* Large-signal copy for R12: 0.8 V a node at 2.1 GHz in antiphase, VTUNE at 1.6 V
VSP sp 0 dc {vdd} sin({vdd} 0.8 2.1e9 0 0 0)
VSN sn 0 dc {vdd} sin({vdd} 0.8 2.1e9 0 0 180)
VTT vtt 0 1.6
XT sp sn vtt vbv vdd 0 varactor

.control
set num_threads=1
let wb = 2*pi*2.4e9
let vt = 0.2 + 0.05*vector(29)
let c24 = vector(29)*0
let q24 = vector(29)*0
let q20 = vector(29)*0
let qn24 = vector(29)*0
let idx = 0
foreach v 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6
  alter VTUNE dc = $v
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    altermod xdut.xvp$i:pshort_model.32 acnqsmod=0
    altermod xdut.xvn$i:pshort_model.32 acnqsmod=0
  end
  ac lin 3 2.0e9 2.4e9
  let y = -i(VTP)
  let cb = imag(y[2])/const.wb*1e12
  let qb = imag(y[2])/real(y[2])
  let qa = imag(y[0])/real(y[0])
  set scb = "$&cb"
  set sqb = "$&qb"
  set sqa = "$&qa"
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    altermod xdut.xvp$i:pshort_model.32 acnqsmod=1
    altermod xdut.xvn$i:pshort_model.32 acnqsmod=1
  end
  ac lin 3 2.0e9 2.4e9
  let y = -i(VTP)
  let qn = imag(y[2])/real(y[2])
  set sqn = "$&qn"
  setplot const
  let c24[idx] = $scb
  let q24[idx] = $sqb
  let q20[idx] = $sqa
  let qn24[idx] = $sqn
  let idx = idx + 1
end
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  altermod xdut.xvp$i:pshort_model.32 acnqsmod=0
  altermod xdut.xvn$i:pshort_model.32 acnqsmod=0
end

* gate node at VTUNE 0.2 V, 1 MHz
alter VTUNE dc = 0.2
alter IGP ac = 1
ac lin 3 0.9e6 1.1e6
let zg = v(xg.gp)
let cg = imag(1/zg[1])/(2*pi*frequency[1])*1e12
set scg = "$&cg"
alter IGP ac = 0

* R12: 0.8 V a node, VTUNE 1.6 V; 12 periods, the last 6 measured
tran 4p 5.7n 2.85n
let vgsp = v(vtt) - v(xt.gp)
let vgsn = v(vtt) - v(xt.gn)
let vgm = vecmax(vgsp)
let vgn = vecmax(vgsn)
if vgn > vgm
  let vgm = vgn
end
set svg = "$&vgm"

setplot const
let c_min = vecmin(c24)
let c_max = vecmax(c24)
let swing = c_max - c_min
let q_min = vecmin(q24)
let q_min2 = vecmin(q20)
let q_nqs = vecmin(qn24)
let dc = c24[1,28] - c24[0,27]
let mono = 0
if vecmin(dc) > 0
  let mono = 1
end
let endsl = c24[1] - c24[0]
if c24[28] - c24[27] > endsl
  let endsl = c24[28] - c24[27]
end
let endpct = 100*endsl/vecmax(dc)
let mid = (c_min + c_max)/2
let step = -1
let k = 1
while k < 29
  if (c24[k] >= mid) & (c24[k-1] < mid)
    let step = vt[k-1] + 0.05*(mid - c24[k-1])/(c24[k] - c24[k-1])
  end
  let k = k + 1
end
let c_gate = $scg
let vgs_max = $svg

* checks: a figure that cannot be computed stops the run here
if (c_min > 0.05) & (c_max < 20) & (swing > 0)
  echo "c_min_pf = $&c_min"
  echo "c_max_pf = $&c_max"
  echo "swing_pf = $&swing"
else
  echo "Error: C-V not computed (c_min $&c_min, c_max $&c_max)"
end
if (q_min > 0) & (q_min < 1e6) & (q_min2 > 0) & (q_min2 < 1e6)
  echo "q_min = $&q_min"
  echo "q_min_2g0 = $&q_min2"
else
  echo "Error: Q not computed (q_min $&q_min, q_min_2g0 $&q_min2)"
end
if (q_nqs > 0) & (q_nqs < 1e6)
  echo "q_nqs_min = $&q_nqs"
else
  echo "Error: NQS Q not computed ($&q_nqs)"
end
if (step > 0.2) & (step < 1.6)
  echo "step_v = $&step"
else
  echo "Error: no C-V step found between VTUNE 0.2 and 1.6 V"
end
echo "monotonic = $&mono"
if (endpct >= 0) & (endpct <= 100)
  echo "end_slope_pct = $&endpct"
else
  echo "Error: end slopes of the C-V not computed"
end
if (c_gate > 0.1) & (c_gate < 50)
  echo "c_gate_min_pf = $&c_gate"
else
  echo "Error: gate-node capacitance not computed ($&c_gate)"
end
if (vgs_max > 0.5) & (vgs_max < 5)
  echo "vgs_max_v = $&vgs_max"
else
  echo "Error: varactor |Vgs| not computed ($&vgs_max)"
end
.endc
.end
