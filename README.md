# Giltune

Giltune is a 2.4 GHz differential LC VCO hard IP on SKY130 (sky130A) for an industrial wireless sensor
chip. An NMOS cross-coupled pair on an off-core 2.0 nH centre-tapped coil, tuned by a 3-bit binary MIM
bank and AC-coupled inversion-mode pfet_01v8 varactors, biased from a 20 uA reference with a 3-bit
current trim, and buffered by a CML stage into a prescaler's input pair. Supply 1.62 to 1.98 V,
-40 to 105 C. Its main figure is phase noise at 1 MHz offset.

```
   VDD ─────────────────────────┬───────────── coil CT (off core; the core's current enters here)
                     coil P ┌───┴───┐ coil N      2.0 nH, Qd 12, ladder model (ip/coil.spice, coil/fit.py)
   TANKP ●──────────────────┤       ├──────────────────● TANKN
          │  core (ip/core.spice, drawn: layout/core.py) │
          ├─ bank: 1:2:4 MIM-switch-MIM units ──────────┤  <- SW[2:0], SWB[2:0], VMID   (ip/bank.spice)
          ├─ varactors: MIM -> pfet gate, n-well at VDD ┤  <- VTUNE, VBV                (ip/varactor.spice)
          └─ pair: cross-coupled nfet_01v8 ─────────────┘                                (ip/pair.spice)
                    │ common source, 2.3 pF to VSS
                  tail nfet_01v8, 40 fingers      <- TAILG
   bias: IREF 20 uA -> RC-filtered reference -> trim mirror -> TAILG, BUFB; VBV, VMID   (ip/bias.spice)
   buffer: CML pair, res_high_po loads, gates on TANKP/TANKN -> OUTP/OUTN            (ip/buffer.spice)
   ctrl: EN, BAND[2:0], TRIM[2:0] -> SW, SWB, TRIM_ON, EN_ON, EN_OFF (static gates)  (ip/ctrl.spice)
```

Pins of `giltune` (ip/giltune.spice): VDD, VSS; TANKP, TANKN to the coil's ends (its centre tap on the
same VDD); IREF sinks 20 uA from an ideal source at VDD; VTUNE 0.2 to 1.6 V; BAND[2:0] (code 0 every
bank unit off, the top band; code 7 all on); TRIM[2:0] (tail 0.45 mA x (6 + code), 4.5 mA at code 4);
EN; OUTP, OUTN to the prescaler's gates.

## Results

