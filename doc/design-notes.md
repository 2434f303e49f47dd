# Design notes

Failures met while the design was built, each with its cause and the fix taken. Figures name the
run that made them; a scratch run is one outside the project's benches, on a block alone.

## Start-up

- The first start-up released once VREF passed one NMOS threshold, about 0.55 V. At the slow
  corner the chain then stalled with VREF at 0.59 V in trim mode (chain bench, slow): the PNPs do
  not conduct there (VEB is 0.86 V at -40 C), so va equalled vb and the amplifier's own offset held
  VREF low while the bias ran.
- A sense referred to a PNP diode releases near 0.9 V at every corner, but a kick held that long
  fought the amplifier. Straight into VREF (lvt PMOS, strong enough for the slow corner) it set up
  a limit cycle with a period of about 3 us at tt and a 1 us supply ramp (settle bench, tt: VREF
  between 0.77 and 1.04 V for 400 us); a kick on the bias line did the same at tt and fast; a
  plain PMOS kick gave only 74 nA at ss and -40 C. A hold path that kept the kick off down to 0.5 V
  let VREF settle at 0.52 V instead, where the bias from VREF is nearly off.
- The start-up that works has two senses. One NMOS threshold (about 0.55 V) releases a kick on
  the amplifier's bias line; the diode sense releases a tilt of tens of nA into va, which holds va
  a few mV above vb until the core conducts, so the amplifier itself carries VREF up. Both kick
  devices are driven at full logic levels. Settling is 37 to 79 us for the 1 us ramp (settle bench).
- The amplifier shared the filter's large, low-noise bias mirrors (about 40 pF of gate on one node
  fed by 0.2 uA), so its bias took about 150 us to follow VREF and start-up cycled. The amplifier's
  bias now has its own small reference.
- The first pull-up of the start-up sense was a pfet_01v8 of L = 40 um, which ngspice rejects:
  the kit bins that device up to L = 20 um. A stack of two L = 20 um devices then drew 0.27 uA
  after release (scratch DC sweep of VREF, tt), over the 0.2 uA budget. We now drive the pull-up's
  gate from VREF, so it fades to 15 pA (tt) and 4 nA (fast, 1.98 V) once VREF is up.
- A pull-up of L = 20 um, W = 0.42 um fails the ss model's parameter check (Pclm negative in that
  bin) and stops the run. It is L = 15 um.
- A sense made of two stacked NMOS released only at VREF = 1.25 V at tt, above the lowest trimmed
  VREF, because the upper device has body effect. A single NMOS releases at about 0.55 V at every
  corner, where the bias already sustains itself from VREF.

- With the stronger second stage of the amplifier's redesign, start-up at tt slowed to 65 us
  (settle bench, tt): VREF hung near 0.53 V, right at the kick's release, with the bias units on
  about 50 nA, while the amplifier's first node floated and its output device held VREF down. A
  weaker start sense (L = 4 um, W = 0.42 um) releases at 0.55 to 0.66 V instead of 0.46 to 0.58 V
  (scratch DC sweep): 25.8 us at tt and 30 to 56 us over 30 mismatch samples at slow.
- The settle row over 30 mismatch samples read as not measured at first: with the 1 ms ramp VREF
  is within 1 % before the supply crosses 1.62 V, so every sample gave 0 us. The settle bench now
  also prints the supply at which VREF enters its band (about 1.43 V at slow).

## Filter and bias

- The first cascode-gate replicas left only 0.17 V across the P1 and P2 stacks and 0.07 V across
  M2, so P1 and P2 sat in triode at 0.53 uA and bias_pc alone gave 26 uV of output noise. Doubled
  triode pairs in the replicas and longer cascodes (nfet L = 8 um, pfet L = 4 um) moved the
  filter offset from -1.6 mV to -0.56 mV (scratch operating point, tt, ideal 1.2 V at the input).
  P1 and P2 still want more drop, but the slow corner leaves only about 0.42 V.
- The bias dominates the output noise: noise on bias_p and bias_pc moves P1 and P2 together, and
  above the multiplier's zero (Rm with Cs) M2 no longer follows P1, so P2's share reaches VOUT.
  An 11 pF capacitor on the reference node gained only about 1 uV. The next fix is a low-pass of
  about 1 kHz on bias_p and bias_pc inside the filter, or a lower transconductance of P1 and P2.
- The mismatch budget for the filter offset and the budget for the gate capacitance of M2 conflict:
  about 1 mV of sigma needs about 2,500 um^2 per mirror device, whose gate capacitance exceeds
  10 pF. Still open; the fallback is a lower gm2 with a larger Rm, with noise budgeted again.
