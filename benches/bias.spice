Giltune bias bench: tail current, enable, TAILG filter and bypass, reference, VBV, VMID, own current, noise
* The bias block (ip/bias.spice) with the control gates (ip/ctrl.spice) drives a replica of the pair's tail
* (nfet_01v8 W = 200 um, L = 1 um, nf = 40, as in ip/pair.spice) whose drain is held at 0.8 V (about the
* common source's level at ss_hot), so that the tail's own gate load (about 1.2 pF) is on TAILG. IREF
* sinks 20 uA from an ideal source at VDD on a source of its own (its power is not the IP's); the bias
* block has a supply source of its own (VSUP), the gates another (VDDC), so that ibias_ma is the block's
* own current. Every figure is checked before it is printed; a failed check prints 'error:', which
* fails the run, and no stale value is printed.
*   viref_off_v        V(IREF) at the DC point with EN low (R13: a diode voltage, 0.3 to 1.3 V,
*                      judged by the row reference_diode; printed whatever its value)
*   tail_t0_ma, tail_t4_ma, tail_t7_ma   replica tail current at trim 0, 4, 7 with EN high (DC points)
*   tail_err_pct       the worst |I / (0.45 mA x (6 + code)) - 1| of the three, in % (budget 10 %)
*   ten_ns             EN's 50 % point (5.05 ns: EN rises at 5 ns in 100 ps, DC point with EN low) to the
*                      first time the tail current reaches 90 % of its trim-4 DC value (budget 80 ns)
*   bypass_open_ns     the same transient: EN's 50 % point to the TAILG filter's bypass opening (BYP, the
*                      gate of its last-switching devices, falling through VDD/2); the bypass must have
*                      been on from the start (EN low) and open after ten_ns
*   tail_preopen_pct   tail current 15 ns before the opening against its trim-4 DC value, in %: TAILG has
*                      settled through the bypass before it opens
*   tailg_step_mv, tail_step_pct   the step that the opening leaves (charge injection and gate coupling):
*                      V(TAILG) and the tail current 30 ns after the opening against 15 ns before it;
*                      the step then decays through the filter's resistor with tailg_tau_us
*   tailg_filter_db    the filter's attenuation at 1 MHz, -20 log10 |V(TAILG) / V(TD)| (TD: the TAILG
*                      diode's node inside the block), from an AC run at trim 4, EN high (bypass open);
*                      the transfer must be within 0.5 dB of 0 dB at 100 Hz
*   tailg_corner_khz, tailg_tau_us   the same transfer's -3 dB frequency and 1 / (2 pi f) (the time
*                      constant with which a step on TAILG decays)
*   vbv_v, vmid_v      VBV and VMID at trim 4, EN high
*   vbv_dvdd, vmid_dvdd   their slopes against VDD, V/V, from VDD +- 0.1 V (budget 0.1 V/V, R8)
*   ibias_ma           the block's own current from VSUP at trim 4, EN high (budget 1.0 mA at tt: the
*                      plan's 0.3 mA, raised for the tail's noise)
*   tail_noise_na, tail_noise_dbc   the tail's noise current at 1 MHz (nA/rtHz) and against its DC
*                      current (dB/Hz), trim 4, EN high (issue 4 case 2)
*   tail_noise_own_na, tail_noise_tailg_na   of it, the replica tail's own noise and all the rest (what
*                      reaches the tail through TAILG), nA/rtHz; tail_noise_own_flicker_na, the own
*                      noise's flicker part; tail_noise_diode_na, tail_noise_interm_na and
*                      tail_noise_rfilt_na, parts of the rest: the TAILG diode (XMT), the intermediate
*                      nfet (XMNI) and the filter's resistor (XRT); each from ngspice's per-device noise
*                      contributions at the same point
*   vnw_pu_lag_max_mv, vnw_pu_lag_1v_mv, vnw_pu_lag_end_mv   power-up of the varactors' n-well VNW
*                      (review M4), EN low: VSUP, VDDC and VREFS ramp from 0 to VDD in 1 us from every
*                      node at 0 V; the largest VDD - VNW over the ramp, the largest once VDD is above
*                      1 V, and at the ramp's end, mV (what a VTUNE at VDD would put across the
*                      varactors' p+ junctions in their well as forward bias)
*   vnw_pu_en_high_lag_end_mv, vnw_pu_en_high_lag_3us_mv   the same with EN ramping with VDD (the bypass
*                      off): VDD - VNW at the ramp's end and 2 us after it, mV
*   rfilt_mohm         that resistor's value (an equal res_high_po alone, below), MOhm
*   rfilt_noise_ratio  an equal res_high_po (W = 0.35, L = 4000) alone, fed 10 nA: its noise power at
*                      1 kHz over R against an ideal 1 MOhm resistor's over 1 MOhm at the same
*                      temperature (1 when it makes 4kT/R; known traps: a poly resistor's noise is
*                      checked before it is counted)
.include ../ip/bias.spice
.include ../ip/ctrl.spice
.param trim=4 en0=1 vsup={vdd}
VSUP VDD 0 DC {vsup}
VDDC VDDC 0 DC {vsup}
VREFS VDDR 0 DC {vsup}
* IREF's AC 1 drives the AC run of the TAILG filter (the ratio V(TAILG)/V(TD) does not depend on it)
* and is the input that .noise needs; it does not enter the output noise.
IREF VDDR IREF DC 20u AC 1
* trim bits, one source a bit; EN held at en0 x VDD until 5 ns, then to VDD in 100 ps
VT2 TRIM2 0 DC {vsup*floor(trim/4)}
VT1 TRIM1 0 DC {vsup*(floor(trim/2)-2*floor(trim/4))}
VT0 TRIM0 0 DC {vsup*(trim-2*floor(trim/2))}
VEN EN 0 PWL(0 {en0*vsup} 5n {en0*vsup} 5.1n {vsup})
XCTRL VDDC 0 EN 0 0 0 TRIM2 TRIM1 TRIM0 EN_ON EN_OFF SW2 SW1 SW0 SWB2 SWB1 SWB0 TRIM_ON2 TRIM_ON1
+ TRIM_ON0 ctrl
XBIAS VDD 0 IREF EN_ON EN_OFF TRIM_ON2 TRIM_ON1 TRIM_ON0 TAILG BUFB VBV VMID VNW bias
* replica tail: the pair's tail device, drain at 0.8 V
* Its own noise keeps 79 % of the tail's noise power at 1 MHz once TAILG is filtered (tt, this bench:
* tail_noise_own_na against tail_noise_na), 71 % its flicker; the header of ip/bias.spice gives the gate
* area that would halve that flicker (the tail is drawn in the core, not here).
XTAIL DT TAILG 0 0 sky130_fd_pr__nfet_01v8 W=200 L=1 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
* the core's n-well on VNW (the varactors' wells, their junctions and wiring): about 7 pF beside the
* bias block's XCNW (the supply bench's well corner, 1.45 kHz at tt through 4 MOhm: 27 pF in all)
CNWL VNW 0 7p
VDT DT 0 DC 0.8
HNT NT 0 VDT 1
* The noise check of res_high_po: the filter resistor's geometry alone, and an ideal 1 MOhm resistor,
* each fed 10 nA from its own source on nodes of their own (nothing else connects to them).
XRCHK RCHK 0 0 sky130_fd_pr__res_high_po W=0.35 L=4000
ICHK 0 RCHK DC 10n AC 0
RIDL RIDL 0 1meg
IIDL 0 RIDL DC 10n AC 0
* The Sparse solver for the whole deck: KLU breaks .noise.
.options sparse
.control
set num_threads=1
* Results that outlive their plot are kept in variables (set), not in vectors.
set bad = 0
* ---- EN low: the reference must sit at a diode voltage and the tail must be off (R13)
alterparam en0=0
alterparam trim=4
reset
op
let viref = v(iref)
let toff = -i(vdt) * 1e3
* R13: printed whatever it is, so that the binding row reference_diode (0.3 to 1.3 V) judges it: a
* reference parked far from a diode voltage fails that row with its value, and nothing else is
* measured from such a point (the other rows of this bench are then not measured).
echo "viref_off_v = $&viref"
if (viref < 0.3) | (viref > 1.3)
  echo "V(IREF) = $&viref V with EN low is not a diode voltage (R13): nothing else is measured"
  quit
