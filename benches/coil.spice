Giltune coil bench: Zd of the coil model, CT grounded, 10 MHz to 20 GHz, at the run's temperature, -40 C and 105 C
* Zd = V(P,N)/I with a floating 1 A AC source from N to P and CT grounded, which is
* Z11 + Z22 - Z21 - Z12 of the two-port P, N. L = Im(Zd)/w, Q = Im(Zd)/Re(Zd) (specification, R3).
* Runs: a log sweep, 10 MHz to 20 GHz at 200 points a decade, for Re(Zd), the self-resonance, L_eff and
* Q at 2.0 GHz; a linear sweep of the rows' band, 2.2 to 2.8 GHz in 1 MHz steps (its ends included),
* for the L and Q errors; the band sweep again at -40 C and 105 C for Q at 2.4 GHz against
* 12 / (1 + 0.003 (T - 27)) (R10). The first two run at the run's .temp (27 C at tt).
* Every figure is measured into a working vector preset to a sentinel (a failed meas keeps the old
* value) and printed only after its check; a figure left at its sentinel is not printed and the run
* ends with exit code 1.
* Figures, as name = number: l_err_pct, q_err_pct (largest error against 2.0 nH and 12, 2.2 to 2.8 GHz),
* rezd_min_ohm (least Re(Zd), 10 MHz to 20 GHz), srf_ghz (lowest zero crossing of Im(Zd)),
* leff_2g0_nh, leff_2g9_nh, q_2g0, q_m40, q_105, q_m40_err_pct, q_105_err_pct.

.include ../ip/coil.spice

Xcoil P N 0 coil
Itest N P dc 0 ac 1           $ floating: 1 A into P, out of N, so V(P) - V(N) = Zd

* Temperature witness, outside the coil: 1 Ohm with tc1 = 0.01 fed 1 A. Its voltage,
* 1 + 0.01 (T - 27), reads back the temperature that each AC run really took.
Itw 0 TW dc 0 ac 1
Rtw TW 0 1 tc1=0.01

.control
set num_threads=1
set sentinel = -1e30
* meas prints a line of its own: it measures into a working name, and the figure is printed after its check

* ---- 1: the run's own temperature, 10 MHz to 20 GHz ---------------------------------------------
ac dec 200 10meg 20g
let zd = v(P) - v(N)
let rezd = real(zd)
let imzd = imag(zd)
let leff = imzd / (2 * pi * real(frequency))
let qd = imzd / rezd
let t_run = (real(v(TW)[0]) - 1) / 0.01 + 27
echo "coil bench: run at $&t_run C by the witness"

let rezd_min = $sentinel
meas ac rezd_min MIN rezd from=10e6 to=20e9
let srf_hz = $sentinel
meas ac srf_hz WHEN imzd=0 CROSS=1
let leff_at_2g0 = $sentinel
meas ac leff_at_2g0 FIND leff AT=2.0e9
let leff_at_2g9 = $sentinel
meas ac leff_at_2g9 FIND leff AT=2.9e9
let q_at_2g0 = $sentinel
meas ac q_at_2g0 FIND qd AT=2.0e9

if rezd_min > -1e29
  let rezd_min_ohm = rezd_min
  print rezd_min_ohm
else
  set coil_failed
end
if srf_hz > -1e29
  let srf_ghz = srf_hz / 1e9
  print srf_ghz
else
  set coil_failed
end
if leff_at_2g0 > -1e29
  let leff_2g0_nh = leff_at_2g0 * 1e9
  print leff_2g0_nh
else
  set coil_failed
end
if leff_at_2g9 > -1e29
  let leff_2g9_nh = leff_at_2g9 * 1e9
  print leff_2g9_nh
else
  set coil_failed
end
if q_at_2g0 > -1e29
  let q_2g0 = q_at_2g0
  print q_2g0
else
  set coil_failed
end

* ---- 2: the run's own temperature, the rows' band 2.2 to 2.8 GHz --------------------------------
ac lin 601 2.2e9 2.8e9
let zd = v(P) - v(N)
let lerr = 100 * abs(imag(zd) / (2 * pi * real(frequency)) / 2.0e-9 - 1)
let qerr = 100 * abs(imag(zd) / real(zd) / 12 - 1)
let lerr_max = $sentinel
meas ac lerr_max MAX lerr from=2.2e9 to=2.8e9
let qerr_max = $sentinel
meas ac qerr_max MAX qerr from=2.2e9 to=2.8e9
if lerr_max > -1e29
  let l_err_pct = lerr_max
  print l_err_pct
else
  set coil_failed
end
if qerr_max > -1e29
  let q_err_pct = qerr_max
  print q_err_pct
else
  set coil_failed
end

* ---- 3: -40 C, Q at 2.4 GHz ------------------------------------------------------------------------
option temp = -40
ac lin 601 2.2e9 2.8e9
let zd = v(P) - v(N)
let qd = imag(zd) / real(zd)
let t_m40 = (real(v(TW)[0]) - 1) / 0.01 + 27
let q_at_2g4_m40 = $sentinel
meas ac q_at_2g4_m40 FIND qd AT=2.4e9
if abs(t_m40 + 40) > 0.01
  echo "coil bench: error: the -40 C run took $&t_m40 C"
  set coil_failed
else
  if q_at_2g4_m40 > -1e29
    let q_m40 = q_at_2g4_m40
    let q_m40_err_pct = 100 * abs(q_m40 * (1 + 0.003 * (-40 - 27)) / 12 - 1)
    print q_m40
    print q_m40_err_pct
  else
    set coil_failed
  end
end

* ---- 4: 105 C, Q at 2.4 GHz ------------------------------------------------------------------------
option temp = 105
ac lin 601 2.2e9 2.8e9
let zd = v(P) - v(N)
let qd = imag(zd) / real(zd)
let t_105 = (real(v(TW)[0]) - 1) / 0.01 + 27
let q_at_2g4_105 = $sentinel
meas ac q_at_2g4_105 FIND qd AT=2.4e9
if abs(t_105 - 105) > 0.01
  echo "coil bench: error: the 105 C run took $&t_105 C"
  set coil_failed
else
  if q_at_2g4_105 > -1e29
    let q_105 = q_at_2g4_105
    let q_105_err_pct = 100 * abs(q_105 * (1 + 0.003 * (105 - 27)) / 12 - 1)
    print q_105
    print q_105_err_pct
  else
    set coil_failed
  end
end

if $?coil_failed
  echo "coil bench: error: a figure could not be computed (see above)"
  quit 1
end
.endc

.end
