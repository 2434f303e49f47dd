# Tupref

Tupref is a trimmed, low-noise 1.2 V reference hard macro for the ADC and comparators of a SKY130
microcontroller. A Kuijk bandgap core with a 6-bit trim sets VREF, a two-stage Miller amplifier
closes its loop, and a 1 MΩ res_high_po resistor feeds a resistor-enhanced current-mode capacitor
multiplier, which turns 50 pF of MIM into a filter pole near 12 Hz with no external part. The
filtered node is the output pin VOUT. A trim-mode pin shorts the filter so that a tester sees the
core directly during the production trim.

```
 TRIM[5:0] ──► core: Q1 │ 8×Q, R1a R1b R2, trim string R0 ◄──── VREF ─────┐
                  va, vb ───────────────────────────────► amplifier ──────┘
 start-up ──► kicks the amplifier's bias, tilts va until the core conducts │
 bias ◄── reference currents from VREF ──► amplifier, P1, P2, cascodes     │
                                                                           │
 VREF ──[ divider ]── 1.200 V ──[ R 1 MΩ ]──┬── VOUT (≤ 2 pF)              │
                      TRIM_MODE ─[TG]───────┤
                                            └── multiplier: Cs from VOUT to G2, Rm from G2 to G1,
                                                M1 cascoded diode fed by P1, M2 cascoded at VOUT
                                                fed by P2, TRIM_MODE shorts Rm and the bias filters
```

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and substrate |
| VOUT | output | filtered 1.200 V, high-impedance loads of at most 2 pF |
| TRIM[5:0] | input | trim code, 32 is the mid code, code up moves VOUT up |
| TRIM_MODE | input | high shorts the filter resistor, Rm and the bias-line filters for the production trim |

## Results

All figures are from the schematic (transistors with junction areas and estimated wire loads) and
come from the CI run of commit c2c4f1a (`.ci/run` in a fresh clone, `signoff run
signoff/tupref.toml`, verdict SIGNOFF OPEN), except the seed sweep, which names its own run.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| VOUT, mid code, after power-up (function_typ, function) | 1.176 to 1.224 V at tt, 1.14 to 1.26 V | 1.1982 V | 1.1948 V | 1.1944 V |
| Supply current (idd) | at most 20 µA at tt | 9.14 µA | | |
| Core settling after the supply crosses 1.62 V, 1 µs / 1 ms ramp (settle) | at most 200 µs | 36.7 / 0 µs | 79.3 / 0 µs | 54.0 / 0 µs |
| Phase margin, normal / trim mode (pm) | at least 45° | 70.3° / 65.4° | 74.2° / 70.6° | 64.0° / 58.9° |
| Error after the production trim, 30 seeds (trimmed) | at most 3 mV | 2.34 mV worst | | |
| Trim search converges, 30 seeds (converged) | every seed | 30 of 30 | | |
| Untrimmed error at mid code, 3σ about the mean (untrimmed) | printed | −22.4 to +15.6 mV | | |
| Largest step between adjacent codes (lsb) | at most 4 mV | 2.29 mV | 1.78 mV | 3.14 mV |
| Box-method drift, trimmed at 27 C (drift) | at most 60 ppm/C, stretch 30 | 26.3 ppm/C | 27.4 ppm/C | 36.2 ppm/C |
| Output noise, 10 Hz to 100 kHz (noise) | at most 60 µV, stretch 30 at tt | 28.3 µV | 21.6 µV | 37.0 µV |
| Filter −3 dB frequency (f3db) | at most 25 Hz | 12.1 Hz | 7.0 Hz | 22.5 Hz |
| PSRR at 1 kHz at VOUT (psrr) | at least 60 dB | 69.5 dB | 66.1 dB | 67.8 dB |
| Model against transistors (model) | at most 1 mV | not built | | |
| Sequencer bench, reset test, slack and routing (seq_*) | see the limits | not built | | |

The drift stretch goal is missed at the fast corner. The behavioural model, the trim sequencer with
its OpenROAD flow, the drawn core and the planted faults are not built yet; they stand in
signoff/pending. Trimmed drift over the 30 mismatch seeds at typical is 24.7 to 49.4 ppm/C
(`make drift-seeds`, recorded in docs/runs/drift-seeds.txt).

## Layout of the repository

| Path | Contents |
|---|---|
| design/ | device lists of the leaf cells (`*.net`) and the hand-written macro `tupref.sp` |
| xschem/ | schematics and symbols, generated from design/ by tools/net2sch.py |
| tools/ | schematic generator, Rm simulation netlist writer, measurement code |
| benches/ | ngspice decks of every bench and the production trim |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| tests/ | measurement and Rm tests with their cases |
| docs/ | design notes, the design review and recorded long runs |

## Setting up and running

A fresh machine needs ngspice 45, xschem, Python 3, make, the sky130A kit under `$PDK_ROOT` and
`signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is
signed off; SIGNOFF OPEN means that every failure is on the list in signoff/pending.

The whole chain at typical, from power-up, printing VOUT and the supply current:

    make chain

The tests: the measurement and Rm tests, then `signoff run` on each configuration in signoff/:

    make check

`make drift-seeds` runs the production trim and the drift sweep on the 30 mismatch seeds (about
three minutes on 8 cores) and records the result in docs/runs/drift-seeds.txt.
