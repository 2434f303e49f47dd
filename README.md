# Tupref

Tupref is a trimmed, low-noise 1.2 V reference hard macro for the ADC and comparators of a SKY130
microcontroller. A Kuijk bandgap core with a 6-bit trim sets VREF, a two-stage Miller amplifier
closes its loop, and a 1 MΩ res_high_po resistor feeds a resistor-enhanced current-mode capacitor
multiplier, which turns 50 pF of MIM into a filter pole near 12 Hz with no external part. The
filtered node is the output pin VOUT. A trim-mode pin shorts the filter so that a tester sees the
core directly during the production trim. A supervisor switches the macro's supply with the EN
pin, releases the filter's bypass in two steps once the core and the supply are good, and raises
READY once VOUT has settled.

```
 TRIM[5:0] ──► core: Q1 │ 24×Q, R1a R1b R2, Rbase, trim string R0 ◄ VREF ─┐
                  va, vb ───────────────────────────────► amplifier ──────┘
 start-up ──► kicks the amplifier's bias, tilts va until the core conducts │
 bias ◄── reference currents from VREF ──► amplifier, P1, P2, cascodes     │
                                                                           │
 VREF ──[ divider ]── 1.200 V ──[ R 1 MΩ ]──┬── VOUT (≤ 2 pF)              │
                      TRIM_MODE ─[TG]───────┤
                                            └── multiplier: Cs from VOUT to G2, Rm from G2 to G1,
                                                M1 cascoded diode fed by P1, M2 cascoded at VOUT
                                                fed by P2, TRIM_MODE shorts Rm and the bias filters
 supervisor ──► EN switches every block's supply; core good and supply good release the TG,
                then Rm and the bias lines 2.8 to 6.2 ms later, then READY
```

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and substrate |
| VOUT | output | filtered 1.200 V, high-impedance loads of at most 2 pF |
| TRIM[5:0] | input | trim code, 32 is the mid code, code up moves VOUT up |
| TRIM_MODE | input | high shorts the filter resistor, Rm and the bias-line filters for the production trim |
| EN | input | high enables, at the trim inputs' levels; low powers the macro down and pulls VOUT to VSS |
| READY | output | CMOS on VDD, high once VOUT is within 1 mV of its settled value |

The bandgap core, its trim string and the error amplifier are one drawn cell, tupref_core
(layout/tupref_core.tcl, about 223 by 266 µm, 59,327 µm²). The other blocks are schematics. The
datasheet, with its curves and application notes, is [doc/datasheet.md](doc/datasheet.md).

![Drawn core](doc/tupref_core.png)


## Results

### Supervisor, enable and ready

`signoff run signoff/tupref.toml` on commit 38b55fe (extracted core; start-up, bias, filter and
supervisor as schematics) gave the rows below. The same run failed the drift row at slow and fast
and gave no lsb at slow, because operating points of those sweeps fell back to a transient (design
notes, "Supervisor"). Newton limits of 500 in the drift deck mend slow and fast but break tt, so
drift and lsb at slow stand open in signoff/pending, with three crossing rows that fail the same
way in the fresh-clone CI run of commit 7648ab6. The figures of the older table further down come from the design before the
supervisor and the headroom repair.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Supply current (idd) | at most 20 µA, supervisor budget 10.3 µA | 10.27 µA | | |
| Supply current with EN low, from the transient (idd_off) | at most 100 nA | 6.4 pA | 5.0 pA | 53 pA |
| VOUT within 1 mV of its settled value, ramps of 1 µs to 100 ms (ready) | at most 10 ms | 0 to 0.45 ms | 0 to 1.40 ms | 0 to 0.37 ms |
| READY after the supply crosses 1.62 V, four ramps (ready_pin) | at most 10 ms | 2.5 to 5.8 ms | 0.6 to 3.2 ms | 3.1 to 7.1 ms |
| VOUT's largest error while READY is high, four ramps (ready_error) | at most 1 mV | 0.21 mV | 0.27 mV | 0.47 mV |
| Recovery after dips to 1.2, 0.9 and 0 V of 10 µs and 1 ms (brownout_recovery) | at most 10 ms | 0.03 to 0.32 ms | 0.03 to 0.63 ms | 0.02 to 0.30 ms |
| VOUT's error while READY is high, dips to 1.2 and 0.9 V (brownout_ready_error) | at most 1 mV | 0.38 mV | 0.30 mV | 0.63 mV |
| The same, dips to 0 V (brownout_ready_error_zero, open) | at most 1 mV | 1.21 mV | 1.69 mV | 1.08 mV |
| VOUT within 1 mV after EN rises, EN low for 1 ms (enable_ready) | at most 10 ms | 0.28 ms | 0.63 ms | 0.27 ms |
| VOUT within 1 mV after a 1 µs ramp, 30 mismatch samples (ready_mismatch) | at most 10 ms | | 1.42 ms worst | |
| VOUT's error while READY is high, 30 mismatch samples (ready_error_mismatch) | at most 1 mV | | 0.28 mV worst | |
| Headroom of P1, P2 and their replica (p_headroom) | at least 60 mV | 75.9 mV | 80.5 mV | 65.0 mV |

