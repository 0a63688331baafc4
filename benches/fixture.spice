* Giltune bench fixture: the IP, its coil, the prescaler load, the wire loads and the sources, wired as
* the specification reads them. Every steady-state and start-up bench .includes it and sets these
* parameters first:
*   band, trim (codes 0..7), vtune (V), en0 (EN before ten: 0 low, 1 high), ten (EN's rise, s),
*   vkick (the start-up kick: DC in series with the coil's P end), ikick (a current pulse across the
*   tank at t = 0 that starts the steady-state benches), vsup (VDD of the IP and the centre tap).
* benches/fixture_dut.spice holds all but the BAND and EN sources, which are here; the mode benches
* (bandstep, encycle) include that file alone and drive BAND and EN with waveforms of their own.
.include fixture_dut.spice
* Static band code, one source a bit.
VB2 BAND2 0 DC {vsup*floor(band/4)}
VB1 BAND1 0 DC {vsup*(floor(band/2)-2*floor(band/4))}
VB0 BAND0 0 DC {vsup*(band-2*floor(band/2))}
* EN: held at en0 x VDD until ten, then to VDD in 100 ps; the DC point is solved at en0.
VEN EN 0 PWL(0 {en0*vsup} {ten} {en0*vsup} {ten+100p} {vsup})
