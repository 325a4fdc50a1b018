# Layout: susmon_core drawn flat in Magic

The whole core (the amplifier, its bias, the two-range feedback network with its switches, the four
switch drivers and the bias-ready detector; netlist/susmon_core.spice and its seven leaves; see
doc/design.md) is drawn by one short Magic Tcl script, `susmon_core.tcl`, in which every device comes
from the kit's own generators (`magic::gencell sky130::...`, the ones Magic's device menu calls) and is
placed and wired by explicit `paint` commands. There is no router and no schematic writer; the script's
procedures are small helpers (`rect`, `via`, `place`, `tap`, `ring`, `drop`, `tie`, `mim`, `mimcol`,
`rstrip`, `pair_fingers`, `rfx`, `rjoin`, `dext`) and one procedure a row of transistors (`row`, which
also takes fingers of their own sizes, one device a finger, and any number of gate tracks).

![layout](../doc/layout.png)

## Floorplan (162.6 x 220.6 um, 35,860 um2)

The amplifier keeps its floorplan (162.4 x 157.0 um, origin at its lower left); the second range adds a
band 64.4 um tall below it (negative y), which holds the feedback resistors of both ranges, Cf2 and the
switch drivers. Two rows of 26 resistor strips (one ring, 90 x 57 um) cannot stand beside the pair or
the bias resistors, and one row of 52 would be 180 um wide; so the band spans the core's width, and the
space under the pair holds only the switches and the feet's lines.

- **Top**: Cm1 (6 units) and Cm2 (5 units) of 19.37 um MIM squares, and CDP, as columns of one or two
  units from the generator (which joins a column's plates). CDP stands among them, straight above the
  VBP mirror, with about 5 um to each neighbour and a metal2 AVDD plane under it.
- **Channel** (y 92 to 111): one metal4 spine a net, 1 um apart, AVSS at its foot and AVDD at its head
  (2 um wide each). Every connection between blocks is a metal3 drop from a row's metal2 track (via2)
  to its net's spine (via3); metal3 runs only up and down, metal4 only across, and each drop has an x
  of its own. N2, G6, VBP and NS have no spine, nor have IN, INA, X1 and X2 (the input's nets run on
  local lines, below). RDY shares NB3's row east of NB3's end.
- **Left**: the input pair in its own n-well; under its left end the range switches (below).
- **Middle**: the bias resistors RC, RB, RBC (res_high_po 0.69 strips), the mirror load M3/M4, the bias
  transistors MB1/MB3 and their cascodes, and under them Cf1 (11 units of 9.85 x 14.85 um in four
  columns, its plates joined on a metal3 and a metal4 bar that run left to their drops beside the
  resistors); those two drops go down to the X1 and FB lines above the resistors' ring.
- **Above the VBP track, right of CDP's drops**: the bias-ready detector susmon_ready (below).
- **Right, the stage-2/3 cluster**: N2 is one straight metal2 line about 19 um long, on low metal only.
  M10 hangs above it (drains down), M9 stands below it (drains up), Rz stands on it (its foot's contact on
  the line) and rises to NZ just under the channel, and M5 has its gate on it, right of Rz. N1 reaches
  M9's gate from the left; M5's drain G6 runs right, about 6 um, onto M6/M7's gate track, which lies over
  their n-well.
- **VBP**: the cascodes' outermost track, between two AVDD tracks, runs on as the gate track of the VBP
  mirror (MP1 and MT, one row) and of M10 (a row of its own beside it, the same height and gate track),
  over n-well on AVDD. CDP's top plate drops onto it through the channel between its own AVDD stub and
  another AVDD drop, over a metal2 AVDD strip. MB3c's drain strip has an AVDD strip beside it in place
  of the row's right tap.
- **Right, below**: the stage-3 sink M8c over M8 under M6/M7, CDN and CDC under M8 rising straight
  onto its gate tracks, and the OUT, VBNC, VBN and AVSS drops at the core's right edge.
- **Band, left**: Rf1 and Rf2 in one AVSS guard ring, 45 um and more from the stage-3 output devices.
- **Band, middle**: Cf2 under Cf1's two right columns (below).
- **Band, right**: the four switch drivers, under CDN, their inputs' pins at the bottom edge.

### The input: switches, feet and IN

- The switches stand under the pair's left end, beside the core's left edge: MF1/MF2 (force, W/L 6/0.15
  as two 3 um fingers each) in one row, MS1/MS2 (sense, 2/0.15) in a row above it, one nf=1 device a
  finger (at minimum length the gate contacts of a shared diffusion do not fit), an AVSS tap at each
  end of each row, tied to the pair's AVSS ring just above.
- IN is the force row's own track: the pin is that track's end at the left edge, so IN is one 13 um
  metal2 line and the four force fingers' strips (6.9 fF of wiring in the extraction: AVSS 2.6, X2 2.5,
  X1 1.5, the gates 0.4).
