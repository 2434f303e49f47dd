Design review
=============

The plan was reviewed before any circuit existed (R1 to R9, with three further cases from a
second reading), and the design was reviewed again after its first landing (A1 to A13), on the
schematic, with runs outside CI at crossings of process, supply, temperature and passives, on 200
mismatch seeds and on waveforms. Each finding is listed with the test or run that now covers it.
The status column names the run that gave each figure; "schematic" and "extracted core" say which
netlist of the core was simulated.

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
     - @R1@
   * - R2
     - Random δ from the mirrors' mismatch exceeds the reach of the normal-mode neighbours.
     - serious
     - M1 and M2 in moderate inversion with large areas, P1 and P2 at a large overdrive (see A11).
     - trim bench, ``delta_mv`` of every seed; ``make trim-seeds``
     - @R2@
   * - R3
     - In trim mode the multiplier clamps VREF at power-up, and each search step settles in
       milliseconds.
     - serious
     - An NMOS switch shorts Rm in trim mode.
     - chain bench from power-up in trim mode at every corner; pm row in trim mode
     - @R3@
   * - R4
     - The W3p40 PNP's zero-TC voltage is 1.23 V, so a trim to 1.200 V leaves about 80 ppm/C.
     - serious
     - W0p68L0p68 array; the core runs at its own zero-TC voltage near 1.22 V and a divider gives
       1.200 V to the filter.
     - drift row at every corner; ``tail_vsd_v`` of the stability bench at slow
     - @R4@
   * - R5
     - A PTAT trim of the amplifier's offset leaves drift that the corner rows never see.
     - serious
     - Input pair sized for σ(Vos) of about 0.3 mV; trimmed drift recorded over 30 seeds.
     - ``make drift-seeds`` at tt, slow and fast
     - @R5@
   * - R6
     - The trim switches' on-resistance breaks the binary weights and the bits' independence.
     - serious
     - LSB of 2.3 mV at 27 C; lvt PMOS switches of at most 1 % of their segment.
     - lsb row at every corner, on the schematic and on the extracted core; model row
     - @R6@
   * - R7
     - The noise budget missed the floor above the multiplier's zero and understated the core.
     - serious
     - Core at 1.5 µA a branch; 40 pF of gate on VOUT rolls off the floor; the noise bench lists
       the largest contributors.
     - noise row at every corner
     - @R7@
   * - R8
     - A 16-bit error word overflows during the search, and a neighbour can wrap from 63 to 0.
     - serious
     - Signed 22-bit word; neighbours clamped to 0 and 63.
     - the sequencer's self-checking bench
     - Not built yet: the sequencer stands in signoff/pending with this rule.
   * - R9
     - At the slow corner the supply never crosses 1.62 V, so a measure on the crossing finds none.
     - serious
     - The settle bench takes t0 = tramp·1.62/VDD from the source ramp.
     - settle row at slow
     - @R9@
   * - C1
     - The model's bit weights are fixed while the transistors' are PTAT, and a comparison at the
       corner's own temperature alone would not see it.
     - serious
     - Weights scale with absolute temperature; the model row compares all 64 codes at −40, 27
       and 105 C.
     - model bench
     - Not built yet: the model stands in signoff/pending with this rule.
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
     - Fixed on transistors; the sequencer carries the rule in its pending entry.
   * - A1
     - A normal-mode power-up takes 36 to 123 ms to bring VOUT within 1 mV, and leaving trim mode
       early moves VOUT the wrong way first.
     - serious
     - @A1fix@
     - powerup bench, row ``ready`` (at most 10 ms) at every corner, both ramps; chain bench
     - @A1@
   * - A2
     - PSRR at 1 kHz misses 60 dB at three crossings (P2's cascode and the bias mirror out of
       headroom at 1.62 V).
     - serious
     - @A2fix@
     - signoff/crossings.toml, psrr rows at those three crossings; ``make crossings``
     - @A2@
   * - A3
     - Drift reaches 131 ppm/C at fs: the amplifier's mirror-side input device in triode at 105 C.
     - serious
     - @A3fix@
     - signoff/crossings.toml, drift rows at sf and fs
     - @A3@
   * - A4
     - The drift bench trimmed at the corner's temperature, because each ``reset`` reloads
       ``.temp``.
     - serious
     - The trim sets 27 C after every reset, and each of its operating points prints the
       temperature it ran at.
     - row ``trim_temperature`` (drift.trim_temp_c = 27) at every corner and at sf and fs
     - Fixed; the drift rows at slow and fast now come from a trim at 27 C (drift bench, slow:
       27.8 ppm/C where 27.4 was printed before, schematic, ``signoff sim`` of this change).
   * - A5
     - The start-up's release margin at the slow corner is not shown under mismatch.
     - risk
     - None needed so far.
     - row ``settle_mismatch``: settle bench, 30 samples at slow, both ramps
     - @A5@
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
     - Fixed; the top five are unchanged (Rm 20.0 µV at tt, schematic).
   * - A8
     - Gain margin is 8.0 dB at fast in normal mode, and the phase falls steeply past crossover.
     - serious
     - @A8fix@
     - row ``gain_margin`` (at least 10 dB), both modes, every corner
     - @A8@
   * - A9
     - Supply rejection has humps at 18 to 42 Hz and near 80 kHz that the 1 kHz row does not
       see.
     - datasheet
     - None in this design step; the curve belongs in the datasheet.
     - the datasheet's PSRR curve from 1 Hz to 1 MHz
     - Open: the datasheet is not written yet.
   * - A10
     - Below about 30 Hz VOUT is noisier than the filter's input, from Rm's noise through R·gm2.
     - datasheet
     - None: it is the architecture's; the 10 Hz to 100 kHz row does not cover it.
     - the datasheet's noise density and 0.1 to 10 Hz figure
     - Open: the datasheet is not written yet.
   * - A11
     - σ(δ) is 1.92 mV over 200 seeds, and two seeds miss the trimmed row after trim.
     - serious
     - @A11fix@
     - ``make trim-seeds`` (200 seeds at tt), recorded in doc/runs/trim-seeds.txt
     - @A11@
   * - A12
     - The leaf cells' xschem schematics are typed out by a general generator and do not read as
       schematics.
     - serious
     - Each leaf cell's schematic becomes its source, drawn by function.
     - LVS of the drawn core and the benches on the new netlists
     - Open: planned with the model and the sequencer.
   * - A13
     - The review table was not where the specification puts it.
     - minor
     - This file.
     - ..
     - Fixed.