end
if abs(toff) > 0.01
  echo "error: tail current $&toff mA with EN low"
  set bad = 1
end
destroy all
* ---- EN high: tail current at trims 0, 4, 7; VBV, VMID, own current and VDD at trim 4
alterparam en0=1
set werr = 0
foreach t 0 4 7
  alterparam trim=$t
  reset
  op
  let itail = -i(vdt) * 1e3
  let err = abs(itail / (0.45 * (6 + $t)) - 1) * 100
  if (itail <= 0) | (itail > 20)
    echo "error: tail current at trim $t not computed"
    set bad = 1
  else
    echo "tail_t{$t}_ma = $&itail"
  end
  if err > $werr
    set werr = "$&err"
  end
  if $t = 4
    set i4 = "$&itail"
    let vbv0 = v(vbv)
    let vmid0 = v(vmid)
    let ib = -i(vsup) * 1e3
    let vsh = v(vdd) + 0.1
    let vsl = v(vdd) - 0.1
    set vs0 = "$&v(vdd)"
    set vsh = "$&vsh"
    set vsl = "$&vsl"
    if (vbv0 <= 0) | (vbv0 > 1.98) | (vmid0 <= 0) | (vmid0 > 1.98)
      echo "error: VBV or VMID out of range"
      set bad = 1
    else
      echo "vbv_v = $&vbv0"
      echo "vmid_v = $&vmid0"
    end
    if (ib <= 0) | (ib > 5)
      echo "error: ibias_ma not computed"
      set bad = 1
    else
      echo "ibias_ma = $&ib"
    end
    set vbv0 = "$&vbv0"
    set vmid0 = "$&vmid0"
  end
  destroy all
