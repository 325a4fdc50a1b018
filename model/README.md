# Behavioural model (not built yet)

The Verilog-A model of the Susmon specification, section 7, and of the Susmon architecture, section 6, is
not built yet; signoff/pending lists it (`model`) and its row (`susmon:spec:model_bw`).

What it will be, with the rules it must keep:

- `susmon_amp`, compiled with OpenVAF, replaces the amplifier (the core less its feedback network):
  differential gain, three poles and the RNMC zero pair as internal `ddt` nodes, input capacitance,
  output resistance, smooth (tanh) output limits at the measured swing, and a supply path AVDD to OUT
  with its own gain, pole and zero.
- Its parameters come from block simulations that the `model` bench runs at the same corner as the
  comparison, never from constants typed in.
- Stage 3 is class A: its current and the output PMOS's drain conductance move with the photocurrent
  (the output PMOS has over 1.2 V across it at Iph = 0 and about 0.33 V at 40 uA at ss_hot). The fit,
  the comparison and the ripple records therefore run at Iph = 0, 20 and 40 uA, not at one point.
- The `model` bench prints, beside the closed-loop bandwidth error of the locked row, the model's
  1 MHz supply-rejection error against the transistors at each of those photocurrents, so that an error in
  the supply path shows in a printed figure.
- The planted model fault (the bias decoupling capacitor tied to AVSS instead of AVDD) is aimed at that
  printed supply-rejection figure, which it moves; the bandwidth figure alone would not catch it.
