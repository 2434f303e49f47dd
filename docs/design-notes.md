# Design notes

Failures met while the first cut was built, each with its cause and the fix taken. Figures name the
run that made them; a scratch run is one outside the project's benches, on a block alone.

## Start-up

- The first pull-up of the start-up sense was a pfet_01v8 of L = 40 um, which ngspice rejects:
  the kit bins that device up to L = 20 um. A stack of two L = 20 um devices then drew 0.27 uA
  after release (scratch DC sweep of VREF, tt), over the 0.2 uA budget. We now drive the pull-up's
  gate from VREF, so it fades to 15 pA (tt) and 4 nA (fast, 1.98 V) once VREF is up.
- A pull-up of L = 20 um, W = 0.42 um fails the ss model's parameter check (Pclm negative in that
  bin) and stops the run. It is L = 15 um.
- A sense made of two stacked NMOS released only at VREF = 1.25 V at tt, above the lowest trimmed
  VREF, because the upper device has body effect. A single NMOS releases at about 0.55 V at every
  corner, where the bias already sustains itself from VREF.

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
