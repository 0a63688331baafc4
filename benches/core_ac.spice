Giltune core bench: the drawn core alone, its capacitance and Q a side at the band's extreme points
* The core (ip/core.spice; its extraction where signoff/core.toml simulates the layout) fed from ideal
* sources: the tank nodes at the corner's vdd in DC (as the coil's centre tap holds them), driven in
* antiphase with AC 1 V each, so that the current of VTP over 1 V is the per-side admittance (half
* circuit): C = Im(Y)/w, Q = Im(Y)/Re(Y). The tail off (TAILG at 0 V, as EN low holds it), VBV at
* 0.18 V and VMID at 0.9 V (the bias block's levels at tt), SWk at vdd or 0 and SWBk its complement;
* VNW, the varactors' n-well, at vdd (the bias block's filtered VDD, whose DC drop is under a millivolt
* at 27 C).
* Band code 0 at VTUNE 0.2 V (the top of the band, least capacitance) at 2.8 GHz and code 7 at VTUNE
* 1.6 V (the bottom, most capacitance and loss) at 2.0 GHz. Prints c_top_pf, q_top, c_bottom_pf,
* q_bottom; a figure that cannot be computed prints an Error line, which voids the run.
VDD vdd 0 {vdd}
VMID vmid 0 0.9
VBV vbv 0 0.18
VTG tailg 0 0
VTP tp 0 dc {vdd} ac 1
VTN tn 0 dc {vdd} ac 1 180
VTU vtune 0 0.2
VSW2 sw2 0 0
VSW1 sw1 0 0
VSW0 sw0 0 0
VSWB2 swb2 0 {vdd}
VSWB1 swb1 0 {vdd}
VSWB0 swb0 0 {vdd}
XC tp tn tailg vtune vbv vmid sw2 sw1 sw0 swb2 swb1 swb0 vdd 0 core
.control
set num_threads=1
op
let vdv = v(vdd)
set svd = "$&vdv"
* Code 0 at VTUNE 0.2 V, 2.8 GHz
ac lin 1 2.8g 2.8g
let yt = -i(vtp)
let ct = imag(yt) / (2 * pi * 2.8e9) * 1e12
let qt = imag(yt) / real(yt)
set sct = "$&ct"
set sqt = "$&qt"
* Code 7 at VTUNE 1.6 V, 2.0 GHz
alter vtu dc = 1.6
alter vsw2 dc = $svd
alter vsw1 dc = $svd
alter vsw0 dc = $svd
alter vswb2 dc = 0
alter vswb1 dc = 0
alter vswb0 dc = 0
ac lin 1 2.0g 2.0g
let yb = -i(vtp)
let cb = imag(yb) / (2 * pi * 2.0e9) * 1e12
let qb = imag(yb) / real(yb)
set scb = "$&cb"
set sqb = "$&qb"
setplot const
let c_top_pf = $sct
let q_top = $sqt
let c_bottom_pf = $scb
let q_bottom = $sqb
if (c_top_pf > 0) & (c_bottom_pf > c_top_pf) & (q_top > 0) & (q_bottom > 0)
  print c_top_pf q_top c_bottom_pf q_bottom
else
  echo "Error: the core's admittance is not a lossy capacitance at one of the two points"
end
.endc
.end
