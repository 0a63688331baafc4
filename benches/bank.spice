Giltune band bank bench: per-side capacitance of every code, LSB step, on-state Q and off/on ratio
* The bank block (ip/bank.spice) alone, fed from ideal sources: tank nodes at the corner's vdd in DC
* (as the coil's centre tap holds them), driven in antiphase with AC 1 V each, so that the current of
* VTP over 1 V is the per-side admittance (half circuit): C = Im(Y)/w, Q = Im(Y)/Re(Y). VMID at 0.9 V;
* SWk at vdd or 0 and SWBk its complement, as ip/ctrl.spice drives them. A single unit (bank_unit) is
* driven the same way beside the bank, on and off.
* Prints, per side: c_code0_pf and c_code7_pf (2.4 GHz), lsb_pf (code 1 less code 0, 2.4 GHz),
* q_on_min (least Q at 2.0 GHz of the unit on and of codes 1 to 7), off_on_ratio (the unit's C off over
* C on, 2.4 GHz), q_off (the unit's Q off, 2.0 GHz: the loss it adds at code 0), and step_err_max_pct
* (the largest departure of a code-to-code step from their mean).
* Every figure is checked before it is printed; one that cannot be computed, or a switch node that is
* not at VSS when on and near VMID when off, prints an Error line, which voids the run.
.include ../ip/bank.spice

VDD vdd 0 {vdd}
VMID vmid 0 0.9
* Bank under test, code set by the SW and SWB sources
VTP tp 0 dc {vdd} ac 1
VTN tn 0 dc {vdd} ac 1 180
VSW2 sw2 0 0
VSW1 sw1 0 0
VSW0 sw0 0 0
VSWB2 swb2 0 {vdd}
VSWB1 swb1 0 {vdd}
VSWB0 swb0 0 {vdd}
XB tp tn vmid sw2 sw1 sw0 swb2 swb1 swb0 0 bank
* One unit alone
VUP up 0 dc {vdd} ac 1
VUN un 0 dc {vdd} ac 1 180
VUS us 0 0
VUSB usb 0 {vdd}
XU up un vmid us usb 0 bank_unit

.control
set num_threads=1
let wb = 2*pi*2.4e9
let cc = vector(8)*0
let qc = vector(8)*0
let idx = 0
op
let vdv = v(vdd)
let vmv = v(vmid)
set svd = "$&vdv"
set svm = "$&vmv"
* Unit off (its SW at 0): C at 2.4 GHz, switch nodes at VMID
ac lin 3 2.0e9 2.4e9
let yu = -i(VUP)
let cu = imag(yu[2])/const.wb*1e12
let qu = imag(yu[0])/real(yu[0])
set scuoff = "$&cu"
set squoff = "$&qu"
* Unit on
alter VUS dc = $svd
alter VUSB dc = 0
op
let va = v(xu.a)
let vb = v(xu.b)
set sva = "$&va"
set svb = "$&vb"
ac lin 3 2.0e9 2.4e9
let yu = -i(VUP)
let cu = imag(yu[2])/const.wb*1e12
let qu = imag(yu[0])/real(yu[0])
set scuon = "$&cu"
set squon = "$&qu"
setplot const
let vdv = $svd
let vmv = $svm
let cuoff = $scuoff
let quoff = $squoff
let cuon = $scuon
let quon = $squon
if (abs($sva) > 0.02) | (abs($svb) > 0.02)
  echo "Error: unit on but its switch nodes are not at VSS ($sva, $svb V)"
end
* Codes 0 to 7
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4) % 2
  let s0 = b0*vdv
  let s1 = b1*vdv
  let s2 = b2*vdv
  let n0 = (1-b0)*vdv
  let n1 = (1-b1)*vdv
  let n2 = (1-b2)*vdv
  alter VSW0 dc = $&s0
  alter VSW1 dc = $&s1
  alter VSW2 dc = $&s2
  alter VSWB0 dc = $&n0
  alter VSWB1 dc = $&n1
  alter VSWB2 dc = $&n2
  op
  let vu0 = v(xb.xu0.a)
  let vu2 = v(xb.xu2d.b)
  set svu0 = "$&vu0"
  set svu2 = "$&vu2"
  ac lin 3 2.0e9 2.4e9
  let y = -i(VTP)
  let c = imag(y[2])/const.wb*1e12
  let q = imag(y[0])/real(y[0])
  set sc = "$&c"
  set sq = "$&q"
  setplot const
  let cc[idx] = $sc
  let qc[idx] = $sq
  if b0 > 0.5
    if abs($svu0) > 0.02
      echo "Error: code $code: bit 0 on but its switch node sits at $svu0 V"
    end
  else
    if abs($svu0 - vmv) > 0.05
      echo "Error: code $code: bit 0 off but its switch node sits at $svu0 V, not near VMID"
    end
  end
  if b2 > 0.5
    if abs($svu2) > 0.02
      echo "Error: code $code: bit 2 on but its switch node sits at $svu2 V"
    end
  else
    if abs($svu2 - vmv) > 0.05
      echo "Error: code $code: bit 2 off but its switch node sits at $svu2 V, not near VMID"
    end
  end
  let idx = idx + 1
end

let lsb = cc[1] - cc[0]
let steps = cc[1,7] - cc[0,6]
let smean = (cc[7] - cc[0])/7
let serr = 100*vecmax(abs(steps - smean))/smean
let qmin = vecmin(qc[1,7])
if quon < qmin
  let qmin = quon
end
let offon = cuoff/cuon

* checks: a figure that cannot be computed stops the run here
let c0 = cc[0]
let c7 = cc[7]
if (cc[0] > 0.1) & (cc[7] > cc[0]) & (cc[7] < 50) & (vecmin(steps) > 0)
  echo "c_code0_pf = $&c0"
  echo "c_code7_pf = $&c7"
else
  echo "Error: code capacitances not computed or not rising with the code"
end
if (lsb > 0.01) & (lsb < 5)
  echo "lsb_pf = $&lsb"
else
  echo "Error: LSB step not computed ($&lsb)"
end
if (serr >= 0) & (serr < 100)
  echo "step_err_max_pct = $&serr"
else
  echo "Error: code steps not computed"
end
if (qmin > 0) & (qmin < 1e6)
  echo "q_on_min = $&qmin"
else
  echo "Error: on-state Q not computed ($&qmin)"
end
if (quoff > 0) & (quoff < 1e6)
  echo "q_off = $&quoff"
else
  echo "Error: off-state Q not computed ($&quoff)"
end
if (offon > 0) & (offon < 1)
  echo "off_on_ratio = $&offon"
else
  echo "Error: off/on ratio not computed ($&offon)"
end
.endc
.end