- INA is the sense row's top track and one metal3 drop (x 5.2) up to the pair's two INA gate tracks,
  the pair's own (58.6 fF: 51 of it between the pair's gate tracks and its TAIL, REF and D1 tracks,
  inside the pair; AVSS 4.5, X1 1.7).
- The gate lines G1F G2F G1S G2S come up the left edge from below to the switch rows' gate tracks, so
  none of them passes beside INA, which leaves upwards.
- X1 (Rf1's foot) leaves RF8's top head over the ring's top side onto a metal2 line (y 2) that runs east
  to Cf1's top-plate drop, and rises in metal3 to both switch rows. FB leaves the join of RF1 and R2U40
  (also at the ring's top) onto a line beside it (y 1), east to Cf1's bottom-plate drop, which goes on up
  to the FB spine (FB's pin at the left edge). X2 (Rf2's foot) leaves R2U1's top in the gap
  between the ring's rows, west and up over the gap between RD1 and RF8 and on to the switches in
  metal3, and east along the gap to Cf2.
- Extracted (capacitance only): X1 198.4 fF, of which 167.6 to FB (the Cf1 units' own plate-to-strip
  fringe, 15 fF a unit), AVSS 16.8, X2 5.4, IBIAS 2.6 (X1's drop beside RBC's IBIAS drop); X2 103.8 fF,
  of which 72.4 to FB (the same fringe of Cf2's units), AVSS 16.9 (the gap run and Cf2's bar), X1
  5.4, IN 2.5, G2S 1.7 (read with Cf2 of five units, before its sixth and seventh were drawn).

### The band

- **Rf1 and Rf2**: two rows of 26 res_high_po strips of 2.85 x 20.69 um, each row from one generator
  call (its own pitch), 27.5 um apart, in one AVSS guard ring. The upper row holds RD1, RF8..RF1,
  R2U40..R2U25, RD2; the lower RD3, R2U1..R2U24, RD4: both ranges' units side by side, so that the 5:1
  ratio holds by construction, and a dummy strip (every terminal on AVSS) at both ends of each row. The
  series strings are one metal1 serpentine (strip k joins strip k+1 at the bottom for odd k, at the top
  for even k, in both rows). Rf2 turns at the right end onto the lower row over the end dummies (metal2
  across RD2's head, metal3 down RD2, metal2 back over RD4's head). Nothing but the feedback network's
  own nets runs inside the ring; the ring joins the pair's AVSS ring with a metal1 strap.
- **Cf2** (7 of Cf1's units, X2-FB) continues Cf1's array downwards: a column of three under Cfc and one
  of four under Cfd (in Cf1's free place and below it), 1.6 um below Cf1's columns so that the top plates'
  metal4 stays clear. The bottom plates join Cf1's through the metal4 strips at the columns' right edges
  (which the generator ties to them), the top plates meet on a metal4 bar under the columns, which runs
  west to X2's drop beside the ring.
- **Drivers** (susmon_driver, four): one row a device of the four drivers, each row one finger a driver
  (xdf1 xds1 xdf2 xds2), every row tracks above and gates below: the first inverters' NMOS (0.42/0.15) and
  the second's (0.5/0.5), then their PMOS (1/0.5, 0.42/1) over n-well. The inputs F1 S1 F2 S2 drop to
  the core's bottom edge (their pins), so no VCCD node enters the core past the drivers; the outputs
  leave west on four metal2 lines, 1.2 um apart, under the ring's bottom side to the left edge, where
  each rises to its switch's gate track. Along the left edge the four rises run 0.8 um apart, so each
  gate line has 17 to 23 fF to its neighbours (48 to 60 fF in all): during a range change a falling
  line couples into a neighbour that is on (not simulated here; the range change bench will show it).
  AVDD and AVSS come down from their spines in two metal3 drops between Cf2 and CDN (there is no room
  for a drop between CDN and CDC: capm.2b_a and capm.11).
- **Ready detector** (susmon_ready), in the middle above the VBP track: its PMOS row (MPC, gate VBP; MPL,
  the 20 um pull-up, gate AVSS; MP3, MP4) stands on four gate tracks, the lowest of which, VBP, ends
  just past MPC and drops straight onto the VBP track below (VBP: 3.8 fF to AVSS, 11.0 fF in all to nets
  other than AVDD); its NMOS row (MNH, gate VBN; MNL, the diode, and MND; MN3, MN4) hangs above
  it with its gates up, so that VBN rises to its spine and the two rows' tracks meet between them. CC
  (5 x 5 um, C to AVSS) stands beside the NMOS row, its bottom plate on the AVSS spine above. AVDD and
  AVSS come from their spines; RDY (17.5 fF) rises to its spine, which runs to the right edge.

## Matching

- **Input pair M1/M2** (20 fingers of 10/1 each): a common-centroid array by finger, one nf=1 device a
  finger, the order written once in `pair_order` (ABBA... below, BAAB... above). The right half of each
  row is mirrored (drain on the left), so each device has as many fingers one way round as the other. A
  dummy finger ends each row and a row of dummy fingers (2/1, the same pitch) lies below and above;
  every dummy has gate, source and drain on TAIL. The pair sits in its own n-well on TAIL (its body),
  with a TAIL tap ring, two TAIL tap strips between the active and dummy rows (LU.3: no p-diffusion
  more than 15 um from an n-tap), and an AVSS ring outside the well. The sources reach TAIL through
  metal (tracks, ring and drop).
- **Mirror load M3/M4**: two fingers of 1/4 each, ABBA, the right half mirrored, an AVSS dummy at each
  end.
- **Rf1 and Rf2**: one strip, one pitch and one ring for both ranges (above); each row's end strips are
  dummies, so every active strip has an active or dummy neighbour on both sides. The strips' substrate
  is AVSS.
- **Cf1 and Cf2**: the same 10 x 15 um unit in one array, at the array's pitch.
- The VBP mirror: MP1 and MT share one row, M10 a row beside it at the same height and on the same
  gate track, each with an AVDD dummy at each end; MB1/MB3 share one row with dummies.
- The switches, drivers and ready detector need no matching: they are drawn for short, separate nets.

## Ports

AVDD AVSS REF IBIAS OUT CM FB are labelled (`label`, `port make`) on their metal4 spines at the core's
left edge; OUT, CM and FB are separate spines, joined only outside the core. IN is labelled on the force
switches' metal2 track at the left edge, beside the switches; RDY on its metal4 spine at the right edge;
F1 S1 F2 S2 on their metal3 drops at the bottom edge, under the drivers, away from IN. The inner nets'
spines carry their schematic names as labels (N1, NZ, D1, TAIL, VBN, VBNC, NG, NB1, NB3), and N2, G6,
VBP, INA, X1 and X2 are labelled on their metal2 lines; the extraction names the feet xfb_x1 and xfb_x2
(the benches' v(xdut.xfb.x1) and v(xdut.xfb.x2)).

## Places the planted faults patch

- `set rz_l 31`: Rz's length (the strip stands on the N2 line, so a shorter Rz only moves its top
  terminal, NZ, and lengthens NZ's drop).
- `set cm2_c0 NZ` / `set cm2_c1 N1`: Cm2's top and bottom plate nets; each names the spine its
  columns drop to (the OUT spine lies in the same channel).
- tests/faults/pair_unit_wrong_side.patch puts the first M1 finger's drain on N1 (in `row pair1`).
- tests/faults/sense1_at_in.patch puts MS1's foot terminal on IN (in `row ms`, whose X1 track becomes an
  IN track joined to the force row's), with susmon_feedback's MS1 label.

## Build and check

    make netlists layout                                 # the leaves' netlists, build/gds/susmon_core.gds
    signoff run signoff/susmon_core.toml --only drc,lvs  # KLayout and Magic DRC, Magic+netgen LVS
    signoff extract signoff/susmon_core.toml             # build/extracted/susmon_core.spice
    make layout-png                                      # doc/layout.png from the GDS

The LVS schematic is build/netlist/susmon_core.spice, which `make` assembles from the seven leaf
netlists and netlist/susmon_core.spice.

What was run on the present floorplan (2026-12-25): `make netlists layout`; `signoff run
signoff/susmon_core.toml` (DRC PASS in KLayout and Magic, LVS PASS, extraction, and phase_margin_core
met: 61.36 deg at ff_hot, 0 uA, the least of six); `signoff extract`, with the wiring capacitance above
summed from the extracted netlist by a scratch script; on the extraction, `signoff sim signoff/susmon.toml
transfer --corner tt --samples 0`, the same `--at range=2`, and `loop --corner ff_hot --samples 0 --at
range=2 --at iph=0,4u,8u` (with `--schematic` beside it); the sense fault in a scratch copy. Figures:

| run | figure on the extraction | on the schematic |
|---|---|---|
| transfer, tt, range 1 | slope_error_pct -0.00065, abs_error_mv 0.041, rel_error_mv 0.020, rf_kohm 19.999 | |
| transfer, tt, range 2 | slope_error_pct -0.00046, abs_error_mv 0.580, rel_error_mv 0.580, rf_kohm 99.993 | |
| loop, ff_hot, range 2, 0 / 4 / 8 uA | outer_pm_deg 55.35 / 55.40 / 55.53, pm_deg 65.5 / 66.2 / 66.7 | outer_pm_deg 56.13 / 56.17 / 56.30 |
| loop, ff_hot, range 1, 0 uA | outer_pm_deg 57.43, pm_deg 61.36 | outer_pm_deg 59.11, pm_deg 62.15 |
| sense fault (sense1_at_in), transfer, tt, range 1 | slope_error_pct 0.885 (limit 0.2), abs_error_mv 7.05 | |

Range 2's outer margin at ff_hot keeps only 0.35 deg over its 55 deg row. Of the 0.8 deg that the
extraction costs there, about 0.4 deg is the input nets' wiring: deleting every extracted capacitor
of IN, INA, X1 and X2 except those to FB (a scratch run of the loop deck at 0 uA) gave 55.74 deg; that
deletion also takes out INA's 51 fF inside the pair. The rest is the amplifier's own wiring, which
costs range 1 1.7 deg. With the sense fault applied the core still draws DRC and LVS clean
(`signoff run signoff/susmon_core.toml --only drc,lvs` in the copy).

The amplifier's floorplan was set by its own runs (doc/failures.md, F10); the wiring capacitance of the
nets that those runs followed, on the first drawing and on the present extraction:

| net | first drawing | now |
|---|---|---|
| N2 | 50.6 fF (AVSS 14.9, NZ 10.3, N1 8.7, AVDD 3.2, VBP 2.7, ...) | 10.5 fF (AVDD 4.1, AVSS 3.3, VBP 2.2, N1 0.7, G6 0.2, NZ 0) |
| VBP, to nets other than AVDD | 33.6 fF (AVSS 10.6, NB3 5.3, VBN 3.7, TAIL 3.7, N2 2.7, OUT 2.6, ...) | 11.0 fF (AVSS 3.8, N2 2.2, TAIL 1.4, NB3 1.0, N1 1.0, IBIAS 0.4, rest 1.1) |
| G6 | 36.9 fF (OUT 11.4, AVDD 8.4, AVSS 8.3, NZ 3.4, N2 2.5, ...) | 11.8 fF (AVDD 6.3, AVSS 2.6, OUT 2.6, N2 0.2) |

## Failures met while drawing

The design failures met while drawing the core, each with its cause and fix, are in doc/failures.md
(F10, F11 and F21).