- xschem writes the kit-device tupref_rm into the filter's netlist. The simulation netlist of Rm
  must come first, because ngspice keeps the first definition of a subcircuit.
- Rm's body noise was missing from the first noise runs (51 uV at tt, all of it from other
  devices): the filter's netlist carried the kit-device tupref_rm, whose body is noiseless in
  ngspice, and sign-off simulates a child of a listed cell from that cell's own netlist, so the
  configured Rm netlist was never used. Rm and the two bias-line resistors are now tupref_rm cells
  placed in the macro beside the filter, and the schematic generator writes no copy of an own cell
  into its parent's netlist. With Rm's noise restored the tt figure is 27.9 uV, of which Rm gives
  19.6 uV (noise bench, tt).
- The supply reached VOUT directly at -45 dB at 1 kHz (psrr bench, tt): the mirror devices that
  set the P1 and P2 gate lines had only 0.16 to 0.39 V of drain, so those lines followed VDD only
  to -38 dB. Both gate lines now pass a 48 MOhm, 40 pF low-pass to VDD, and the mirrors are long
  stacks. The same filter removed the bias cell's flicker noise from VOUT (37 uV before).
- VREF's white noise passed the multiplier's floor (R against the ESR, about -17 dB) and gave
  27 uV from 10 to 100 kHz. 40 pF of NMOS gate on VOUT puts a pole near 25 kHz on that floor; in
  trim mode it hangs on VREF, so the Miller capacitor grew from 2 to 3.4 pF to keep 60 degrees.

- Once the bias lines had their 48 MOhm, 40 pF filters (about 2 ms), the chain left trim mode at
  0.5 ms with P1 and P2 still far from their final current, and VOUT rose to 1.26 V (tt) and
  1.29 V (slow) before the filter's long time constant began to pull it back (chain bench). The
  filters are now shorted in trim mode by NMOS switches (the lines sit near 0.4 V, where a PMOS
  switch with its gate at 0 V stays off, as the first try showed), and VOUT at 20 ms is within
  0.4 mV of its trim-mode value at every corner.

- σ(δ) was 1.70 mV over 30 seeds (trim bench, tt). A per-device sensitivity run (scratch, tt)
  put 1.35 mV of it on the P cascodes D1 and D2 (64 um^2 each), because P1 and P2 sat deep in
  triode, so every mV of cascode offset moved their current; M and P added 0.99 and 0.70 mV. The
  filter now runs at 0.4 uA with P1 and P2 near saturation on a wider stack, M1 and M2 as six
  L = 20 um, W = 32 um devices in series, Rm at 48 MOhm and a wide-swing replica: 0.735 mV over 30
  seeds (trim bench, tt, before the merge with the new amplifier).
- With the cascodes at L = 8 to 20 um, PSRR at fast fell to 58.8 dB (psrr bench). In this kit the
  pfet_01v8 output conductance at L = 5 to 20 um is four to five times that at L = 4 um (33 to 40
  against 7.4 nS at 0.4 uA, scratch sweep, tt and ff hot). The cascodes are L = 4 um.
- bias_pc followed VDD only to -40 dB through its NMOS sinks' output conductance. The sinks are
  now cascoded on bias_nc, which is fed from bias_amp so that the bias has no second stable
  state; the cascodes' gate-drain overlap to VOUT and gate1 set the next floor, so D is W = 32 um.
- Giving P1 and P2 only 0.15 V of drop, for cascode headroom, lowered PSRR (tt 66.2 dB, ff hot low
  57.8 dB): the stack went deep into triode and the cascode's gain collapsed. About 0.2 V across a
  wider stack (five L = 20 um, W = 80 um) keeps both.
- bias_p sat at 0.118 V at ss, -40 C, 1.62 V, its mirror device out of headroom. The wider P
  lowers its VSG: 0.36 V there now.
- Before the power-up hold, VOUT was still 13 mV low 20 ms after a normal-mode power-up (powerup
  bench, tt). The hold (tupref_hold) closes the bypass for 2 to 4 ms.
- The hold's first re-arm device, an lvt PMOS with its well on the timer node, made operating
  points fail gmin and source stepping; ngspice fell back to a transient operating point, which
  left VOUT at 0.46 V and an untrimmed error of -743 mV on three seeds (trim bench, tt). A
  pfet_01v8 whose source junction goes to vdd now re-arms the timer.
