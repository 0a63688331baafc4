Giltune: cases from the second review of the plan (issue 4)
==========================================================

The second review read the plan and the specification; nothing was simulated there. Each case that
held for the plan is entered here, in short, with the shortest simulation run on the design as it now
stands and what was done. The first review's findings (R1 to R14) and the project's table of their
tests are in ``docs/review.md``.

1. Capacitance-only extraction hides wire loss
----------------------------------------------

*Case.* The circulating tank current crosses the core's trunks and vias (about 0.3 Ohm a side for a
200 x 20 um met5 trunk); at ss_hot, code 7 bottom, that adds about 0.95 mS of loss. With the plan's
11.5 mS against 5.0 mS the ratio would fall from 2.3 to 1.93. A capacitance-only extraction holds none
of it, so gm_margin, start-up, swing and the model's tank loss would be flattered.

*Held for the plan:* yes, by the plan's own numbers.

*Run.* The gm bench with 0.3 Ohm in series with each coil lead, at ss_hot, no mismatch (a scratch
copy of ``benches/fixture.spice``; ``signoff sim signoff/giltune.toml gm --corner ss_hot --samples 0``):
the least ratio falls from 2.89 to 2.39 (code 7, VTUNE 1.6 V, 2.00 GHz; loss 4.51 to 5.45 mS,
negative conductance 13.05 mS). This design keeps the margin, because its pair gives 13 mS rather than
the plan's 11.5 mS.

*Fix, in the benches.* Every circuit bench now carries 0.3 Ohm a side of trunk and via resistance in
the coil leads (``benches/fixture.spice``), as it carries the route and core-wiring capacitance, until
the extraction carries the resistance. ``signoff run signoff/giltune.toml``: gm_margin 2.35 at ss_hot
(30 samples), start-up 15.1 ns (ss_hot), swing 901 mV (ss_hot): every row still met.

*Status: fixed in the benches; not built yet in the layout.* The core is not drawn or extracted (plan
issue 2). The rule is in the pending row ``layout``: the extraction carries the wire and via resistance
of the tank, bank, varactor and common-source nets, and every binding row runs on that netlist.

2. Bias-mirror noise at 1 MHz reaches phase noise unfiltered
-----------------------------------------------------------

*Case.* The 20 uA reference diode's thermal noise, mirrored into the tail, modulates the amplitude at
1 MHz; through the varactor's AM-PM it was put at -111 dBc/Hz alone, against a -124 budget.

*Held for the plan:* yes.

*Fix.* The reference's gate line now goes through a microsecond RC (about 1 MOhm into 11 pF, corner
about 14 kHz at tt) ahead of every mirror (``ip/bias.spice``). The bias bench now prints the tail's
noise at 1 MHz (``tail_noise_na``, ``tail_noise_dbc``).

*Run.* ``signoff sim signoff/giltune.toml bias --corner tt``: 0.965 nA/rtHz, -133.4 dB/Hz against the
tail's DC current. That is 10 dB above the case's assumed value: most of it is not the reference but the
flicker noise of the TAILG diode (one 5 um finger copied 40 times). The amplitude-to-frequency
sensitivity, measured by transients of the whole VCO at band code 0, tt, trims 3 and 5 (a scratch deck
through the sign-off tool), peaks at df/dln(Itail) = 21.5 MHz at VTUNE 1.1 V; with that noise it gives
about -110 dBc/Hz at 1 MHz by the case's arithmetic.

*Fix of what the run found.* The TAILG diode is now 4 fingers at L = 1 um (a 10:1 mirror), the tail at
L = 1 um, the trimmed branches and the intermediate 4 times wider. The same bench at every corner:
-143.1 dB/Hz at tt, -142.7 dB/Hz at the worst corner (ff_cold), which by the same arithmetic is about
-119.5 dBc/Hz at tt from this source. The bias block's own current rose from 0.28 to 0.97 mA and power
from 10.6 to 11.7 mW at tt (``docs/design-notes.md``, bias note 8).

*Status: fixed.* The remaining budget at the worst AM-PM tuning voltage, at every corner, is the
model's (issue 3): the rule is in the pending row ``model``.

3. Overlap may pass on small-signal capacitance while the oscillating bands overlap too little
--------------------------------------------------------------------------------------------

*Case.* At ss_cold the C-V step may sit near 1.3 V; in oscillation the varactor gate swings about
0.5 V and leaves inversion for part of each cycle at VTUNE 1.6 V, so the large-signal tuning range could
be about 84% of the small-signal one and the overlap 13% instead of 35%. The model_freq row (code 4,
0.9 V) would not see it.

*Held for the plan:* yes, as a gap: the plan never said the model's capacitance is large-signal.

*Run.* The band bench compares the oscillating frequency with the small-signal resonance at both tuning
ends of codes 0 and 7 (``ls_ss_*_pct``; ``signoff run signoff/giltune.toml``, every corner). The shift
is 1.6 to 2.6% and nearly the same at both ends: at ss_cold the tuning range of code 0 is 186.2 MHz in
oscillation against 188.4 MHz small-signal (99%), and of code 7, 88.4 against 85.8 MHz. The step sits
at 1.17 V at ss_cold (``benches/varactor.spice``), and the coupling MIM divides the gate's swing.

*Status: not built yet.* The model (issue 3) is not built; its pending row ``model`` carries the rule:
the model averages the C-V over the simulated gate swing and is checked against transients at both
tuning ends of two adjacent codes at each corner.
