* ctrl_spice: ip/ctrl.spice in transistors through all 128 vectors of {EN, BAND2..0, TRIM2..0}
* Run by benches/ctrl_spice.py, which copies this deck into $SIGNOFF_DIR with the sign-off tool's
* $SIGNOFF_HEADER (models, corner, .param vdd) and $SIGNOFF_NETLIST (the cell ctrl) included after
* this title, runs it there and compares the outputs with rtl/ctrl.sv's in Icarus.
* Vector v (0 to 127) holds from v*T to (v+1)*T, T = 4 ns: EN = bit 6, BAND2..0 = bits 5..3,
* TRIM2..0 = bits 2..0. Each input bit k is a binary counter's bit: a pulse of period 2^(k+1) T that
* rises at 2^k T, edges of 100 ps. The script reads each output 50 ps before its vector ends.

* supplies at the corner's VDD (the header's vdd)
VDD VDD 0 {vdd}
VSS VSS 0 0

* counter bits: PULSE(low high delay rise fall width period); width = 2^k T - 100 ps
VT0 TRIM0 0 PULSE(0 {vdd} 4n 100p 100p 3.9n 8n)
VT1 TRIM1 0 PULSE(0 {vdd} 8n 100p 100p 7.9n 16n)
VT2 TRIM2 0 PULSE(0 {vdd} 16n 100p 100p 15.9n 32n)
VB0 BAND0 0 PULSE(0 {vdd} 32n 100p 100p 31.9n 64n)
VB1 BAND1 0 PULSE(0 {vdd} 64n 100p 100p 63.9n 128n)
VB2 BAND2 0 PULSE(0 {vdd} 128n 100p 100p 127.9n 256n)
VEN EN 0 PULSE(0 {vdd} 256n 100p 100p 255.9n 512n)

* the block under test, ports in ip/ctrl.spice's order; its outputs carry only the netlist's own
* loads (the SW rail capacitors): the function is judged, not the drive of the IP's real loads
XDUT VDD VSS EN BAND2 BAND1 BAND0 TRIM2 TRIM1 TRIM0 EN_ON EN_OFF SW2 SW1 SW0 SWB2 SWB1 SWB0
+ TRIM_ON2 TRIM_ON1 TRIM_ON0 ctrl

.control
* one thread a run (the project's rule)
set num_threads=1
* 128 vectors of 4 ns; a 20 ps ceiling on the step keeps every edge resolved
tran 10p 512n 0 20p
* one time column, then the inputs and the 11 outputs in ip/ctrl.spice's port order
set wr_singlescale
set wr_vecnames
wrdata ctrl_spice.dat v(EN) v(BAND2) v(BAND1) v(BAND0) v(TRIM2) v(TRIM1) v(TRIM0) v(EN_ON) v(EN_OFF) v(SW2) v(SW1) v(SW0) v(SWB2) v(SWB1) v(SWB0) v(TRIM_ON2) v(TRIM_ON1) v(TRIM_ON0)
.endc
.end