- With L = 1 um devices the Schmitt trigger drew 7 to 16 uA while the timer crossed its threshold
  (scratch hold bench). L = 8 um: 0.8 to 2.0 uA at the edge and 0.05 nA static at fast.
- With the Schmitt trigger in the macro, dynamic gmin stepping fails on almost every operating
  point and true gmin stepping completes, so the 30-seed trim takes about twice as long. With the
  extracted core the trim takes about 100 s a seed, and CI's run of the macro about 17 minutes.
- With the core's schematic in place of its extraction (`--schematic`), true gmin stepping in the
  trim prints singular-matrix warnings at nodes between the res_xhigh_po cells (gate_middle,
  bias_p_middle), and the trim procedure, which fails on any such line, gave no value for those
  seeds (trim bench, tt, first seeds of a 200-seed run). The extracted core's runs print none. The
  long runs therefore simulate the extracted core, as CI does; the cause in the stepping is not
  yet found.
- P1, P2 and their replica Pr1 sat 34 to 60 mV of VSD above VDSAT, least when hot (headroom
  bench: at ff, 105 C, 1.62 V, passives low, P21 33.9, P11 34.6 and Pr1 37.5 mV; 34.5 mV at fast,
  37.9 mV at ss, 105 C, 1.62 V). Cause: the stack's drop is 0.1 uA times Rx, 0.17 to 0.22 V over the corners, while
  VDSAT of the drain-end device rises from 53 mV cold to 83 mV hot; PSRR there was 71.2 dB (psrr
  bench), and falls to 64.4 dB if the stack enters triode (design review, third round, B9).
  Rx's four strips went from 500 to 575 um (573 kOhm each at tt), which puts 0.20 V (cold) to
  0.25 V (hot) across the stack. The lower bias_pc takes VDS from the sink's cascode Mpck at ss,
  -40 C, 1.62 V, passives low, where it had 31.9 mV above VDSAT: Mpck went from W = 4 to 1 um (L =
  8 um), which moves VDS from Mpc1 to Mpck and leaves them 29.6 and 60.3 mV there (54.7 mV for
  Mpc1 at slow). The design review's sizes, 562.5 um and W = 1.5 um, gave 59.6 mV on P21 at ff,
  105 C, 1.62 V and 21.1 mV on Mpck at ss, -40 C, 1.62 V. Now the smallest margin of P11, P21,
  Pr1 and their cascodes is 64.2 mV (that crossing), 65.0 at fast, 75.9 at tt and 80.5 at slow
  (headroom bench, rows p_headroom in the sign-off and crossing configurations). PSRR at 1 kHz:
  ff hot low 71.2 to 73.2 dB, ss hot low 73.6 to 75.6 dB, ss cold low 82.0 to 81.0 dB (crossing
  psrr runs); tt 92.4 to 102.1, slow 87.1 to 86.1, fast 85.3 to 90.6 dB. Noise and the filter's
  corner frequency moved by less than 0.05 uV and 0.06 Hz (noise and filter benches, tt, slow,
  fast).

## Supervisor

The supervisor (tupref_supervisor) replaces the power-up hold. It gates the supply of every other
block through a PMOS switch, holds the filter bypass closed while the core is not good or the
supply is low, opens the TG first and the Rm and bias-line switches at least 2 ms later, and
raises READY with the second step. Figures below are from `signoff sim signoff/tupref.toml
powerup brownout enable --corner tt,slow,fast --samples 0` on the final schematic (extracted core),
unless a scratch run is named.

- The hold re-armed only when its timer fell below about 0.4 V and timed itself from VDD alone,
  so brown-outs and slow ramps left the filter unsettled (review findings B1 and B2). The
  supervisor clears both timers as soon as any condition is false, and its timer current comes
  from the amplifier's bias, so a slow ramp cannot open the bypass before the core runs.
- nfet_01v8 and pfet_01v8 at W = 0.42 um, L = 20 um fall in a bin whose Pclm is negative at ss
  (BSIM4 parameter check, fatal), so every ss run with such a device stopped at its first
  operating point with NaN node voltages. Every long device of the supervisor is W = 0.5 um at
  L = 20 um or W = 0.42 um at L = 16 um or less.
- The first timers, MOS capacitors charged by a stack of four W = 0.42 um, L = 20 um PMOS, ran
  five times faster than their W/L predicted (0.2 ms for the TG step at tt). A 1:1 mirror of a
  3.9 nA reference (5.2 nA at slow, 4.0 nA at fast) onto PMOS gate capacitance now gives the TG
  step 0.4 to 0.8 ms after good and 2.8 (slow) to 6.2 ms (fast) between the two steps; a 1:2
  mirror gave only 1.85 ms at slow, because its ratio moves with the corner.
