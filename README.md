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
          │  core (ip/core.spice)                       │
          ├─ bank: 1:2:4 MIM-switch-MIM + fixed MIM ────┤  <- SW[2:0], SWB[2:0], VMID   (ip/bank.spice)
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

Two runs on this machine (8 cores), 2026-12-25, both on the schematic (the core is not drawn yet, so no
row is on extracted transistors); every circuit bench carries the route and core-wiring capacitance and
0.3 Ohm a side of tank trunk resistance (`benches/fixture.spice`) until extraction replaces them:
- **tt column**: `signoff sim signoff/giltune.toml band swing startup power coil --corner tt` (63 s);
- **worst column**: `signoff run signoff/giltune.toml` (what `make test` and CI run): every bench at all
  five corners, 30 fixed-seed mismatch samples at ss_hot for the gm margin, and the two planted faults;
  the worst value of each row and the corner that gave it. Verdict **SIGNOFF OPEN** (everything that
  fails is on `signoff/pending`); wall time 4 min 44 s.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| band_low: code 7's lowest frequency | <= 2.30 GHz | 2.130 GHz | 2.241 GHz (ff_cold) | met |
| band_high: code 0's highest frequency | >= 2.60 GHz | 2.896 GHz | 2.808 GHz (ss_cold) | met |
| startup: EN to 90% amplitude, 1 mV kick | <= 150 ns | 12.1 ns | 15.1 ns (ss_hot) | met |
| gm_margin: negative conductance over loss | >= 2 | | 2.35 (ss_hot, sample 26 of 30) | met |
| swing: buffered, into the prescaler load | >= 400 mVpp | 1020 mV | 901 mV (ss_hot) | met |
| overlap (model) | >= 20 % | | | not built (model, issue 3) |
| power | <= 18 mW | 11.70 mW | (tt only) | met |
| phase_noise (model) | <= -108 dBc/Hz | | | not built (model, issue 3) |
| model_freq (model) | <= 1.5 % | | | not built (model, issue 3) |
| coil_l: L error, 2.2 to 2.8 GHz | <= 3 % | 1.02 % | (tt only) | met |
| coil_q: Q error, 2.2 to 2.8 GHz | <= 10 % | 0.25 % | (tt only) | met |
| coil_rezd: least Re(Zd) | >= 0.001 Ohm | 0.400 Ohm | (tt only) | met |
| coil_srf: self-resonance | >= 7 GHz | 9.02 GHz | (tt only) | met |
| stretch: phase_noise_typ (model) | <= -114 dBc/Hz | | | not built (model, issue 3) |
| stretch: pushing | <= 60 MHz/V | | 31.8 MHz/V (tt) | met |
| reported: peak_voltage at VDD 1.98 V | shown against 1.98 V | | 1.9802 V (ff_cold) | above by 0.2 mV: a static gate output at VDD (pending) |

The project's own rows in the same sign-off run. Binding: the tank's resonance monotonic in VTUNE at
codes 0 and 7 at every corner (R1; a goal holds it at 1, and the planted fault
`tests/faults/r1_varactor_well.patch`, the varactors' n-well on VTUNE, is caught by it); V(IREF) with
EN low a diode voltage, 0.76 to 0.81 V (R13; the planted fault `tests/faults/r13_reference_switch.patch`,
a switch in the reference's path, is caught by it). Stretch, against the plan's budgets: bank on-state Q
at least 46.8 (ss_hot, plan >= 40); bank off/on at most 0.186 (ss_hot_rclow, plan <= 0.2); tail current
within 2.7% of 0.45 mA x (6 + trim) (ss_cold); EN to 90% tail current at most 6.0 ns (ss_hot).

## Commands

Two commands do all the set-up on a fresh machine of this project's kind (ngspice, the sky130A kit under
`PDK_ROOT` and the sign-off command `signoff` are the machine's; the Python packages come from
`requirements.txt`):

- `make`: the main job. Installs the Python packages, remakes the coil model (`coil/fit.py` writes
  `ip/coil.spice`) and runs every bench at tt, printing each figure and row.
- `make test`: the tests. Installs the Python packages, runs pytest (`tests/`), then the whole sign-off
  run, `signoff run signoff/giltune.toml`: every bench at every corner, 30 fixed-seed mismatch samples
  for the gm margin. CI (`.ci/run`) prints `signoff/pending` and calls `make test`.

`signoff` is a tool that the project needs: it is the project's sign-off, and the last line of its run
is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
on `signoff/pending` with its reason; that is where Giltune is now (see the table above).

`make sizing` remakes the sizing tables at tt, ss_hot and ff_cold (and ss_cold where a deck needs it);
while designing, `signoff sim signoff/giltune.toml BENCH --corner tt` runs one bench at one
corner.

## Where things are

| path | what |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, the reasons for each device's size beside it; `ip/coil.spice` is generated |
| `coil/fit.py` | the coil model's generator: a ladder fitted to L and Q from Zd = Z11 + Z22 - Z21 - Z12 |
| `benches/` | plain ngspice decks, one a row set; `fixture.spice` wires the IP, coil, prescaler load, wire loads and sources as the specification reads them; `measure.py` takes the figures from the waveforms |
| `sizing/` | the sizing decks (gm/ID of nfet_01v8, the varactor's C-V, the bias block's devices, the bank switch) and their generated tables (`*.csv`, `*.txt`), which the device comments cite; `make sizing` remakes them |
| `signoff/` | `giltune.limits.toml` (the locked limits, an equal copy), `giltune.toml` (cells, benches, the project's own rows), `pending` |
| `docs/` | `design-notes.md` (each design failure, its cause and fix), `review.md` (the plan review's findings and the runs that show their fixes), `plots/` |
| `docs/review-cases.md` | the second review's cases (issue 4) and what was run for each |
| `tests/` | pytest: the coil fit; `tests/faults/`: planted faults (deliberate test bugs) that the sign-off run applies to a copy |