end
if $bad = 0
  echo "tail_err_pct = $werr"
end
* ---- slopes against VDD: trim 4, EN high, VDD +- 0.1 V (the gates and IREF's source move with it)
alterparam trim=4
alterparam vsup = $vsh
reset
op
set vbvh = "$&v(vbv)"
set vmidh = "$&v(vmid)"
destroy all
alterparam vsup = $vsl
reset
op
let sbv = ($vbvh - v(vbv)) / 0.2
let smid = ($vmidh - v(vmid)) / 0.2
if (abs(sbv) > 1) | (abs(smid) > 1) | ($vbvh <= 0) | ($vmidh <= 0)
  echo "error: VBV or VMID slope against VDD not computed"
else
  echo "vbv_dvdd = $&sbv"
  echo "vmid_dvdd = $&smid"
end
destroy all
alterparam vsup = $vs0
* ---- enable: DC point with EN low, EN rises at 5 ns in 100 ps; 90 % of the trim-4 DC tail current.
*      The run holds the TAILG filter's bypass opening (about 100 to 160 ns after EN) and 30 ns after it.
alterparam en0=0
alterparam trim=4
reset
tran 20p 300n 0 20p
let it = -i(vdt) * 1e3
let i0 = it[0]
let iend = it[length(it) - 1]
let byp = v(xbias.byp)
let byp0 = byp[0]
let t90 = -1
meas tran t90 when it=0.9*$i4 rise=1 > /dev/null
let ten = (t90 - 5.05e-9) * 1e9
* Each check below is written as the condition for a good figure: a condition that ngspice cannot
* evaluate (a missing vector) takes the else branch, which prints 'error:' and no figure.
if (abs(i0) < 0.01) & (abs(iend / $i4 - 1) < 0.01) & (t90 > 5.05e-9)
  echo "ten_ns = $&ten"
else
  echo "error: enable transient not valid (start $&i0 mA, end $&iend mA against $i4 mA)"
  set bad = 1
end
* the bypass: on from the start (BYP high at the EN-low point), then its opening, the last fall of BYP
let topen = -1
meas tran topen when v(xbias.byp)=0.5*$vs0 fall=last > /dev/null
let tpre = topen - 15e-9
let tpost = topen + 30e-9
if (byp0 > 0.9 * $vs0) & (topen > t90) & (t90 > 5.05e-9) & (tpost < 299e-9)
  let tbo = (topen - 5.05e-9) * 1e9
  echo "bypass_open_ns = $&tbo"
  let ipre = -1
  let ipost = -1
  let vpre = -1
  let vpost = -1
  meas tran ipre find it at=tpre > /dev/null
  meas tran ipost find it at=tpost > /dev/null
  meas tran vpre find v(tailg) at=tpre > /dev/null
  meas tran vpost find v(tailg) at=tpost > /dev/null
  if (ipre > 0) & (ipost > 0) & (vpre > 0) & (vpost > 0)
    let prepct = (ipre / $i4 - 1) * 100
    let stepmv = (vpost - vpre) * 1e3
    let steppct = (ipost / ipre - 1) * 100
    echo "tail_preopen_pct = $&prepct"
    echo "tailg_step_mv = $&stepmv"
    echo "tail_step_pct = $&steppct"
  else
    echo "error: tail current or V(TAILG) around the bypass opening not measured"
    set bad = 1
  end
else
  echo "error: TAILG bypass not on with EN low ($&byp0 V) or not open between ten and 269 ns ($&topen s)"
  set bad = 1
end
destroy all
* ---- power-up of the varactors' n-well VNW (review M4): VSUP, VDDC and VREFS ramp from 0 to the corner's
*      VDD in 1 us from every node at 0 V (uic). VDD - VNW is the forward bias that a VTUNE at VDD would
*      put on the varactors' p+ junctions in that well. With EN low the bypass XBNW holds VNW on VDD;
*      with EN high (EN ramping with VDD) only the filter's 4 MOhm charges it, and VNW lags by the RC.
foreach enh 0 1
  alterparam en0=0
  alterparam trim=4
  reset
  alter @vsup[pwl] = [ 0 0 1u $vs0 ]
  alter @vddc[pwl] = [ 0 0 1u $vs0 ]
  alter @vrefs[pwl] = [ 0 0 1u $vs0 ]
  if $enh = 0
    alter @ven[pwl] = [ 0 0 1 0 ]
  else
    alter @ven[pwl] = [ 0 0 1u $vs0 ]
  end
  tran 1n 3u 0 1n uic
  let lag = (v(vdd) - v(vnw)) * 1e3
  let lag1 = lag * (v(vdd) ge 1)
  let lmax = -1
  let l1 = -1
  let lend = -1
  let l3 = -1
  let vend = -1
  meas tran lmax max lag > /dev/null
  meas tran l1 max lag1 > /dev/null
  meas tran lend find lag at=1u > /dev/null
  meas tran l3 find lag at=2.99u > /dev/null
  meas tran vend find v(vdd) at=2.99u > /dev/null
  if (lmax >= 0) & (l1 >= 0) & (lend > -1) & (l3 > -1) & (abs(vend / $vs0 - 1) < 1e-3)
    if $enh = 0
      echo "vnw_pu_lag_max_mv = $&lmax"
      echo "vnw_pu_lag_1v_mv = $&l1"
      echo "vnw_pu_lag_end_mv = $&lend"
    else
      echo "vnw_pu_en_high_lag_end_mv = $&lend"
      echo "vnw_pu_en_high_lag_3us_mv = $&l3"
    end
  else
    echo "error: the power-up of VNW not measured (EN high $enh)"
    set bad = 1
  end
  destroy all
end
alterparam en0=1
* ---- the TAILG filter: AC transfer from the diode's node TD to TAILG, trim 4, EN high (at the DC point
*      the window is over: the bypass is open, BYP low)
alterparam en0=1
alterparam trim=4
reset
op
let bypdc = v(xbias.byp)
set bypdc = "$&bypdc"
ac dec 20 100 10meg
let hdb = db(v(tailg) / v(xbias.td))
let h0 = hdb[0]
let h1 = 1
let fc = -1
meas ac h1 find hdb at=1e6 > /dev/null
meas ac fc when hdb=-3 fall=1 > /dev/null
if ($bypdc < 0.1 * $vs0) & (abs(h0) < 0.5) & (h1 < 0) & (fc > 100) & (fc < 1e6)
  let att = -h1
  let fck = fc / 1e3
  let tau = 1e6 / (2 * pi * fc)
  echo "tailg_filter_db = $&att"
  echo "tailg_corner_khz = $&fck"
  echo "tailg_tau_us = $&tau"
