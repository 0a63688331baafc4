Giltune buffer bench: CML swing into the prescaler load at 2.4 and 3.0 GHz, current, input capacitance, stress
* The buffer (ip/buffer.spice) is biased by the real bias block (BUFB, ip/bias.spice, with ip/ctrl.spice for
* EN_ON and EN_OFF; EN high, trim 4) and drives the specification's load (benches/prescaler.spice: one
* nfet_01v8 gate of W = 2 x 2 um, L = 0.15 um, and 20 fF of wire a side, fed from its own source VDDP).
* INP and INN are the tank nodes: ideal sines about VDD in antiphase, 0.45 V a side (0.9 V differential
* peak, the tank's amplitude at tt). The buffer has a supply source of its own (VDDBUF), so that ibuf_ma
* is its current alone. Figures (each checked before it is printed; a failed check prints 'error:',
* which fails the run):
*   vpp_2g4_mv, vpp_3g0_mv  differential peak-to-peak of V(OUTP) - V(OUTN) at the prescaler gates over the
*                           last 2 ns of a 6 ns run at 2.4 and 3.0 GHz (budget >= 600 mVpp at tt, and
*                           the swing row's >= 400 mVpp at every corner; 3.0 GHz is the top band's edge)
*   ibuf_ma                 mean current from VDDBUF over the same window at 2.4 GHz (budget 1.2 mA)
*   cin_ff                  input capacitance a side at 2.4 GHz from an AC run at the DC point (inputs
*                           at VDD, differential drive): Im(I) / (w V) of one input
*   vstress_max_v           the largest |Vgs|, |Vgd|, |Vds| of the buffer's MOS devices with 0.8 V a side
*                           (1.6 V differential peak, the ff_cold amplitude at trim 7; R12, shown
*                           against 1.98 V: meaningful at ff_cold, printed at every corner), and
*   vstress_pair            which pair it is: 1 M1 Vgs, 2 M1 Vgd, 3 M1 Vds, 4 M2 Vgs, 5 M2 Vgd, 6 M2 Vds,
*                           7 tail Vds, 8 tail Vgd, 9 tail Vgs
.include ../ip/buffer.spice
.include ../ip/bias.spice
.include ../ip/ctrl.spice
.include ../benches/prescaler.spice
.param fin=2.4g amp=0.45
* bias and control from one source, the buffer from its own, the prescaler from its own (not the IP's)
VSUP VDD 0 DC {vdd}
VDDBUF VDDB 0 DC {vdd}
VDDP VDDP 0 DC {vdd}
* IREF: 20 uA from an ideal source at VDD on a source of its own
VREFS VDDR 0 DC {vdd}
IREF VDDR IREF DC 20u
* EN high, band code 0, trim 4
VEN EN 0 DC {vdd}
VT2 TRIM2 0 DC {vdd}
XCTRL VDD 0 EN 0 0 0 TRIM2 0 0 EN_ON EN_OFF SW2 SW1 SW0 SWB2 SWB1 SWB0 TRIM_ON2 TRIM_ON1 TRIM_ON0 ctrl
XBIAS VDD 0 IREF EN_ON EN_OFF TRIM_ON2 TRIM_ON1 TRIM_ON0 TAILG BUFB VBV VMID VNW bias
* the tank nodes: DC at VDD, antiphase sines; AC 0.5 and -0.5 for the differential input capacitance
VIP INP 0 DC {vdd} AC 0.5 SIN({vdd} {amp} {fin})
VIN INN 0 DC {vdd} AC -0.5 SIN({vdd} {-amp} {fin})
XBUF VDDB 0 INP INN OUTP OUTN BUFB buffer
XPRE OUTP OUTN VDDP 0 prescaler
.control
set num_threads=1
* ---- 2.4 GHz, 0.45 V a side
alterparam fin=2.4g
alterparam amp=0.45
reset
tran 2p 6n 0 2p
let vd = v(outp) - v(outn)
let vhi = -1e30
let vlo = 1e30
let ib = 1e30
meas tran vhi max vd from=4n to=6n > /dev/null
meas tran vlo min vd from=4n to=6n > /dev/null
meas tran ib avg i(vddbuf) from=4n to=6n > /dev/null
let vpp24 = (vhi - vlo) * 1e3
let ibuf = -ib * 1e3
if (vhi < -1e29) | (vlo > 1e29) | (vpp24 <= 0) | (vpp24 > 4000)
  echo "error: vpp_2g4_mv could not be measured"
else
  echo "vpp_2g4_mv = $&vpp24"
end
if (ib > 1e29) | (ibuf <= 0) | (ibuf > 10)
  echo "error: ibuf_ma could not be measured"
else
  echo "ibuf_ma = $&ibuf"
end
destroy all
* ---- 3.0 GHz, 0.45 V a side
alterparam fin=3.0g
reset
tran 2p 6n 0 2p
let vd = v(outp) - v(outn)
let vhi = -1e30
let vlo = 1e30
meas tran vhi max vd from=4n to=6n > /dev/null
meas tran vlo min vd from=4n to=6n > /dev/null
let vpp30 = (vhi - vlo) * 1e3
if (vhi < -1e29) | (vlo > 1e29) | (vpp30 <= 0) | (vpp30 > 4000)
  echo "error: vpp_3g0_mv could not be measured"
else
  echo "vpp_3g0_mv = $&vpp30"
end
destroy all
* ---- stress: 2.4 GHz, 0.8 V a side; terminal pairs of the pair devices (M1: INP, OUTN, CS; M2: INN,
*      OUTP, CS) and of the tail (BUFB, CS, VSS)
alterparam fin=2.4g
alterparam amp=0.8
reset
tran 2p 6n 0 2p
let s1 = abs(v(inp) - v(xbuf.cs))
let s2 = abs(v(inp) - v(outn))
let s3 = abs(v(outn) - v(xbuf.cs))
let s4 = abs(v(inn) - v(xbuf.cs))
let s5 = abs(v(inn) - v(outp))
let s6 = abs(v(outp) - v(xbuf.cs))
let s7 = abs(v(xbuf.cs))
let s8 = abs(v(bufb) - v(xbuf.cs))
let s9 = abs(v(bufb))
let smax = -1
let kmax = 0
foreach k 1 2 3 4 5 6 7 8 9
  let m = -1
  meas tran m max s$k from=2n to=6n > /dev/null
  if m > smax
    let smax = m
    let kmax = $k
  end
end
if (smax <= 0) | (smax > 5)
  echo "error: vstress_max_v could not be measured"
else
  echo "vstress_max_v = $&smax"
  echo "vstress_pair = $&kmax"
end
destroy all
* ---- input capacitance a side at 2.4 GHz (differential AC drive, 0.5 V a side)
ac lin 1 2.4g 2.4g
let cin = imag(-i(vip)) / (2 * 3.14159265358979 * 2.4e9 * 0.5) * 1e15
if (cin <= 0) | (cin > 1000)
  echo "error: cin_ff could not be measured"
else
  echo "cin_ff = $&cin"
end
.endc
.end
