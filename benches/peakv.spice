Giltune peak terminal voltage bench: the largest |Vgs|, |Vgd|, |Vds| of any MOS of the IP
* Run at VDD = 1.98 V (the row's `at`), trim 7, whose amplitude is the largest (R12): band codes 0 and 7
* at VTUNE 0.2 and 1.6 V, and band code 7 at VTUNE = VDD (a PLL out of lock). Every node is kept; the
* figures are taken over the last 20 periods of steady oscillation, for every MOS under the IP's
* instance, with the device, terminal pair and condition printed; beside them the largest gate-to-bulk
* and junction voltages (benches/measure.py peakv). The row gates nothing: it shows 1.98 V, a
* thin-oxide device's 1.8 V rating plus 10%.
.param band=0 trim=7 vtune=0.2 en0=1 ten=1 vkick=0 ikick=1m vsup={vdd}
.include fixture.spice
.control
set filetype=binary
alterparam band=0
alterparam vtune=0.2
reset
tran 8p 40n 0 8p
write peakv_c0_v0p2.raw
destroy all
alterparam vtune=1.6
reset
tran 8p 40n 0 8p
write peakv_c0_v1p6.raw
destroy all
alterparam band=7
alterparam vtune=0.2
reset
tran 8p 40n 0 8p
write peakv_c7_v0p2.raw
destroy all
alterparam vtune=1.6
reset
tran 8p 40n 0 8p
write peakv_c7_v1p6.raw
destroy all
let vsupply = @vsup[dc]
alterparam vtune=$&vsupply
reset
tran 8p 40n 0 8p
write peakv_c7_vvdd.raw
.endc
.end