else
  echo "error: TAILG filter transfer not valid (BYP $bypdc V; $&h0, $&h1 dB at 100 Hz, 1 MHz; $&fc Hz)"
  set bad = 1
end
destroy all
* ---- tail noise at 1 MHz (issue 4 case 2): the replica tail's drain current noise at trim 4, EN high,
*      against its DC current (dBc/Hz of the current), with the reference's microsecond RC and the TAILG
*      filter in place. HNT turns I(VDT) into V(NT) at 1 V/A. The last argument of the noise command
*      keeps each device's contribution (onoise.m.X..., onoise_r.X...: rms densities at the output).
alterparam en0=1
alterparam trim=4
reset
op
noise v(nt) IREF lin 1 1meg 1meg 1
let inoise = onoise_spectrum
let inoise_na = inoise * 1e9
let rel = 20 * log10(inoise / ($i4 * 1e-3))
if (inoise > 0) & (inoise < 1e-6)
  echo "tail_noise_na = $&inoise_na"
  echo "tail_noise_dbc = $&rel"
  let nown = -1
  let nofl = -1
  let nrft = -1
  let ndio = -1
  let nint = -1
  let nown = onoise.m.xtail.msky130_fd_pr__nfet_01v8
  let nofl = onoise.m.xtail.msky130_fd_pr__nfet_01v8.1overf
  let nrft = onoise_r.xbias.xrt.rbody
  let ndio = onoise.m.xbias.xmt.msky130_fd_pr__nfet_01v8
  let nint = onoise.m.xbias.xmni.msky130_fd_pr__nfet_01v8
