# Tupref datasheet

Tupref is a trimmed, low-noise 1.2 V reference hard macro for the ADC and comparators of a SKY130
microcontroller. A Kuijk bandgap core on a 1:24 PNP array with base-current compensation sets VREF
near 1.22 V, and a 6-bit trim of its resistor string moves it in steps of about 2.3 mV. A
two-stage Miller amplifier closes the core's loop, and a divider takes 1.200 V from VREF. The
divider feeds a 1 MΩ resistor into a resistor-enhanced current-mode capacitor multiplier, which
makes 50 pF of MIM act as a capacitor of several nF. The filtered node is the output pin VOUT,
with no external part and no extra pin. A trim-mode pin bypasses the filter so that a tester sees
the core directly during the production trim. A supervisor powers the macro down while EN is
low, holds the bypass closed until the core and the supply are good, releases it in two steps and
then raises READY.

Every figure below was simulated in ngspice 45 on the sky130A kit. The core (bandgap, trim string
and amplifier) is its drawn and extracted layout, capacitance only. The start-up, bias, filter and
supervisor are schematics with estimated wire loads. Each figure names the run that made it.

## Block diagram

```
 TRIM[5:0] ──► core: Q1 │ 24×Q, R1a R1b R2, Rbase, trim string ◄ VREF ─────┐
                  va, vb ─────────────────────────────────► amplifier ─────┘
 start-up ──► kicks the amplifier's bias, tilts va until the core conducts
 bias ◄── reference currents from VREF ──► amplifier, P1, P2, cascodes

 VREF ──[ divider ]── 1.200 V ──[ R 1 MΩ ]──┬── VOUT (≤ 2 pF)
                      TRIM_MODE ─[TG]───────┤
                                            └── multiplier: Cs from VOUT to G2, Rm from G2 to G1,
                                                M1 diode fed by P1, M2 at VOUT fed by P2
 supervisor ──► EN: power switch for every block; core good and supply good ──► TG, then Rm
               and bias lines 2.8 to 6.2 ms later ──► READY
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and substrate |
| VOUT | output | filtered 1.200 V, for high-impedance loads of at most 2 pF |
| TRIM[5:0] | input | trim code, at the logic supply's levels; a higher code gives a higher VOUT |
| TRIM_MODE | input | high bypasses the filter (resistor, Rm and the bias-line filters) for the production trim |
| EN | input | high enables, at the logic supply's levels; low powers the macro down and pulls VOUT to VSS |
| READY | output | CMOS on VDD, high once VOUT is within 1 mV of its settled value |

## Electrical characteristics

Over 1.62 to 1.98 V and −40 to 105 C. The three corners are tt (1.8 V, 27 C, typical passives), slow
(ss, 1.62 V, −40 C, resistors and capacitors high) and fast (ff, 1.98 V, 105 C, passives low). "Min" and "max"
are over the three corners unless the conditions name seeds. The sources are named below the
table.

| Parameter | Conditions | Min | Typ (tt) | Max | Specification | Source |
|---|---|---|---|---|---|---|
| VOUT after trim | 27 C, tt, 200 mismatch seeds | −1.08 mV | | +1.11 mV | within ±3 mV of 1.200 V | [T] |
| VOUT before trim | mid code, 27 C, tt, 200 seeds | −9.5 mV | σ 4.07 mV | +14.1 mV | printed | [T] |
| VOUT, mid code | after power-up | 1.1991 V | 1.2039 V | 1.2039 V | 1.14 to 1.26 V | [D] chain |
| Trim step (LSB) | largest step between adjacent codes | 1.77 mV | 2.30 mV | 2.93 mV | at most 4 mV | [C] codes |
| Trim range | VREF at code 0 to code 63, tt | | 1.1527 to 1.2977 V | | | [C] codes |
| Drift, box method | trimmed at 27 C, −40 to 105 C | 24.8 ppm/C | 27.4 ppm/C | 32.6 ppm/C | at most 60 ppm/C | [C] drift |
| Drift over seeds | trimmed at 27 C, 30 seeds at each corner | 22.4 ppm/C | 23.1 to 39.6 ppm/C | 45.2 ppm/C | at most 60 ppm/C | [S] |
| Output noise | 10 Hz to 100 kHz | 20.2 µV rms | 25.4 µV rms | 31.7 µV rms | at most 60 µV rms | [D] noise |
| Output noise | 0.1 to 10 Hz | 17.7 µV rms | 18.7 µV rms | 19.0 µV rms | | [D] noise |
| Filter −3 dB frequency | normal mode | 6.0 Hz | 10.4 Hz | 19.4 Hz | at most 25 Hz | [D] filter |
| Filter offset δ | normal-mode VOUT less the filter input, nominal | 0.12 mV | 0.12 mV | 0.30 mV | | [D] filter |
| PSRR at VOUT | 1 kHz | 85.3 dB | 92.4 dB | 92.4 dB | at least 60 dB | [D] psrr |
| Line regulation | 1.62 to 1.98 V, mid code | 189 µV/V | 242 µV/V | 383 µV/V | | [D] line |
| Supply current | normal mode, after power-up | 8.29 µA | 9.94 µA | 11.78 µA | at most 20 µA at tt | [D] chain |
| Core settling | VREF within 1 % after VDD crosses 1.62 V, 1 µs ramp | 40.8 µs | 43.8 µs | 53.8 µs | at most 200 µs | [P] |
| VOUT ready | within 1 mV of its settled value after VDD crosses 1.62 V, normal mode, 1 µs / 1 ms ramp | 0.37 / 0.15 ms | 0.45 / 0.23 ms | 1.42 ms, either ramp | | [P] |
| Power-up overshoot | VOUT above its settled value after VDD crosses 1.62 V, normal mode, 1 µs / 1 ms ramp | 32.3 / 9.9 mV | 32.3 / 10.1 mV | 86.6 mV, either ramp | | [P] |
| Phase margin | normal / trim mode | 78.2° / 74.8° | 81.0° / 78.4° | 82.7° / 80.7° | at least 45° | [D] stability |
| Gain margin | normal / trim mode | 12.9 / 15.0 dB | 15.3 / 17.0 dB | 17.3 / 18.7 dB | | [D] stability |
| DC load error | VOUT change per nA drawn | 0.96 mV/nA | 1.04 mV/nA | 1.12 mV/nA | | [D] load |
| Model against transistors | VOUT in trim mode, 64 codes at −40, 27 and 105 C | 0.081 mV | 0.086 mV | 0.094 mV | at most 1 mV | [M] |

Sources. Every transistor figure simulates the drawn core's extracted layout (capacitance only)
with the other blocks as schematics. [D], [C], [T], [S] and [M] were run on the design before the
supervisor (its power-up hold in place); [P] on the supervisor design.
At the slow corner the powerup deck rerun with largest steps of 0.25 to 1 µs instead of its
50 µs gave ready times up to 18 µs later and, on the 1 ms ramp, overshoots up to 2.0 mV larger
([P] steps), so the maxima there are the largest over these runs, those of the 1 µs ramp (the
ready time rounded up), which bound both ramps.

- [D] The datasheet runs, `make datasheet-runs` on commit a962ae7 (folders build/datasheet,
  build/datasheet-stability, build/datasheet-powerup, build/datasheet-load).
- [P] The power-up benches on the supervisor design, commit fc0d1de: `signoff sim
  signoff/tupref.toml powerup --corner tt,slow,fast --samples 0` (doc/runs/powerup.txt), whose
  10 ms and 100 ms ramps give 0 ms and 0 mV at every corner, and `signoff sim
  signoff/tupref.toml settle --corner tt,slow,fast --samples 0` (doc/runs/settle.txt).
  [P] steps: that powerup deck rerun on commit 48c8bed at slow from copies of its run folders,
  the 1 ms ramp with the largest step set to 1 and 0.5 µs (Gear) and 0.5 and 0.25 µs
  (trapezoidal), the 1 µs ramp to 0.5 and 0.25 µs (trapezoidal) (doc/runs/powerup-step.txt).
- [C] The CI run of commit fae67f1 (`.ci/run` in a fresh clone, signoff/tupref.toml).
- [T] `make trim-seeds`, 200 seeds at tt (doc/runs/trim-seeds.txt).
- [S] `make drift-seeds`, 30 seeds at each corner (doc/runs/drift-seeds.txt).
- [M] The model bench, `signoff sim doc/datasheet.toml model --corner tt,slow,fast`
  (build/datasheet-model, commit a962ae7); Icarus and Verilator give the same figures.


## Curves

The curves are drawn by tools/datasheet_plots.py (`make datasheet`) from the runs named under
each one; the corner colours are tt blue, slow green and fast red.

![VOUT against temperature](figures/vout_temperature.png)

VOUT against temperature for 30 mismatch seeds at tt, each trimmed at 27 C by the production
procedure on the transistors ([S]). The spread at 27 C is the trim's residue. Every seed holds
60 ppm/C: the worst of 30 is 39.6 ppm/C at tt, 45.2 at slow and 36.9 at fast. The 1:24 array with
a resistor in each base keeps the PNP's low and mismatched beta out of the core's ΔVEB; the 1:8
array without them let one fast seed of 30 drift 75.6 ppm/C.

![Trim error histograms](figures/trim_histogram.png)

VOUT − 1.200 V at 27 C over the 200 seeds of [T], at mid code (left) and after the production
trim (right).

![Line regulation](figures/line.png)

VOUT against a static supply from 1.62 to 1.98 V in normal mode, mid code ([D] line).

![Trim characteristic](figures/trim_codes.png)

VOUT in trim mode against code at −40, 27 and 105 C on the transistors, with the behavioural
model's values at each code ([M], tt). The step grows with absolute temperature, because the
trim string carries the core's PTAT current.

![Output noise density](figures/noise.png)

Output noise density in normal mode ([D] noise). Below about 10 Hz the density rises, because
Rm's thermal noise between the mirror gates reaches VOUT multiplied by R·gm2 (about 10); from 0.1
to 10 Hz VOUT carries 18 to 19 µV rms. Above the pole the multiplier's floor and the 40 pF of
gate on VOUT shape the density.

![PSRR](figures/psrr.png)

Supply rejection at VOUT (solid) and at the core's VREF (dotted) from 1 Hz to 1 MHz ([D] psrr).
From 1 to 100 Hz VOUT rejects 72 to 88 dB over the corners. Above a few kHz the core's own
rejection falls toward 16 dB, and the filter's floor (the multiplier's series resistance against
R) limits what reaches VOUT: the least rejection is 56 to 58 dB, near 200 to 220 kHz.

![Filter transfer](figures/filter.png)

VOUT over VREF in normal mode, with an AC current injected into VREF ([D] filter). The floor
above the multiplier's zero is the ratio of its series resistance to R, rolled off by the gate
capacitance on VOUT.

![Loop gain](figures/loop_gain.png)

Loop gain of the error amplifier in normal mode (solid) and trim mode (dashed), broken at the
amplifier's output by double injection ([D] stability).

![Power-up](figures/powerup.png)

Left: VOUT after a supply ramp of 1 µs (solid) or 1 ms (dashed) with TRIM_MODE low throughout
([D] powerup, recorded on commit a962ae7 with the power-up hold that the supervisor has since
replaced; the curves are not redrawn yet). The bypass lets VOUT follow the core, including its
start-up overshoot. Right: the whole
chain from power-up in trim mode, released to normal mode at 0.5 ms ([D] chain).

![Layout](tupref_core.png)

The drawn core, tupref_core (about 223 by 266 µm, 59,327 µm²): the 7×7 PNP block with Q1 in the
centre of 24 units and a ring of dummies, the branch resistors interleaved with end dummies, the
trim string in one row with its switches, and the amplifier with its common-centroid input quad.


## Application notes

### Load

VOUT is the filter's output, so its DC output resistance is the 1 MΩ series resistor. A DC load
current moves VOUT by about 1 mV per nA (0.96 to 1.12 mV/nA over the corners, [D] load), and the
trim, which runs with no load, does not take it out. Keep the DC load below 100 pA, which costs
0.1 mV, and the capacitive load at or below 2 pF, which the stability and settling figures
include.

A sampling input draws charge at every conversion. The load bench joins a discharged 2 pF
capacitor to VOUT through a transmission gate for half of every 1 ms period. Once settled, VOUT
sits 2.8 to 3.4 mV low on average, and the sampled value is 2.2 to 3.0 mV low ([D] load). The
error is close to R·C·V·f (2.4 mV here) and grows in proportion to the sampling rate and the
capacitance. An ADC or comparator that samples its reference must therefore take VOUT through a
buffer unless R·C·V·f stays well below its error budget (for 0.1 mV and 2 pF, below about
40 samples a second).

### TRIM_MODE

TRIM_MODE low is normal operation. TRIM_MODE high bypasses the filter: the transmission gate
shorts the 1 MΩ resistor, an NMOS switch shorts Rm, and the bias-line filters are shorted, so VOUT
follows the core's 1.200 V tap within tens of µs of a code change. The noise is then that of the
core, and the filter's rejection is gone.

### Enable, READY and power sequence

EN low opens a PMOS switch in the supply of the core, amplifier, bias, filter and supervisor and
pulls VOUT to VSS. Only the EN input stage and READY's driver stay on VDD, so the macro draws
6.4 pA at tt, 5.0 pA at slow and 53 pA at fast in power-down ([E]), against 250 pA typical for the
open SKY130 reference and a limit of 100 nA. EN high repeats the power-up sequence.

The supervisor holds the whole bypass closed (the TG, the Rm switch and the bias-line switches,
as in trim mode) until four conditions hold: the start-up has released, the core's branch
current exceeds that of a reference PNP at 1/67 of its current density, the amplifier's inputs
lie within about 8 mV, and the supply, divided by 9/7, exceeds VREF (about 1.57 V, with 19 mV of
hysteresis). Any false condition closes the bypass and pulls READY low at once.

| Step | After | tt | slow | fast |
|---|---|---|---|---|
| Core good | supply above 1.57 V, start-up released, 30 µs power-on delay | | | |
| TG opens, Rm and bias lines still shorted | core good | 0.6 ms | 0.4 ms | 0.8 ms |
| Rm and bias-line switches open, READY rises | TG opening | 5.1 ms | 2.8 ms | 6.2 ms |
| READY high after the supply crosses 1.62 V | 1 µs to 100 ms ramps | 2.5 to 5.8 ms | 0.6 to 3.2 ms | 3.1 to 7.1 ms |
| VOUT within 1 mV of its settled value | supply crossing 1.62 V | 0 to 0.45 ms | 0 to 1.4 ms | 0 to 0.37 ms |
| Largest VOUT error while READY is high | four ramps | 0.21 mV | 0.27 mV | 0.47 mV |
| READY after EN rises | EN low for 1 ms | 5.8 ms | 3.2 ms | 7.1 ms |

Between TG and Rm, VOUT reaches its final value behind about 2·Cs and 1/gm2, so READY does not
rise until δ has been travelled. After a brown-out to 1.2, 0.9 or 0 V for 10 µs or 1 ms, VOUT is
back within 1 mV 0.02 to 0.63 ms after the supply returns, and READY returns with the sequence
above. READY falls within 0.15 to 0.2 µs of a supply edge of 1 µs, and VOUT stays within 0.63 mV
of its settled value while READY is high for dips to 1.2 and 0.9 V; a dip straight to 0 V moves
VOUT by 1.1 to 1.7 mV before READY falls ([B]). A system that samples VOUT during a supply fault
must treat samples taken within 1 µs of the fault as unchecked.

Sources of this section: [E] enable bench, [B] brown-out bench, the table from the powerup bench,
all from `signoff sim signoff/tupref.toml powerup brownout enable --corner tt,slow,fast
--samples 0` on the design of commit 38b55fe.

### Production trim

The trim runs at 27 C from a tester, with a meter that reads VOUT − 1.200 V. The trim sequencer
(rtl/tupref_trim.sv) is synthesisable SystemVerilog for the tester or a test controller, never
inside the macro, because a clock beside the reference would add noise.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | input | clock and active-low asynchronous reset |
| start | input | begins a trim |
| meas_valid, meas_uv[21:0] | input | the meter's reading of VOUT − 1.200 V in µV, signed |
| step_cycles[15:0] | input | cycles to wait after each code in trim mode |
| wait_cycles[23:0] | input | cycles to wait after leaving trim mode |
| trim[5:0], trim_mode | output | drive the macro's pins |
| meas_req | output | asks the meter for a reading |
| done, fail | output | end of trim; the kept code's error exceeds 3 mV |

With TRIM_MODE high the sequencer binary-searches the code toward 1.200 V, then measures the
final code and the one above and keeps the nearer. It then leaves trim mode, waits wait_cycles,
measures the kept code and its two neighbours (clamped to 0 and 63) and keeps the nearest, which
takes out the filter's offset δ. A part that cannot reach 1.200 V within 3 mV, or a dead part,
ends with fail set.

Timing at a 1 MHz tester clock:

- step_cycles: the transistor sweep of the model bench holds each code for 1 ms, because a bit
  flip kicks VOUT by about 10 mV for tens of µs in trim mode (on the 1:8 core a 40 µs hold read
  the LSB 12 % low).
  Use step_cycles = 1000.
- wait_cycles: five time constants of the slowest pole, 5.98 Hz at the slow corner
  (τ = 26.6 ms, [D] filter), so wait_cycles = 133,000.

The sequencer's bench runs the procedure on the behavioural model with step_cycles = 100 (the
model's trim mode has no settling of its own) and wait_cycles = 133,000. It passes every case:
a nominal part, readings beyond ±32.8 mV, δ of ±3.5 mV, targets beyond both ends of the range,
searches that end at codes 0 and 63, a dead part, and a reset during the search. Through the
kit's stock OpenROAD flow on sky130hd at 10 MHz it closes with positive setup and hold slack at
the slow and fast corners under a 5 % derate, and routes with no violation.

### Behavioural model

model/tupref_model.sv is a real-number SystemVerilog model of the macro for Icarus Verilog
(`-g2012`) and Verilator. Its inputs are vdd and temp_c as reals, trim[5:0] and trim_mode; its
output vout is a real. It holds VOUT in trim mode as an offset with a quadratic in temperature
and a supply slope, plus six bit weights proportional to absolute temperature with their own
corrections and a change with supply. In normal mode it adds δ with its temperature and supply
terms and steps the filter's pole and zero in time (parameter STEP_NS). VOUT is clamped between 0
and vdd.

Its 31 parameters are read from a file of bare numbers (parameter PARAM_FILE), in the order listed
in the model's source. The model bench fits them at each corner from transistor runs of codes 0
and 2^k at −40, 27 and 105 C and two supplies, trim mode on and off, and one AC run of the filter,
and then compares the model with all 64 codes at the three temperatures: the worst difference is
0.08 to 0.09 mV ([M]), against a limit of 1 mV. The model's pole lies 3 to 5 % below the
transistors' −3 dB frequency (10.0 against 10.4 Hz at tt), because the filter's zero lifts the
−3 dB point.