The rows that open the brown-out dips to 0 V stand in signoff/pending with their three design
attempts: a 1 µs edge to 0 V moves VOUT by 1 mV within 0.15 to 0.2 µs, before READY can fall.

### Before the supervisor


The rows below come from the CI run of commit fae67f1 (`.ci/run` in a fresh clone with an empty HOME and CI=true, exit 0 in 1,261 s, about 21 minutes on 8 cores while a trim-seed run used three of them for the first 15 minutes). A second whole run on commit 34ef559 (after fae67f1: documents, curves, run records, one comment in the layout script and the line number in the PNP fault's patch) passed the same way in 932 s, about 16 minutes, on an otherwise idle machine, with the same figures in every row. A third on commit b3178fc, after two changes to the layout script that leave its GDS identical (the shared hop helper and one length variable), passed the same way in 978 s with the same figures. After b3178fc only documents changed. The core is simulated as its extracted layout (capacitance
only) in every row; the start-up, bias, filter and hold are schematics with estimated wire loads.
Verdicts: `signoff/tupref.toml`, `signoff/tupref_core.toml` and `signoff/crossings.toml` each SIGNOFF PASS, with all four planted faults caught; 137 unit tests pass.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| VOUT, mid code, after power-up (function_typ, function) | 1.176 to 1.224 V at tt, 1.14 to 1.26 V | 1.2039 V | 1.1991 V | 1.2028 V |
| Supply current (idd) | at most 20 µA at tt | 9.94 µA | | |
| Core settling after the supply crosses 1.62 V, 1 µs / 1 ms ramp (settle) | at most 200 µs | 43.2 / 0 µs | 40.5 / 0 µs | 40.3 / 0 µs |
| Core settling, 30 mismatch samples, both ramps (settle_mismatch) | at most 200 µs | | 51.6 µs worst | |
| VOUT within 1 mV after power-up in normal mode, 1 µs / 1 ms ramp (ready) | at most 10 ms | 0.45 / 0.24 ms | 0.58 / 0.42 ms | 0.38 / 0.15 ms |
| Phase margin, normal / trim mode (pm) | at least 45° | 81.0° / 78.4° | 82.7° / 80.7° | 78.2° / 74.8° |
| Gain margin, normal / trim mode (gain_margin) | at least 10 dB | 15.3 / 17.0 dB | 17.3 / 18.7 dB | 12.9 / 15.0 dB |
| Error after the production trim, 30 seeds (trimmed) | at most 3 mV | 1.08 mV worst | | |
| Trim search converges, 30 seeds (converged) | every seed | 30 of 30 | | |
| Untrimmed error at mid code, 3σ about the mean (untrimmed) | printed | −8.0 to +14.2 mV | | |
| Largest step between adjacent codes (lsb) | at most 4 mV | 2.30 mV | 1.77 mV | 2.93 mV |
| Box-method drift, trimmed at 27 C (drift, trim_temperature) | at most 60 ppm/C, stretch 30 | 27.4 ppm/C | 32.6 ppm/C | 24.8 ppm/C |
| Output noise, 10 Hz to 100 kHz (noise) | at most 60 µV, stretch 30 at tt | 25.4 µV | 20.2 µV | 31.7 µV |
| Filter −3 dB frequency (f3db) | at most 25 Hz | 10.4 Hz | 6.0 Hz | 19.4 Hz |
| PSRR at 1 kHz at VOUT (psrr) | at least 60 dB | 92.4 dB | 87.1 dB | 85.3 dB |
| Model against transistors, 64 codes at −40, 27 and 105 C, Icarus and Verilator (model) | at most 1 mV | 0.086 mV | 0.094 mV | 0.081 mV |
| Sequencer bench failures, ten cases in Icarus and Verilator (seq_bench) | 0 | 0 | | |
| Sequencer outputs unknown after reset, Icarus (seq_reset) | 0 | 0 | | |
| Sequencer worst slack at the slow / fast Liberty corner, 5 % derate (seq_slack_slow, seq_slack_fast) | at least 0 | 1.389 / 0.129 ns | | |
| Sequencer routing violations (seq_route) | 0 | 0 | | |

The model and sequencer rows come from the behavioural model, the sequencer's rows from its
bench, reset test and OpenROAD flow; the others from the transistors. The drawn core on its own
(`signoff/tupref_core.toml`, same run) passes DRC in the kit's KLayout deck and in Magic, matches
its schematic in Netgen, and gives a largest step of 2.30, 1.77 and 2.93 mV at tt, slow and fast
on the extracted netlist. The crossing rows (`signoff/crossings.toml`, same run) give PSRR of at
least 71.2 dB at the three low-supply crossings, drift of 27.6 (sf) and 28.4 ppm/C (fs), and a
gain margin of at least 12.8 dB at five crossings.