* (comparisons in let use gt and lt: a '>' there would redirect the output)
  let good1 = (nown gt 0) & (nofl gt 0) & (nrft gt 0) & (ndio gt 0) & (nint gt 0)
  let good2 = (nown lt inoise) & (nofl le nown) & (nrft lt inoise) & (ndio lt inoise) & (nint lt inoise)
  if (good1 = 1) & (good2 = 1)
    let nrest = sqrt(inoise^2 - nown^2) * 1e9
    let nown = nown * 1e9
    let nofl = nofl * 1e9
    let nrft = nrft * 1e9
    let ndio = ndio * 1e9
    let nint = nint * 1e9
    echo "tail_noise_own_na = $&nown"
    echo "tail_noise_own_flicker_na = $&nofl"
    echo "tail_noise_tailg_na = $&nrest"
    echo "tail_noise_diode_na = $&ndio"
    echo "tail_noise_interm_na = $&nint"
    echo "tail_noise_rfilt_na = $&nrft"
  else
    echo "error: the tail noise's parts (tail, XRT, XMT, XMNI) not read"
    set bad = 1
  end
else
  echo "error: tail noise at 1 MHz not computed"
  set bad = 1
end
destroy all
* ---- res_high_po's noise against 4kT/R (known traps): the check resistor and the ideal one, 1 kHz
reset
op
let rh = v(rchk) / 10e-9
let ri = v(ridl) / 10e-9
set rh = "$&rh"
set ri = "$&ri"
noise v(rchk) ICHK lin 1 1k 1k
set vnh = "$&onoise_spectrum"
destroy all
noise v(ridl) IIDL lin 1 1k 1k
let ratio = ($vnh^2 / $rh) / (onoise_spectrum^2 / $ri)
if ($rh > 1e6) & ($rh < 2e7) & (abs($ri / 1e6 - 1) < 1e-3) & (ratio > 0)
  let rmo = $rh / 1e6
  echo "rfilt_mohm = $&rmo"
  echo "rfilt_noise_ratio = $&ratio"
else
  echo "error: res_high_po noise check not computed (R $rh Ohm)"
  set bad = 1
end
.endc
.end
