# Design review

The plan was reviewed once before any circuit existed, and a second reading of the plan added three
cases. Each finding that held is listed here with the test or run that now covers it. Figures come
from the CI run of commit c2c4f1a (`.ci/run` in a fresh clone, `signoff run signoff/tupref.toml`), unless a row
names another run. All are schematic figures (transistors, estimated wire loads).

## Findings of the first review

| | Failing case | Severity | Fix | Shown by | Status |
|---|---|---|---|---|---|
| R1 | M1 sits at 0.4 V of drain and M2 at VOUT, so the filter offset δ is several mV before mismatch | serious | matched NMOS cascodes on one bias, P1 cascoded like P2 | filter bench, `delta_mv` at each corner | δ = −0.57 mV (tt), −0.56 (slow), −0.39 (fast); the plan's 0.5 mV is missed by 0.07 mV at tt, the trimmed row holds |
| R2 | random δ from mirror mismatch exceeds the neighbours' reach | serious | M1 and M2 in moderate inversion with large areas, P1 and P2 at large overdrive | trim bench, `delta_mv` for every seed and the list of missed seeds | σ(δ) = 1.70 mV over 30 seeds against the 1.2 mV budget; every seed trims within 2.34 mV (limit 3) |
| R3 | in trim mode the multiplier clamps VREF at power-up | serious | NMOS switch across Rm in trim mode | chain bench from power-up in trim mode at every corner; pm row in trim mode | VOUT in trim mode 1.1986 V (tt), 1.1950 (slow), 1.1947 (fast) at 0.4 to 0.5 ms; trim-mode margin 65.4°, 70.6°, 58.9° |
| R4 | the W3p40 PNP leaves about 80 ppm/C after a trim to 1.200 V | serious | W0p68L0p68 array; tail headroom checked at slow | drift row; `tail_vsd_v` of the stability bench | drift 26.3 ppm/C (tt), 27.4 (slow), 36.2 (fast); tail VSD 0.239 V at slow (plan: 0.12 V) |
| R5 | a PTAT trim of the amplifier's offset leaves drift that the corner rows never see | serious | input pair sized for σ(Vos) ≈ 0.27 mV; a make target trims and sweeps the 30 seeds | `make drift-seeds`, recorded in docs/runs/drift-seeds.txt | 24.7 to 49.4 ppm/C over 30 seeds, σ 6.1 ppm/C, all within 60 |
| R6 | the trim switches' on-resistance breaks the binary weights | serious | LSB 2.3 mV, lvt PMOS switches at most 1 % of their segment | lsb row at every corner; model row | largest step 2.29 mV (tt), 1.78 (slow), 3.14 (fast); the model row is not built yet |
| R7 | the noise budget missed the floor above the multiplier's zero | serious | core at 1.5 µA a branch; the bench names the largest contributors | noise bench | 28.3 µV (tt), 21.6 (slow), 37.0 (fast); Rm is the largest contributor, 20.0 µV at tt and 25.3 µV at fast |
| R8 | a 16-bit error word overflows during the search; a neighbour wraps from 63 to 0 | serious | signed 22-bit word, neighbours clamped | sequencer's self-checking bench | not built yet; the rule stands in its pending entry |
| R9 | at the slow corner the supply never crosses 1.62 V | serious | reference instant from the source ramp, t0 = tramp·1.62/VDD | settle bench at the slow corner | 79.3 µs for the 1 µs ramp and 0 µs for the 1 ms ramp at slow |

## Cases of the second reading

| | Failing case | Fix | Shown by | Status |
|---|---|---|---|---|
| 1 | the model's bit weights are fixed, the transistors' are PTAT, and the model row compares codes only at the corner's own temperature | weights scale with absolute temperature, and model.err_mv compares all 64 codes at −40, 27 and 105 C | model bench | not built yet; the rule stands in the model's pending entry |
| 2 | a loop broken at the amplifier's high-impedance output loses its load, so a printed 65° can be 35° | the loop stays closed and loaded, and the margin comes from a double (voltage and current) injection at the amplifier output; the macro gives the amplifier output a port of its own for that | stability bench; the known loop in tests/cases/known_loop.sp with tests/test_measure.py | fixed: on the known loop the method reads 58.45° against 58.45° analytic, where a voltage injection reads 93.1° and an L and C break 90.1° |
| 3 | a plain binary search stops up to one LSB below the target, so parts with a budgeted δ fail | the search ends by measuring the final code and the one above and keeping the nearer, before trim mode is left | trim bench (benches/trim_search.cir) | fixed in the procedure on transistors; the sequencer is not built yet and carries the rule in its pending entry |

## Changes since the review

Three changes to the plan came from simulation and have not had a review of their own:

- The core runs near 1.22 V, the zero-TC output of the W0p68L0p68 PNP in these models, and a
  resistive divider (0.5 µA) gives 1.200 V to the filter. Trimmed straight to 1.200 V the core
  drifted 58 to 71 ppm/C.
- The start-up has two senses: one NMOS threshold releases a kick on the amplifier's bias, and a
  sense referred to a PNP diode (about 0.9 V) releases a small tilt of va above vb. The amplifier's
  bias has its own small reference so that it starts within microseconds.
- Rm and the two 48 MΩ bias-line resistors are tupref_rm cells in the macro, beside the filter,
  and the bias-line filters are shorted in trim mode.
