Design review
=============

The plan was reviewed before any circuit existed (R1 to R9, with three further cases from a
second reading), and the design was reviewed again after its first landing (A1 to A13) and after the specification was built (B1 to B13), on the
schematic, with runs outside CI at crossings of process, supply, temperature and passives, on 200
mismatch seeds and on waveforms. Each finding is listed with the test or run that now covers it.
The status column names the run that gave each figure. In the CI run the core is its extracted
layout and the other blocks are schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - M1 sits at 0.4 V of drain and M2 at VOUT, so the filter offset δ is several mV before any
       mismatch.
     - serious
     - Matched NMOS cascodes on one bias for M1 and M2, and P1 cascoded like P2.
     - filter bench (``delta_mv``) at each corner; trimmed row
     - Fixed. δ = +0.12 mV (tt), +0.22 (slow), +0.30 (fast), within the 0.5 mV budget (filter bench, CI run of commit fae67f1).
   * - R2
     - Random δ from the mirrors' mismatch exceeds the reach of the normal-mode neighbours.
     - serious
     - M1 and M2 in moderate inversion with large areas, P1 and P2 at a large overdrive (see A11).
     - trim bench, ``delta_mv`` of every seed; ``make trim-seeds``
     - Fixed with A11 below.
   * - R3
     - In trim mode the multiplier clamps VREF at power-up, and each search step settles in
       milliseconds.
     - serious
     - An NMOS switch shorts Rm in trim mode.
     - chain bench from power-up in trim mode at every corner; pm row in trim mode
     - Fixed. The chain bench powers up in trim mode and VOUT ends at 1.2039 V (tt), 1.1991 (slow), 1.2028 (fast); trim-mode margin 78.4°, 80.7°, 74.8° (CI run of commit fae67f1).
   * - R4
     - The W3p40 PNP's zero-TC voltage is 1.23 V, so a trim to 1.200 V leaves about 80 ppm/C.
     - serious
     - W0p68L0p68 array; the core runs at its own zero-TC voltage near 1.22 V and a divider gives
       1.200 V to the filter.
     - drift row at every corner; ``tail_vsd_v`` of the stability bench at slow
     - Fixed. Drift 27.4 ppm/C (tt), 32.6 (slow), 24.8 (fast) (CI run of commit fae67f1); tail VSD 0.235 V at slow (plan: 0.12 V).
   * - R5
     - A PTAT trim of the amplifier's offset leaves drift that the corner rows never see.
     - serious
     - Input pair sized for σ(Vos) of about 0.3 mV; trimmed drift recorded over 30 seeds. The seeds showed that the PNP array's mismatch, not the amplifier's, set the worst drift (the kit's W0p68 PNP has a beta of 6 to 20 over temperature and its IS mismatch scales XTI), so the array became 1:24 in a 5×5 block, which lowers the core's gain from 8.2 to 5.4, with a 19.0 kΩ resistor in each group's base that takes beta and its mismatch out of delta VEB.
     - ``make drift-seeds`` at tt, slow and fast
     - Fixed. 30 seeds at each corner, trimmed at 27 C (``make drift-seeds``, doc/runs/drift-seeds.txt): tt 23.1 to 39.6 ppm/C (σ 4.2), slow 24.3 to 45.2 (σ 5.5), fast 22.4 to 36.9 (σ 3.9); no seed misses 60 ppm/C. The 1:8 core gave tt 21.3 to 59.0, slow 21.3 to 49.1 and fast 19.5 to 75.6, with fast seed 5 over the limit (design notes, "Drift over mismatch").
   * - R6
     - The trim switches' on-resistance breaks the binary weights and the bits' independence.
     - serious
     - LSB of 2.3 mV at 27 C; lvt PMOS switches of at most 1 % of their segment.
     - lsb row at every corner, on the schematic and on the extracted core; model row
     - Fixed. Largest step 2.30 mV (tt), 1.77 (slow), 2.93 (fast) in the macro (CI run of commit fae67f1). The model, fitted from codes 0 and 2^k, matches all 64 codes at −40, 27 and 105 C within 0.086, 0.094 and 0.081 mV at tt, slow and fast, so the bits do not interact beyond that (model bench, build/datasheet-model). The planted model fault (S4 drawn as a standard-threshold device) makes them interact and reads 4.77 mV.
   * - R7
     - The noise budget missed the floor above the multiplier's zero and understated the core.
     - serious
     - Core at 1.5 µA a branch; 40 pF of gate on VOUT rolls off the floor; the noise bench lists
       the largest contributors.
     - noise row at every corner
     - Fixed. 25.4 µV (tt), 20.2 (slow), 31.7 (fast) (CI run of commit fae67f1); Rm's two cells give 13.7 µV each at tt over the bench's 0.1 Hz to 1 MHz sweep, the largest contributors.
   * - R8
     - A 16-bit error word overflows during the search, and a neighbour can wrap from 63 to 0.
     - serious
     - Signed 22-bit word; neighbours clamped to 0 and 63.
     - the sequencer's self-checking bench
     - Fixed. meas_uv is a signed 22-bit word, widened before its magnitude is taken, and the normal-mode neighbours are clamped; the sequencer's bench checks readings beyond ±32.8 mV of both signs, searches that end at 0 and 63, and that the normal-mode readings are exactly the clamped neighbours (seq bench, 0 failures in Icarus and Verilator). A 16-bit word on a scratch edit kept codes 64 mV off with fail low; the planted wrap at 63 gives 12 failures.
   * - R9
     - At the slow corner the supply never crosses 1.62 V, so a measure on the crossing finds none.
     - serious
     - The settle bench takes t0 = tramp·1.62/VDD from the source ramp.
     - settle row at slow
     - Fixed. 40.5 µs for the 1 µs ramp and 0 µs for the 1 ms ramp at slow (CI run of commit fae67f1).
   * - C1
     - The model's bit weights are fixed while the transistors' are PTAT, and a comparison at the
       corner's own temperature alone would not see it.
     - serious
     - Weights scale with absolute temperature; the model row compares all 64 codes at −40, 27
       and 105 C.
     - model bench
     - Fixed. The model's weights are PTAT with their own corrections, and err_mv compares all 64 codes at the three temperatures in Icarus and Verilator: 0.085, 0.092 and 0.081 mV at tt, slow and fast (model bench, build/datasheet-model).
   * - C2
     - A loop broken at the amplifier's high-impedance output loses its load, so a printed 65° can
       be 35°.
     - serious
     - The loop stays closed and loaded; the margin comes from a double injection at the
       amplifier output, which has a port of its own.
     - stability bench; the known loop in tests/cases/known_loop.sp
     - Fixed. On the known loop the method reads 58.45° against 58.45° analytic (unit tests).
   * - C3
     - A plain binary search stops up to one LSB below the target.
     - serious
     - The search ends by comparing the final code with the one above.
     - trim bench (benches/trim_search.cir)
     - Fixed on transistors and in the sequencer, whose search ends with the final code and the one above (seq bench).
   * - A1
     - A normal-mode power-up takes 36 to 123 ms to bring VOUT within 1 mV, and leaving trim mode
       early moves VOUT the wrong way first.
     - serious
     - A power-up hold (tupref_hold): a 72 MΩ res_xhigh_po timer on 60 pF of NMOS gate, the bias lines' own resistor and capacitor type, into a Schmitt trigger, NOR-ed with TRIM_MODE. It keeps the filter bypassed for 2 to 4 ms after power-up, at least 1 ms after the bias lines settle, and re-arms when the supply goes away.
     - powerup bench, row ``ready`` (at most 10 ms) at every corner, both ramps; chain bench
     - Fixed. VOUT within 1 mV in 0.15 to 0.58 ms at every corner and both ramps (CI run of commit fae67f1); the chain bench no longer shows a wrong-way step when trim mode is left. The core's start-up overshoot now reaches VOUT through the bypass: up to 36.3 mV with the 1 µs ramp and 11.0 mV with the 1 ms ramp (``overshoot_mv`` of the powerup bench, CI run of commit fae67f1).
   * - A2
     - PSRR at 1 kHz misses 60 dB at three crossings (P2's cascode and the bias mirror out of
       headroom at 1.62 V).
     - serious
     - The filter runs at 0.4 µA with P1 and P2 near saturation across a wider source stack, their cascodes at L = 4 µm (the kit's pfet output conductance is four to five times lower there than at 5 to 20 µm), a wide-swing source replica, and cascoded bias sinks; bias_p rises from 0.12 to 0.36 V at ss, −40 C, 1.62 V.
     - signoff/crossings.toml, psrr rows at those three crossings; ``make crossings``
     - Fixed. 71.2, 73.6 and 82.0 dB at the three crossings (signoff/crossings.toml, CI run of commit fae67f1).
   * - A3
     - Drift reaches 131 ppm/C at fs: the amplifier's mirror-side input device in triode at 105 C.
     - serious
     - A two-gate mirror load of W/L 0.64 and a second-stage device at the mirror's VGS. The pair keeps at least 0.226 V of VSD at 105 C and 1.62 V at all five process corners.
     - signoff/crossings.toml, drift rows at sf and fs
     - Fixed. Drift 28.4 ppm/C at fs and 27.6 at sf (signoff/crossings.toml, CI run of commit fae67f1).
   * - A4
     - The drift bench trimmed at the corner's temperature, because each ``reset`` reloads
       ``.temp``.
     - serious
     - The trim sets 27 C after every reset, and each of its operating points prints the
       temperature it ran at.
     - row ``trim_temperature`` (drift.trim_temp_c = 27) at every corner and at sf and fs
     - Fixed. Every operating point of the trim ran at 27 C at tt, slow, fast, sf and fs; drift
       27.4, 32.6 and 24.8 ppm/C at tt, slow and fast (CI run of commit fae67f1).
   * - A5
     - The start-up's release margin at the slow corner is not shown under mismatch.
     - risk
     - None needed so far.
     - row ``settle_mismatch``: settle bench, 30 samples at slow, both ramps
     - Shown. Every one of 30 samples at slow settles within 51.6 µs with the 1 µs ramp and before the supply reaches 1.62 V with the 1 ms ramp (CI run of commit fae67f1). The start sense was weakened (L = 4 µm) to release 0.1 V higher, after the stronger amplifier slowed start-up at tt.
   * - A6
     - The chain bench rang numerically after trim mode was left (trapezoidal integration).
     - minor
     - Gear integration in every transient bench.
     - chain, settle and powerup benches
     - Fixed.
   * - A7
     - The noise listing credited the kit's own resistors named XR to Rm.
     - minor
     - The tupref_rm cells are found by their instance names in the macro.
     - noise bench's contributor lines
     - Fixed. Rm's two cells lead the listing at 13.7 µV each at tt over the bench's 0.1 Hz to 1 MHz sweep (CI run of commit fae67f1).
   * - A8
     - Gain margin is 8.0 dB at fast in normal mode, and the phase falls steeply past crossover.
     - serious
     - Seventeen output-stage load units, a short second-stage device and a 69 kΩ nulling resistor.
     - row ``gain_margin`` (at least 10 dB), both modes, every corner
     - Fixed. At least 12.9 dB in both modes at the three corners and 12.8 dB at the five crossings where the first amplifier had less than 10 dB (CI run of commit fae67f1). At least 12.8 dB in both modes at all ten crossings (stability bench, doc/runs/crossings.txt).
   * - A9
     - Supply rejection has humps at 18 to 42 Hz and near 80 kHz that the 1 kHz row does not
       see.
     - datasheet
     - None in this design step; the curve belongs in the datasheet.
     - the datasheet's PSRR curve from 1 Hz to 1 MHz
     - Shown. The datasheet's PSRR curve from 1 Hz to 1 MHz at tt, slow and fast: 69 to 88 dB from 1 to 100 Hz, and a least rejection of 56 to 58 dB near 180 to 200 kHz, where the core's own rejection has fallen to about 17 dB (psrr bench, build/datasheet).
   * - A10
     - Below about 30 Hz VOUT is noisier than the filter's input, from Rm's noise through R·gm2.
     - datasheet
     - None: it is the architecture's; the 10 Hz to 100 kHz row does not cover it.
     - the datasheet's noise density and 0.1 to 10 Hz figure
     - Shown. The noise bench sweeps from 0.1 Hz to 1 MHz and prints ``noise_0p1_10hz_uv``: 18.7, 19.0 and 17.7 µV rms from 0.1 to 10 Hz at tt, slow and fast, against 25.4, 20.2 and 31.7 µV from 10 Hz to 100 kHz (noise bench, build/datasheet, commit a962ae7); the datasheet shows the density.
   * - A11
     - σ(δ) is 1.92 mV over 200 seeds, and two seeds miss the trimmed row after trim.
     - serious
     - The P cascodes, which dominated σ(δ) while P1 and P2 sat in triode, now sit over a P stack near saturation; M1 and M2 are six L = 20 µm, W = 32 µm devices in series at 0.4 µA, and Rm is 48 MΩ in two cells. Per-device sensitivities predicted 0.64 mV.
     - ``make trim-seeds`` (200 seeds at tt), recorded in doc/runs/trim-seeds.txt
     - Fixed. σ(δ) 0.631 mV over 200 seeds at tt, mean +0.15 mV, and every seed converges and trims within 1.11 mV (``make trim-seeds``, doc/runs/trim-seeds.txt); 0.74 mV over CI's 30 seeds (CI run of commit fae67f1).
   * - A12
     - The leaf cells' xschem schematics are typed out by a general generator and do not read as
       schematics.
     - serious
     - Each leaf cell's schematic becomes its source, drawn by function.
     - LVS of the drawn core and the benches on the new netlists
     - Fixed. The seven cells are drawn by function in xschem and are the sources; the device lists and the generator are gone. Each new netlist matches the old one in Netgen and line by line (298 devices), LVS of the drawn core matches, and codes, stability and filter at tt give the old figures to the last digit printed.
   * - A13
     - The review table was not where the specification puts it.
     - minor
     - This file.
     - ..
     - Fixed.
   * - B1
     - A brown-out does not re-arm the power-up hold: after 10 us at 0 V, VOUT is within 1 mV only 81 ms later (tt).
     - serious
     - The supervisor: any false condition clears both timers and closes every bypass switch; a power-on delay holds core good low after any collapse of the switched supply.
     - brownout bench, rows ``brownout_recovery`` and ``brownout_ready_error``; planted fault ``supervisor_clear_open``
     - Fixed for recovery: within 0.02 to 0.63 ms at every corner and dip. READY's error holds for the 1.2 and 0.9 V dips (0.28 to 0.63 mV); the 0 V dips give 1.08 to 1.69 mV and stand in the pending list (brownout bench, `signoff run signoff/tupref.toml` on commit 38b55fe).
   * - B2
     - On 10 ms and 100 ms ramps the hold releases before the core is up.
     - serious
     - The timers start only when core good and supply good hold, and their current comes from the bias.
     - powerup bench at four ramps, rows ``ready``, ``ready_pin``, ``ready_error``
     - Fixed. READY 0.59 to 4.9 ms after the supply crosses 1.62 V on the 10 and 100 ms ramps, VOUT within 0.18 to 0.47 mV of its settled value while READY is high (powerup bench).
   * - B3
     - Nothing tells the ADC when VOUT is valid.
     - serious
     - READY, a CMOS output on VDD.
     - rows ``ready_pin`` and ``ready_error`` (powerup), ``enable_ready_error`` (enable)
     - Fixed. READY rises 3.1 to 7.1 ms after the supply crosses 1.62 V at every corner and ramp, with VOUT within 0.47 mV of its settled value while READY is high (powerup bench).
   * - B4
     - A switched 2 pF input dips VOUT by 50.9 mV.
     - datasheet
     - None in the design; the datasheet gives the figures.
     - the datasheet's load bench
     - Open. The load bench is not built yet (pending list, ``load_bench``).
   * - B5
     - READY would rise before VOUT has moved by δ.
     - serious
     - Two-step release: the TG first, the Rm and bias-line switches 2.8 to 6.2 ms later, READY with the second step.
     - rows ``ready_error`` and ``ready_error_mismatch`` (30 samples at slow)
     - Fixed on the corners (0.18 to 0.47 mV). The 30-sample row runs in CI; its record (``make ready-seeds``) is not rerun yet.
   * - B6
     - A threshold-and-divider trip point spreads from 1.25 to 1.77 V.
     - serious
     - Supply good compares a 7/9 divider of the switched supply with VREF (about 1.57 V, 19 mV of hysteresis); core good comes from the loop.
     - powerup at 100 ms ramps at slow (1.62 V), brownout at 1.2 V
     - Fixed. The slow corner at 1.62 V reaches READY on the 100 ms ramp (0.59 ms after the ramp ends).
   * - B7
     - A triode Rm on VSS cannot be biased from a replica of M1.
     - serious
     - Rm and its replica in isolated p-wells.
     - the filter issue
     - Open, not part of this change.
   * - B8
     - The junctions of a triode stack on VSS leak beyond the drift budget at 105 C.
     - serious
     - The p-well on gate1.
     - the filter issue
     - Open, not part of this change.
   * - B9
     - P1, P2 and their replica sit 34 to 49 mV from saturation.
     - serious
     - Rx as four 575 um strips and Mpck at W = 1 um; seven sizing comments made true.
     - headroom bench, row ``p_headroom`` at the corners and ten crossings
     - Fixed. At least 64.2 mV at every corner and crossing; worst crossing PSRR 73.2 dB (headroom and psrr benches, design notes "Filter and bias").
   * - B10
     - The drawn core has loose ends (rings on one stub, vb sensed 26 um away, R2 off centre, R0 without dummies, 37 % empty area).
     - moderate
     - Rings strapped on three sides, vb sensed on R2's pad, R2 centred, R0 between dummies of its length; the re-floorplan belongs to the macro issue.
     - ``signoff run signoff/tupref_core.toml`` (DRC, LVS, lsb)
     - Fixed except the area: series metal 0 ohm, sense line 16.4 ohm, lsb 2.30 / 1.77 / 2.93 mV (design notes "Layout").
   * - B11
     - Under mismatch VOUT is ready after 11 to 13 ms and the powerup bench cannot see it.
     - serious
     - The bench runs 80 ms past the ramp and takes the settled value from a flat or exponential tail, failing otherwise; rows over 30 samples at slow; tools/seeds.py reads the swept folders.
     - rows ``ready_mismatch``, ``ready_error_mismatch``; unit tests of the settled-value measure
     - Fixed in the bench and rows; the 30-sample record is not rerun yet.
   * - B12
     - A sampling input on VOUT pulls it tens to hundreds of mV low.
     - datasheet
     - The datasheet gives the figures and the need for a buffer.
     - the load bench
     - Open (pending list, ``load_bench``).
   * - B13
     - The datasheet understates four transients.
     - datasheet
     - Restate each from its run.
     - powerup bench in the crossing run; load bench
     - Open: the powerup bench is in ``make crossings`` but the crossing run is not rerun; the load bench is not built.