- With TG and Rm released 0.5 ms apart at tt, VOUT left the bypass 60 mV high and kept 4 mV of
  error into the slow pole (scratch run): in bypass the gate node of M1 and M2 had not reached
  equilibrium. With Rm and the bias lines still shorted after the TG opens, the filter has two
  modes, 148 us and 5 us (hand calculation from Cs, the gate and output capacitance, gm and R),
  so 2 ms of that state settles VOUT to its final value, δ included, before Rm opens.
- A 1 us supply edge moves VOUT within a fraction of a microsecond: P2 loses its headroom and M2
  discharges VOUT at about 9 mV/us, so READY must fall within about 0.2 us of the edge. Three
  attempts, each run on the brown-out dips at the three corners:
  - a 25 nA comparator on an uncompensated divider: READY fell 2 us into a dip to 1.2 V, with
    VOUT 32 mV off at tt (scratch run);
  - VREF held for the comparator through a 24 MOhm cell and 0.8 pF, a MIM capacitor across the
    divider's top and a 100 nA tail: 0.47 (tt) and 1.07 mV (slow) on the 1.2 V dip (scratch run);
  - the whole divider over an n-well on vdd_sw, so that its tap follows a fast dip at once, an
    180 nA tail and a smaller mirror: every 1.2 V and 0.9 V dip within 0.28 to 0.63 mV, but a
    dip to 0 V gives 1.21 (tt), 1.69 (slow) and 1.08 mV (fast), because its edge is 1.6 to
    2.0 V/us. A faster comparator needs more current than the idd row leaves (10.25 of 10.3 uA
    at tt), so the brown-out row stays open for the 0 V dips.
- After a 1 ms dip to 0 V, READY rose for 150 ns during the supply's return edge, with VOUT still
  near 0 V. While vdd_sw rose, the start-up's released output and both comparators' outputs
  followed the supply before their inputs did, and the second timer's capacitor, on vdd_sw, rode
  up with it. A power-on delay (pw_ok), charged by the timer current onto 0.13 pF to VSS,
  discharged by supply_bad and by its PMOS's junction when vdd_sw collapses, now holds core good
  low for about 30 us after the bias runs.
- During a 1 ms dip to 0.9 V at fast, every condition read good: VREF fell with the supply, so the
  divided supply still exceeded VREF, and the start-up and branch-current senses still passed.
  READY came back with the supply while VOUT was 0.57 V low. The amplifier's inputs, which
  separate by 13 to 56 mV when the amplifier runs out of supply and stay within 0.1 mV in
  regulation (scratch run), now join core good through a comparator with about 8 mV of built-in
  offset (pair widths 4 and 5 um).
- The transient's own operating point landed on a collapsed core (VREF 0.74 V) at slow without a
  node set; the brown-out and enable benches set VREF to 1.2 V as the trim bench does, and fail
  unless READY is high and VOUT steady before the upset.
- The brown-out bench first sampled the supply's falling edge only every 0.1 to 0.2 us, which put
  READY's interpolated edge 6 mV late. The edge is now written in 50 ns steps.
- With the supervisor in the macro, ngspice's own Newton limits sent some points of the drift
  bench's temperature sweep to the transient fallback: VREF alternated by 3 mV from point to
  point after one point found the collapsed core at 10 C, and the drift row read 3372 ppm/C at
  slow (`signoff run signoff/tupref.toml`). The drift bench now sets itl1 = itl2 = 500, which gives
  32.6 (slow) and 24.9 ppm/C (fast) as before the supervisor, but then tt reads 3163 ppm/C
  (`signoff run signoff/tupref.toml` on commit d1e8f0f), so the drift row stands open. The codes bench's first operating
  point does not converge at slow with ngspice's own limits; with itl1 = itl2 = 500 its sweep from
  code 0 found the collapsed core (VREF 0.69 V at code 0), and a sweep in two halves from the mid
  code with those limits was still running after 9 minutes a corner and was stopped. The codes
  bench stays as it was, and its slow corner stands open in the pending list.
- The first CI run with the supervisor (`.ci/run` in a fresh clone of commit 7648ab6) failed three
  crossing rows on operating points that fall back to a transient: PSRR 50.1 dB at
  ss_cold_low_reslow, drift 3689 ppm/C at sf and no headroom figure at ff_cold_high_reslow. They
  stand open in the pending list; the cure is a DC state of the supervisor that Newton finds from
  the node set on VREF, not yet worked on.
