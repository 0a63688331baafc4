* Giltune bench fixture, the device under test and everything but its BAND and EN pins: the IP, its
* coil, the prescaler load, the wire loads and the supply, IREF, VTUNE and TRIM sources, wired as the
* specification reads them. benches/fixture.spice adds static BAND and EN sources for the steady-state
* and start-up benches; the mode benches (bandstep, encycle) include this file and drive BAND2..BAND0
* and EN with PWL sources of their own. A deck sets these parameters first:
*   trim (code 0..7), vtune (V), vkick (the start-up kick: DC in series with the coil's P end), ikick
*   (a current pulse across the tank at t = 0 that starts the steady-state benches), vsup (VDD of the
*   IP and the centre tap).
.include ../ip/giltune.spice
.include ../ip/coil.spice
.include prescaler.spice

* VDD pin and the coil's centre tap on one source (R4): the core's current enters through the tap.
VSUP VDD 0 DC {vsup}
* IREF from an ideal 20 uA source at VDD on a source of its own: its power is not the IP's.
VREFS VDDR 0 DC {vsup}
IREF VDDR IREF DC 20u
* The prescaler from its own supply source at the corner's VDD: its power is not the IP's either.
VPRE VDDP 0 DC {vdd}
VTUNE VTUNE 0 DC {vtune}
* Static trim code, one source a bit.
VT2 TRIM2 0 DC {vsup*floor(trim/4)}
VT1 TRIM1 0 DC {vsup*(floor(trim/2)-2*floor(trim/4))}
VT0 TRIM0 0 DC {vsup*(trim-2*floor(trim/2))}

XDUT VDD 0 TANKP TANKN IREF VTUNE BAND2 BAND1 BAND0 TRIM2 TRIM1 TRIM0 EN OUTP OUTN giltune
* The coil: P through the kick source (0 V but in the start-up benches), centre tap at VDD through VCT
* (0 V), which reads the core's current (it enters through the tap, R4).
VKICK COILP TANKP DC {vkick}
XCOIL COILPE COILNE CT coil
VCT VDD CT DC 0
* Tank series resistance that the core's capacitance-only extraction drops (trunks, via4 cuts, the
* blocks' straps and MIM plates), as one resistor a coil lead, and the pair's gate poly loss, both
* computed from the drawn core by layout/core.py with their temperature coefficients (L2, L3).
.include core_wires.spice
* Steady-state start: 1 mA for 200 ps into TANKP out of TANKN, about 0.1 V of imbalance. Its AC 1 is
* the differential test current of the AC benches: then V(TANKP) - V(TANKN) is the tank impedance.
IKICK TANKN TANKP DC 0 AC 1 PULSE(0 {ikick} 0 10p 10p 200p 1)
XPRE OUTP OUTN VDDP 0 prescaler

* Wire loads (R5): 80 fF a tank node of route outside the core (coil leads, buffer gates) until the
* top level is drawn. The core's own wiring is in its extracted netlist (the 100 fF a node that stood
* for it went with the extraction).
CRTP TANKP 0 80f
CRTN TANKN 0 80f
