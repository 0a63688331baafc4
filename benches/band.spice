Giltune band bench: band edges in oscillation and the tuning curves of codes 0 and 7
* Four transients: band codes 0 and 7 at VTUNE 0.2 and 1.6 V, trim 4, each from a 0.1 V kick to steady
* oscillation; frequency from the last 20 periods (benches/measure.py band). Then an AC sweep of the
* biased tank's impedance over VTUNE 0.2 to 1.6 V in 0.1 V steps at codes 0 and 7: the resonance of each
* point gives the tuning curve, tuning_monotonic (R1) and kvco_max_mhz_per_v (R11). The transients keep
* the varactors' n-well (VNW, VDD through the bias block's RC low-pass: review M4) and VTUNE too, for the
* least VNW - VTUNE, the reverse bias of the varactors' p+ junctions in their well (vnw_vtune_min_mv).
.param band=0 trim=4 vtune=0.2 en0=1 ten=1 vkick=0 ikick=1m vsup={vdd}
.include fixture.spice
.control
set filetype=binary
save v(tankp) v(tankn) v(xdut.vnw) v(vtune)
foreach code 0 7
  foreach vt 0.2 1.6
    alterparam band=$code
    alterparam vtune=$vt
    reset
    tran 8p 40n 0 8p
    write band_c{$code}_v{$vt}.raw v(tankp) v(tankn) v(xdut.vnw) v(vtune)
    destroy all
  end
end
foreach code 0 7
  foreach vt 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
    alterparam band=$code
    alterparam vtune=$vt
    reset
    ac lin 801 1.6g 3.6g
    write band_ac_c{$code}_v{$vt}.raw v(tankp) v(tankn)
    destroy all
  end
end
.endc
.end