- Core good uses three conditions of the loop: the start-up released, the branch current against
  a PNP at 1/67 of Q1's current density, and the amplifier's inputs within about 8 mV. The
  supervisor draws about 0.24 uA at tt, within its 0.3 uA; the macro's supply current is 10.25 uA
  at tt.

## Core and amplifier

- An NMOS of L = 50 um stops ngspice ("could not find a valid modelname"): the continuous models
  end at L = 20 um. Long devices are stacks of L = 20 um devices.
- At slow and cold, a pfet_01v8 trim switch with its body on VDD measured 340 kOhm*um at a source
  of 1.0 V, so no sensible width held 1 % of its segment. The switches are pfet_01v8_lvt, which
  measured 6.3 to 15 kOhm*um over the string, and the widest is split in two, because the lvt
  models stop at W = 1000 um.
- Above 75 C at tt VREF collapsed (scratch sweep of core and amplifier): the mirror load's VGS of
  0.87 V pushed the input device on the diode side into triode, since the pair's sources fall with
  VEB when hot. A wider, lower-VGS stack for the load fixed it.
- The input pair's body on VDD carried supply ripple through about 27 pF of gate into va and vb,
  whose impedances differ, and held the core's own supply rejection at 41 dB at 1 kHz (psrr bench,
  tt). On the tail it left the pair in triode at the fast corner, hot (VSD about 0.1 V, VREF at
  mid code 23 mV low, drift 144 ppm/C). The body is now on VREF, which is quiet, raises the
  threshold when hot and lowers it slightly when cold: core rejection 62 to 70 dB at 1 kHz.
- The trim buffers drew 1 uA at the fast corner from leakage of short output inverters. The output
  inverters are L = 0.5 um and the input PMOS is a long hvt device: 0.26 nA now.
- The W0p68 PNP's zero-TC output sits near 1.22 V, not 1.20 V (scratch sweep at tt: 56.5 ppm/C at
  1.200 V, 25.6 ppm/C at 1.221 V), so a trim to 1.200 V left 58 ppm/C at tt and 71 ppm/C at slow
  (drift bench). The core now runs near 1.22 V at mid code and a divider of res_high_po
  (39 kOhm over 2.2 MOhm, 0.5 uA) feeds 1.200 V to the filter: 26 to 36 ppm/C at the corners.
- At the fast corner the largest step between adjacent codes is 3.1 to 3.4 mV against about
  2.9 mV for an ideal LSB, and bit 0's step varies with the upper bits by about 0.45 mV (scratch
  listing of all 64 codes, fast). This is the bits' interaction that the model must carry; its
  cause (switch on-resistance or junction leakage at 105 C) is not yet found.

- Drift reached 131 ppm/C at the fs crossing (drift bench, crossings): the three-gate mirror load
  (W/L 0.14) sat at 0.69 V of VGS when hot, which left the diode-side input device 0.096 V of VSD,
  and the second-stage device's VGS differed from the mirror's, so the pair's drains sat about
  80 mV apart. A two-gate mirror of W/L 0.64 and a second-stage device at the mirror's VGS give
  25.6 ppm/C at fs, with at least 0.226 V of VSD on the pair at 105 C and 1.62 V at all five
  process corners (scratch decks).
- Gain margin was 8.0 dB at fast in normal mode (stability bench): the second stage's gm was low,
  with 1.4 uA in a 348 um^2 device on the first node, and changing Cc from 2 to 5 pF moved the
  margin by less than 1 dB. Seventeen load units, a short second-stage device and a 69 kOhm
  nulling resistor give 13.7 dB at fast and at least 13.6 dB at the ten crossings.
- With the amplifier's offset flat over temperature, the drift at fast rose from 28.9 to
  33.9 ppm/C (drift bench, fast): the old offset's rise of about 0.45 mV at ff, times the core's
  gain of about 11, had cancelled part of the core's own curvature. Only the stretch goal is
  missed.

## Layout

- Pad bars of metal1 1.9 um tall beside the generated resistor pads (2.105 um) left 0.1 um
  notches (KLayout m1.2). The bars now cover the whole pad height.
- The generated rings of neighbouring switches sat 0.6 um apart and left separate n-wells 0.07 um
  apart (nwell.2a). One well now covers the whole switch row.
- After a generated cell was loaded, `cellname list self` no longer named the top cell, so later
  devices were placed inside themselves. The script loads tupref_core by name.
