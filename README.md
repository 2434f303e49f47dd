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

RESULTS_TABLE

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