Two sign-off runs on this machine (8 cores), 2026-12-25, with the core (pair and tail, bank, varactors)
drawn by `layout/core.py` and simulated from its extraction (Magic's capacitance extraction through
`signoff`, regrouped into the drawn rows by `layout/regroup.py`); the bias block, buffer, ctrl and the
coil model are simulated from their SPICE netlists (they are not part of the drawn core). Every circuit
bench carries the series resistance that the extraction drops, computed from the drawn geometry
(`benches/core_wires.spice`: 0.118 Ohm a coil lead and the pair's gate poly), and 80 fF a tank node of
route outside the core:
- `signoff run signoff/core.toml`: the core alone. Magic DRC (full rules), KLayout DRC (the kit's deck),
  netgen LVS and extraction all pass; area 61,934 um2 (253.0 x 244.8 um) against the plan's 62,500;
  the core's capacitance a side at code 0, VTUNE 0.2 V: 2.77 pF at tt against 3.19. Verdict **SIGNOFF
  PASS**.
- `signoff run signoff/giltune.toml` (what `make test` and CI run after it): every bench at all five
  corners, 30 fixed-seed mismatch samples at ss_hot for the gm margin, and the three planted faults,
  all caught. The tt column is that run's tt value, the worst column the worst value of each row and the
  corner that gave it, the margin that worst value's distance from the limit. Verdict **SIGNOFF OPEN**
  (everything that fails is on `signoff/pending`); 10 min 52 s (the rows 361 s, the faults 291 s) in
  the CI run, `.ci/run` from a clean clone with an empty HOME, which took 12 min 15 s in all.

| row | limit | tt | worst (corner) | margin | status |
|---|---|---|---|---|---|
| band_low: code 7's lowest frequency | <= 2.30 GHz | 2.142 GHz | 2.230 GHz (ff_cold) | 3.0 % | met |
| band_high: code 0's highest frequency | >= 2.60 GHz | 2.894 GHz | 2.846 GHz (ss_cold) | 9.5 % | met |
| startup: EN to 90% amplitude, 1 mV kick | <= 150 ns | 12.3 ns | 15.2 ns (ss_hot) | 90 % | met |
| gm_margin: negative conductance over loss | >= 2 | | 2.437 (ss_hot, sample 29 of 30; code 7, VTUNE 1.6 V) | 22 % | met |
| swing: buffered, into the prescaler load | >= 400 mVpp | 1016 mV | 897 mV (ss_hot) | 124 % | met |
| overlap (model) | >= 20 % | | | | not built (model, next issue) |
| power | <= 18 mW | 11.69 mW | (tt only) | 35 % | met |
| phase_noise (model) | <= -108 dBc/Hz | | | | not built (model, next issue) |
| model_freq (model) | <= 1.5 % | | | | not built (model, next issue) |
| coil_l: L error, 2.2 to 2.8 GHz | <= 3 % | 1.02 % | (tt only) | | met |
| coil_q: Q error, 2.2 to 2.8 GHz | <= 10 % | 0.25 % | (tt only) | | met |
| coil_rezd: least Re(Zd) | >= 0.001 Ohm | 0.400 Ohm | (tt only) | | met |
| coil_srf: self-resonance | >= 7 GHz | 9.02 GHz | (tt only) | | met |
| stretch: phase_noise_typ (model) | <= -114 dBc/Hz | | | | not built (model, next issue) |
| stretch: pushing | <= 60 MHz/V | 28.7 MHz/V | (tt only) | | met |
| reported: peak_voltage at VDD 1.98 V | shown against 1.98 V | 2.005 V | 2.010 V (ss_cold): ctrl's XPB2 \|Vgd\| at code 0, VTUNE 0.2 V | | above by 30 mV (pending) |

Beside the worst terminal voltage the run prints the largest gate-to-bulk and junction voltage: 2.85 V,
the pair's devices at ss_cold (a tank node swinging above VDD against the grounded bulk).

The project's own rows in the same sign-off run. Binding: the tank's resonance monotonic in VTUNE at
codes 0 and 7 at every corner (R1; a goal holds it at 1, and the planted fault
`tests/faults/r1_varactor_well.patch`, the varactors' n-well on VTUNE in the schematic and in the layout
script, whose core `make layout` rebuilds, is caught by it); V(IREF) with EN low a diode voltage, 0.76 to
0.81 V, from the bias bench (R13; the planted fault `tests/faults/r13_reference_switch.patch`, a switch in
the reference's path, is caught by it). The planted fault `tests/faults/l1_weak_tail.patch` (a tail of
about 0.22 mA, which cannot start the oscillator) fails the startup row with 225 ns at every corner
(L1). Stretch, against the plan's budgets: bank on-state Q at least 45.3 (ss_hot, plan >= 40) and off/on
at most 0.186 (ss_hot_rclow, plan <= 0.2), both from the bank bench, which drives the schematic bank
alone (on the drawn unit, by arithmetic, about 36 and 0.25: `signoff/pending`, row plan_budgets); tail
current within 2.7% of 0.45 mA x (6 + trim) (ss_cold); EN to 90% tail current at most 6.0 ns (ss_hot).
In the core's own run the core's Q a side at code 7, VTUNE 1.6 V (tail off) is 66.7 at ss_hot against
the plan's 75 (stretch; on Magic's finger-by-finger netlist, pending row core_q_bottom).

![The drawn core](docs/plots/core_layout.png)

The drawn core (`make layout-png`): varactors at the bottom (20 rows a side, mirrored about the tank's
axis, bias resistors at the outer edges), the band bank in the middle (seven units stacked on the axis,
the three switch-gate dividers on the right), the cross-quad pair with its tail and common-source MIM on
top; the two met5 tank trunks run either side of the axis with a finger onto each block's tank pads.

## Commands

Two commands do all the set-up on a fresh machine of this project's kind (ngspice, Magic, netgen,
KLayout, the sky130A kit under `PDK_ROOT` and the sign-off command `signoff` are the machine's; the
Python packages, gdstk among them, come from `requirements.txt`):