The planted faults, each a patch that signoff applies to a copy: the Rm switch driven by the
inverted trim signal (caught by the f3db row), the bit-4 trim switch drawn as a standard-threshold
device in schematic and layout (caught by the model row), the wrap of the neighbour above code 63
in the sequencer (caught by its bench), and the emitter contacts of the PNP array's top row left
out (caught by LVS).

The drift stretch goal of 30 ppm/C is missed at the slow corner by 2.6 ppm/C; it gates nothing.
Over 30 mismatch seeds at each corner every seed holds 60 ppm/C (see the longer runs below), and
signoff/pending is empty.

### Longer runs

These run outside CI, on the extracted core as CI's rows do, and their records are in doc/runs/.

| Run | Command | Result |
|---|---|---|
| Production trim, 200 seeds at tt | `make trim-seeds` | 200 of 200 converge and none misses: worst 1.11 mV after trim, σ(δ) 0.631 mV (mean +0.15 mV, −1.40 to +1.41 mV), untrimmed σ 4.07 mV about a mean of +3.35 mV at mid code (doc/runs/trim-seeds.txt) |
| Trimmed drift, 30 seeds at tt, slow and fast | `make drift-seeds` | tt 23.1 to 39.6 ppm/C (σ 4.2), slow 24.3 to 45.2 (σ 5.5), fast 22.4 to 36.9 (σ 3.9); every seed holds the 60 ppm/C that each must (doc/runs/drift-seeds.txt). The 1:8 core before it gave up to 75.6 ppm/C at fast (design notes, "Drift over mismatch") |
| Short benches at ten crossings of process, supply, temperature and passives | `make crossings` | codes, psrr, filter and noise at all ten crossings, drift at sf and fs, settle with both ramps and stability in both modes at all ten. Every figure within the specification's limits: PSRR at least 71.2 dB, largest step at most 2.93 mV, −3 dB at most 19.4 Hz, noise at most 31.8 µV, settling at most 64.6 µs (1 µs ramp; within 1 % before the supply reaches 1.62 V with the 1 ms ramp), phase margin at least 74.4°, gain margin at least 12.8 dB, drift 27.6 (sf) and 28.4 ppm/C (fs) (doc/runs/crossings.txt) |
| The datasheet's runs | `make datasheet-runs` | line regulation, load, the curves' benches and the model bench at tt, slow and fast; figures in doc/datasheet.md |

All four ran on the 1:24 core of commit a962ae7 with ngspice's own Newton limits; the trim seeds,
the drift seeds and the crossings were rerun there after the change of the PNP array.

signoff/crossings.toml keeps as CI rows the crossings where a block failed in the first design:
PSRR at three low-supply crossings, drift at sf and fs, and gain margin at five crossings.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | the leaf cells' schematics and symbols, the cells' sources |
| design/ | the macro, `tupref.sp`, hand-written SPICE |
| layout/ | the Magic script that draws tupref_core |
| model/ | the real-number behavioural model and its sweep testbench |
| rtl/, tb/ | the trim sequencer, its self-checking bench on the model and its reset test |
| flow/ | the sequencer's OpenROAD flow settings, constraints and slack script |
| benches/ | ngspice decks of every bench, the production trim, the model bench and the sequencer bench |
| tools/ | Rm simulation netlist writer, measurement code, model fit, seed summaries, logic and flow figures, layout plot, datasheet curves |
| signoff/ | sign-off configurations, the locked limits and the list of open items |
| tests/ | unit tests with their cases, and the planted faults |
| doc/ | the datasheet and its curves, design notes, the design review (design_review.rst), recorded long runs, the layout plot |

The schematics were first typed into xschem's file format by a one-off placement helper, which
placed each device and wire at coordinates chosen cell by cell and is not kept. They are the
cells' sources from then on and are edited in xschem; xschem writes the netlists that every bench
and LVS read.

The supervisor's schematic was typed out in the same way from its device list, by a one-off
placement helper that is not kept; it is edited in xschem from now on.

## Setting up and running

A fresh machine needs ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator,
Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, Python 3 with matplotlib (for the
datasheet's curves and their tests), make, the sky130A kit under `$PDK_ROOT` and `signoff`, the
project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off;
SIGNOFF OPEN means that every failure is on the list in signoff/pending.

The whole chain at typical, from power-up, printing VOUT and the supply current:

    make chain

The tests: the unit tests, then `signoff run` on each configuration in signoff/ (about 16 minutes on 8 cores,
21 with other runs beside it):

    make check

`make layout` draws the core into build/layout/tupref_core.gds, and `make layout-plot` redraws
doc/tupref_core.png from it. `make seq` runs the sequencer's bench and reset test, and `make flow`
its OpenROAD flow. `make trim-seeds`, `make drift-seeds` and `make crossings` are the longer runs
above; `make datasheet-runs` makes the datasheet's runs and `make datasheet` redraws its curves
into doc/figures.