- The straps from the input pair's drain buses stopped at the block's outer tail strip, so LVS saw
  14 pair devices against 8. They now run to the block's centre.
- The generator's ring metal ends 0.025 um inside the ring's centre line, so rails drawn to the
  centre line left bias units off vdd. Rails now run 1 um onto the ring.
- The pair's fingers sat over 15 um from an n-tap (Magic LU.3). N-tap strips now run between the
  quad's rows.
- Dummy ties 4 um tall fell under the wide-metal spacing rule (m1.3ab); they are 1 um tall, and
  lone via stacks got metal3 patches for its minimum area.
- The extracted core carries 1.38 pF from amp_out to the substrate: the input pair's n-well,
  whose body is VREF. The schematic has no well capacitance; with the extracted core the margins
  at fast fall by about 0.8 degree and 0.1 dB (scratch stability run).
- The review's finding B10 (design review, layout reading) found four loose ends in the drawn
  core. Its figures of series metal come from Magic's resistance extraction of the core, before
  (3cb2d4f) and after the repair: a scratch configuration with parasitics = "rc" run through
  `signoff extract`, whose raw network of the vb net (extresist with simplify off) was solved by
  hand for a unit current from R1b's end into R2's end. The configuration keeps "c". R2's head
  contacts (poly contacts, li and mcon, 10.53 Ohm in that extraction) are left out of every
  metal figure: the kit's res_high_po model carries its head resistance, as the PNP's carries its
  emitter contacts.
- The input pair's substrate ring and the trim string's ring reached vss through one short stub
  each, so their far sides hung on about 9.6 kOhm of li. Both now carry metal1 on three sides:
  the pair ring's left, bottom and right, the bottom also joined to the mirror ring's straps; the
  trim ring's left, top (open where R0 rises) and right, each side on the vss metal2 line. From
  the drawn widths at 0.125 Ohm/sq, the far corner is at most about 125 Ohm of metal1 from vss on
  the pair ring and about 50 Ohm on the trim ring.
- The amplifier took vb from the track that joins R1b's end to R2's top, 26 um along it from R2,
  so that stretch carried R2's current and stood in series with R2 as the loop sees it: 31.0 Ohm
  from R2's terminal, 20.4 Ohm of it metal (the review's estimate was 35 Ohm). vb is now sensed
  on R2's top pad by a 1 um metal2 line to the input bus, off the current's path: 0.00 Ohm of
  metal in series with R2. The sense line itself, from R2's pad to the input bus at the pair's
  first gate strap, is 16.4 Ohm of metal (26.9 Ohm from R2's terminal), against 32.9 (43.4) on
  the old route, below the 45 Ohm asked.
- R2 (four strips of 61.09 um) started at R1's foot (81.95 um), so its centroid sat 10.43 um
  below R1a's and R1b's. It now starts 10.43 um higher, half the difference in length: offset
  0.00 um. In x all three share strip 15.5's centre, as before.
- R0 (67.7 um) had a 12.1 um dummy on one side and the ring on the other. The dummy between the
  units and R0 is now R0's length, and a second one of R0's length stands to its right; the trim
  ring grew 1.89 um to the right, inside the core's bounding box, which is unchanged.
- vb is now the core's last port, after trim[0], labelled on the input bus's metal3 at the top
  edge, for the supervisor that will compare va and vb; xcore passes it out as vb.
- lsb of the drawn core, extracted, after these repairs (`signoff run signoff/tupref_core.toml`
  on 53ae533, SIGNOFF PASS): 2.30 mV at tt, 1.77 mV at slow and 2.93 mV at fast, the same to
  three digits as the last CI run before the repair. In the macro with the extracted core
  (`signoff sim signoff/tupref.toml codes --corner tt` on 53ae533) lsb is 2.30 mV at tt, VREF
  1.1527 V at code 0 and 1.2977 V at code 63.

## Benches and measurement

- A `dc temp` sweep of the whole chain landed two points on a false state of the filter (VOUT near
  0.1 V, G1 below ground) at the fast corner, which read as 6,290 ppm/C. ngspice had fallen back to
  gmin stepping at those points; with 500 Newton iterations (itl1, itl2) before that fallback the
  sweep is clean.
- Decks first used `.meas` results inside `.control`, where they do not exist as vectors, so the
  figures came out empty. The measures are now `meas` commands inside `.control`.
- A comparison of each case file with its generator through unittest's assertEqual spun for over
  ten minutes on a 400-line difference. The test compares with == and names the file.
- The -3 dB measure first accepted a real vector as a magnitude and printed 2.0 Hz for a noise
  spectrum. It now requires a complex transfer function.
- The known loop shows the review's hazard: a voltage injection or an L and C break at the
  amplifier's high-impedance output reads 90 to 93 degrees where the margin is 58 degrees; the
  double injection reads 58.45.

- The drift bench trimmed at the corner's temperature: the trim set `option temp=27` once, and
  every `reset` reloads the deck's `.temp`. The trim now sets 27 C after each reset and every
  operating point prints the temperature it ran at (row trim_temperature).
- The noise listing credited the kit's resistors named XR to Rm's cell, because it matched strip
  names alone. It now finds the tupref_rm cells by their instance names in the macro.

- Every operating point of the macro on the extracted core took about 9 s, so the 64-code bench
  ran for about 10 minutes a corner. Under the kit's compatibility mode (ngbehavior=hsa, which
  sign-off sets) direct Newton fails even from the previous code's solution, and each point falls
  back to gmin stepping; the 500 iterations that the configurations allowed before that fallback
  (set for an older false state of the filter in a temperature sweep) were spent at every point.
  A scratch sweep of codes 31 to 34 took 56 s with itl1 = itl2 = 500 and 21 s with ngspice's
  defaults, with the same VREF to 1 uV; with the power-up hold removed, dynamic gmin stepping
  succeeded where true gmin stepping was needed before, so the hold's 72 MOhm timer node is part
  of the cause. With the defaults, codes and drift at tt took 3.5 minutes together instead of
  about 18, with lsb 2.2905 mV and drift 26.649 ppm/C; drift at slow and fast gave 22.304 and
  30.408 ppm/C as CI did; four trim seeds gave their kept codes and errors to 1 uV
  (signoff sim on a copy of the configuration without the options, build/itl_default*). The
  configurations now use ngspice's limits, and the codes deck sweeps the code in one `dc` of a
  code source instead of an operating point from reset at each code.

