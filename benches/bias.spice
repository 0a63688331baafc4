Giltune bias bench: tail current against trim, enable time, the reference with EN low, VBV, VMID, own current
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
*   vbv_v, vmid_v      VBV and VMID at trim 4, EN high
*   vbv_dvdd, vmid_dvdd   their slopes against VDD, V/V, from VDD +- 0.1 V (budget 0.1 V/V, R8)
*   ibias_ma           the block's own current from VSUP at trim 4, EN high (budget 1.0 mA at tt: the
*                      plan's 0.3 mA, raised for the tail's noise)
*   tail_noise_na, tail_noise_dbc   the tail's noise current at 1 MHz (nA/rtHz) and against its DC
*                      current (dB/Hz), trim 4, EN high (issue 4 case 2)
.include ../ip/bias.spice
.include ../ip/ctrl.spice
.param trim=4 en0=1 vsup={vdd}
VSUP VDD 0 DC {vsup}
VDDC VDDC 0 DC {vsup}
VREFS VDDR 0 DC {vsup}
IREF VDDR IREF DC 20u AC 0
* trim bits, one source a bit; EN held at en0 x VDD until 5 ns, then to VDD in 100 ps
VT2 TRIM2 0 DC {vsup*floor(trim/4)}
VT1 TRIM1 0 DC {vsup*(floor(trim/2)-2*floor(trim/4))}
VT0 TRIM0 0 DC {vsup*(trim-2*floor(trim/2))}
VEN EN 0 PWL(0 {en0*vsup} 5n {en0*vsup} 5.1n {vsup})
XCTRL VDDC 0 EN 0 0 0 TRIM2 TRIM1 TRIM0 EN_ON EN_OFF SW2 SW1 SW0 SWB2 SWB1 SWB0 TRIM_ON2 TRIM_ON1
+ TRIM_ON0 ctrl
XBIAS VDD 0 IREF EN_ON EN_OFF TRIM_ON2 TRIM_ON1 TRIM_ON0 TAILG BUFB VBV VMID bias
* replica tail: the pair's tail device, drain at 0.8 V
XTAIL DT TAILG 0 0 sky130_fd_pr__nfet_01v8 W=200 L=1 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
VDT DT 0 DC 0.8
HNT NT 0 VDT 1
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
* ---- enable: DC point with EN low, EN rises at 5 ns in 100 ps; 90 % of the trim-4 DC tail current
alterparam en0=0
alterparam trim=4
reset
tran 20p 200n 0 20p
let it = -i(vdt) * 1e3
let i0 = it[0]
let iend = it[length(it) - 1]
let t90 = -1
meas tran t90 when it=0.9*$i4 rise=1 > /dev/null
let ten = (t90 - 5.05e-9) * 1e9
if (abs(i0) > 0.01) | (abs(iend / $i4 - 1) > 0.01) | (t90 < 5.05e-9)
  echo "error: enable transient not valid (start $&i0 mA, end $&iend mA against $i4 mA)"
else
  echo "ten_ns = $&ten"
end
destroy all
* ---- tail noise at 1 MHz (issue 4 case 2): the replica tail's drain current noise at trim 4, EN high,
*      against its DC current (dBc/Hz of the current), with the reference's microsecond RC in place.
*      HNT turns I(VDT) into V(NT) at 1 V/A.
alterparam en0=1
alterparam trim=4
reset
op
noise v(nt) IREF lin 1 1meg 1meg
let inoise = onoise_spectrum
let inoise_na = inoise * 1e9
let rel = 20 * log10(inoise / ($i4 * 1e-3))
if (inoise <= 0) | (inoise > 1e-6)
  echo "error: tail noise at 1 MHz not computed"
else
  echo "tail_noise_na = $&inoise_na"
  echo "tail_noise_dbc = $&rel"
end
.endc
.end