- `make`: the main job. Installs the Python packages, remakes the coil model (`coil/fit.py` writes
  `ip/coil.spice`), draws and extracts the core (`make layout`) and runs every bench at tt on it,
  printing each figure and row.
- `make test`: the tests. Installs the Python packages, draws and extracts the core, runs pytest
  (`tests/`), then the two sign-off runs: `signoff run signoff/core.toml` (the core alone: DRC, LVS,
  extraction, its rows) and `signoff run signoff/giltune.toml` (every bench at every corner on the
  extracted core, 30 fixed-seed mismatch samples for the gm margin, the planted faults). CI (`.ci/run`)
  prints `signoff/pending` and calls `make test`.

`signoff` is a tool that the project needs: it is the project's sign-off, and the last line of its run
is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
on `signoff/pending` with its reason; that is where Giltune is now (see the table above).

`make layout` runs `layout/core.py` (writes `build/gds/core.gds`, never committed, and
`build/gds/core_wires.spice`, whose committed copy `benches/core_wires.spice` signoff's [[rebuilt]]
compares with it), `signoff extract signoff/core.toml core` and `layout/regroup.py`; `make layout-png`
redraws `docs/plots/core_layout.png`. `make sizing` remakes the sizing tables at tt, ss_hot and ff_cold
(and ss_cold where a deck needs it); while designing, `signoff sim signoff/giltune.toml BENCH --corner
tt` runs one bench at one corner.

## Where things are

| path | what |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, the reasons for each device's size beside it; `ip/coil.spice` is generated |
| `coil/fit.py` | the coil model's generator: a ladder fitted to L and Q from Zd = Z11 + Z22 - Z21 - Z12 |
| `benches/` | plain ngspice decks, one a row set; `fixture.spice` wires the IP, coil, prescaler load, wire loads and sources as the specification reads them; `measure.py` takes the figures from the waveforms |
| `sizing/` | the sizing decks (gm/ID of nfet_01v8, the varactor's C-V, the bias block's devices, the bank switch) and their generated tables (`*.csv`, `*.txt`), which the device comments cite; `make sizing` remakes them |
| `signoff/` | `giltune.limits.toml` (the locked limits, an equal copy), `giltune.toml` (cells, benches, the project's own rows, faults), `core.toml` (the drawn core alone), `pending` |
| `layout/` | the core's layout in gdstk: `core.py` (assembly, tank trunks, the resistance the extraction drops), `pair.py`, `bank.py`, `varactor.py` (one block each, with its drawn-geometry resistances), `draw.py` (the shapes they are drawn from), `regroup.py` (the extraction regrouped into the drawn rows), `plot.py` (the layout's PNG) |
| `docs/` | `design-notes.md` (each design failure, its cause and fix; the schematic-against-extracted table), `review.md` (the reviews' findings, R1 to R14 and L1 to L9, and the runs that show their fixes), `plots/` |
| `docs/review-cases.md` | the second review's cases (issue 4) and what was run for each |
| `tests/` | pytest: the coil fit and the extraction's regrouping; `tests/faults/`: planted faults (deliberate test bugs) that the sign-off run applies to a copy |