- The first load bench read VOUT at a 1 nA load with `meas ... at=1n` on a sweep stepped by
  0.1 nA, whose last point falls a rounding error short of 1 nA, so the measure failed and voided
  the run (load bench, tt). The sweep now has the two points 0 and 1 nA, read by index.

## Schematics

- The leaf cells were first typed out from device lists in a six-column grid, with a label on
  every pin. They are now drawn by function (supplies at top and bottom, signal from left to
  right, matched devices side by side) and are the cells' sources. Before the device lists were
  removed, each new netlist was compared with the old one in Netgen and line by line: every
  device, size and node name matches (298 devices in seven cells).
- Listing the instances in drawing order moved one step of the codes bench by 6 uV (lsb 2.30091
  against 2.30691 mV, tt): xschem writes instances in file order, and ngspice's equation order
  moved one operating point. The instances and ports are listed in the old order, and the codes
  bench gives 2.30691 mV again.
- Slips in the first drafts that the comparison caught: the amplifier's bias iopin was missing
  (xschem wrote a netlist but exited 10, so `make netlists` failed); the filter's NMOS stacks were
  joined drain to drain, which put the M1 and M2 stacks on vss; a gate wire crossed the mirror's
  diode tie without ending on it, which splits the net in xschem; and two nodes of the bias cell
  were left open.

## Model

- On the whole macro every point of a `dc` sweep over code or temperature falls back to gmin
  stepping, 9 to 12 s a point. Scratch runs traced it to the filter's M1 stack under its
  low-voltage cascode C1 (removing C1, or making M1 one device, cures it) and to the hold's timer
  node; the design is unchanged. `gminsteps=10` landed a point on a false state (VREF 0.788 V), so
  the model bench steps the codes by a quasi-static transient instead, 1 ms a code, which agrees
  with an operating point from reset within 0.2 uV.
- With 40 us a code and 1 ns edges the transient sweep read the LSB 12 % low: each bit flip kicks
  VOUT by about 10 mV for tens of us. Holds are 1 ms with 1 us edges, sampled 1 us before the
  next code.
- The first model fault, the bottom switch S5 drawn as a standard-threshold device, cut bit 5
  from 71.9 to 66.2 mV but left err_mv at 0.094 mV (tt): the string hangs from vtop, so the bottom
  switch's terminals do not move with the code, and the fit absorbs the change. The fault is on
  S4, whose voltage bit 5 moves, and gives 4.77 mV (model bench, tt, on a patched copy).
- Codes 0 and 2^k cannot identify an interaction between two bits, so the model's interaction
  term is the one the fit can see, a change of every weight with supply.

