Second review of the plan: cases that held
==========================================

Two cases came from reading the Susmon plan and specification, with nothing simulated. Both held for
the plan. This file says what each case was, in brief; the project's review table (docs/review.md, rows
S1 and S2) names the run or test that answers it, and signoff/pending lists what is not built yet.

S1. The RNMC pole pair was undamped at the budgeted currents
------------------------------------------------------------

With Cm1 from OUT to N1 and Cm2 across stage 2 alone, the amplifier's non-dominant pole pair has the
damping term Cm2 (C_out/(gm_out Cm1) - 1/gm2). The budgeted stage-2 current gives too little gm2 for
that term to be positive, so the pair sits in the right half plane, more so as stage 3's current rises
with the photocurrent. A Tian probe between OUT and FB opens only the outer loop and reads such a pair
as phase lead, so the phase-margin row alone can pass an oscillating amplifier.

Held: a first cut at tt rang at 0.9 V peak to peak while the probe read 63 to 68 degrees (design
failure F1). The answer is a res_high_po Rz in series with Cm2, sized so that the pair stays damped at
the corner where the term is smallest (F4), and a count of the closed loop's right-half-plane
natural frequencies at 0, 20 and 40 uA at every corner (the project's row rhp_poles), with a planted
fault that cuts Rz.

S2. The model's supply path had no stated photocurrent and no printed figure
----------------------------------------------------------------------------

Stage 3 is class A, so its output device's gds, and with it the supply path to OUT, moves strongly
over 0 to 40 uA; supply rejection is worst at 40 uA and ss_hot. The plan fitted the behavioural
model's one supply path at no stated photocurrent and compared the model with the transistors on
bandwidth alone. A fit at 0 uA would pass the bandwidth row and understate the ripple at 40 uA, and
the planted model fault, which touches only the supply path, would move no printed figure.

Held, for the plan; the model is not built yet. Its rules are in the model's description: fit and run
at 0, 20 and 40 uA, print the 1 MHz supply-rejection error against the transistors next to the
bandwidth error, and aim the planted model fault at that printed figure.