## Trim sequencer

- Icarus 13 accepts only a literal as the override of a `string` parameter, so the bench could not
  hand each case's file name to the model. Each case runs in its own folder, where the model reads
  tupref_model.par, with the case, supply and reset time as plusargs.
- Reading the first draft showed that a search ending at code 63 took the centre from the register
  that was being written on the same edge. The pair and neighbour steps now use one combinational
  nearer-code and nearer-error pair.
- With the reading taken from meas_uv[15:0] on a scratch edit, three cases kept codes 64 mV off
  with fail low (R8). The 22-bit word passes them.
- A wrapped neighbour at code 63 leaves the kept code unchanged, because code 0 is never nearer.
  The bench therefore checks that the normal-mode readings are exactly the clamped neighbours, each
  read once, and that check catches the planted fault.

## Drift over mismatch

- Over 30 seeds at the fast corner one seed drifted 75.6 ppm/C after its trim at 27 C (make drift-
  seeds on the 1:8 core; tt worst 59.0, slow worst 49.1). VOUT rose monotonically from -8.4 mV at
  -40 C to +4.5 mV at 100 C. Its amplifier's input offset was 0.42 mV (va - vb in a rerun of that
  seed's run folder), which the plan's estimate puts at about 9 ppm/C. Rerun with the kit's PNP IS
  mismatch switched off (a scratch copy of the kit's global parameters) the seed drifted 45.3
  ppm/C, and with BF mismatch off 64.7 ppm/C, so the PNP array's mismatch dominated. The start-up
  was fully released over the whole sweep in that seed (tiltp at vdd, start below 0.2 mV).
- Cause, read from the kit's model and from that seed's run folder rerun outside signoff with each
  device's currents printed (a seed keeps its draw when devices keep their order): the W0p68 PNP's
  beta in that seed at the fast corner is 6.1 to 7.1 at -40 C, 10.8 to 12.9 at 27 C and 18.1 to
  22.6 at 105 C, and the kit's IS mismatch scales XTI with IS (xti = 1.1 (1 + mm_is)). The Kuijk
  core forces the emitter currents, so a beta mismatch moves delta VEB by about VT dbeta/(beta
  (beta + 1)), which shrinks as beta grows with temperature, and an XTI mismatch adds VT dXTI
  ln(T/T0). Neither is proportional to absolute temperature, so the PTAT trim at 27 C leaves them
  as drift, and the core's gain of 8.2 multiplied them. In that seed Q1's beta was 6.7 % below
  nominal.
- Attempt 1, the design now: Q2 is twenty-four units round Q1 in a 5x5 block inside the ring of
  dummies, which lowers the core's gain to 5.4 (R2 as four strips of 61.09 um, 57.1 kOhm, 1.52 uA
  from 86.8 mV at 27 C, tt), and each group has a resistor of R2's 81.45 um unit (19.0 kOhm) in its
  base. Near NF VT/IE (beta + 1)/beta, about 19 kOhm at 27 C, IB Rbase cancels the -VT ln(1 +
  1/beta) term of VEB and takes beta and its mismatch out of delta VEB; the resistors are R2's kind
  and width, so the ratio holds over temperature and corners. Scratch runs of the old extracted
  core with the change made in its netlist, fast seed 5: base resistors alone 57.4 (ideal 16 kOhm)
  and 59.9 ppm/C (the kit's resistor); 1:24 without them 46.1; 1:24 with them 35.3. The output
  divider's Rt moved the ten-seed worst between corners (Rt 40 um: fast 36.0, slow 43.9; 48 um:
  fast 43.7 over eight seeds; 55.5 um: fast 47.8, slow 40.9, tt 45.1), and 44 um sits between. The
  drawn core passed DRC, LVS and extraction at the first build.
- Result on the drawn design, make drift-seeds (doc/runs/drift-seeds.txt): no seed of 90 misses; tt
  23.1 to 39.6 ppm/C (sigma 4.2, was 8.8), slow 24.3 to 45.2 (sigma 5.5, was 6.6), fast 22.4 to
  36.9 (sigma 3.9, was 13.9). Nominal drift 27.4 (tt), 32.6 (slow) and 24.8 ppm/C (fast): the
  stretch goal of 30 ppm/C, which gates nothing, now misses at slow instead of fast. The nominal
  curves bow more than at 1:8; which part of the change adds the curvature was not separated. make
  crossings on the same design: drift 27.6 (sf) and 28.4 ppm/C (fs), every figure within its limit.
