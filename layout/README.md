# Layout: susmon_core drawn flat in Magic

The whole core of the Susmon specification, section 6 (the amplifier, its bias and its feedback network;
netlist/susmon_core.spice and its five leaves), drawn as the Susmon architecture, section 7, asks: one
short Magic Tcl script, `susmon_core.tcl`, in which every device comes from the kit's own generators
(`magic::gencell sky130::...`, the ones Magic's device menu calls) and is placed and wired by explicit
`paint` commands. There is no router and no schematic writer; the script's procedures are small helpers
(`rect`, `via`, `place`, `tap`, `ring`, `drop`, `tie`, `mim`, `mimcol`, `rstrip`, `pair_fingers`) and one
procedure a row of transistors (`row`).

![layout](../doc/layout.png)

## Floorplan (162.4 x 157.0 um, 25,493 um2, somewhat wider than the goal of about 160 x 160 um)

- **Top**: Cm1 (6 units) and Cm2 (5 units) of 19.37 um MIM squares, and CDP, as columns of one or two
  units from the generator (which joins a column's plates). CDP stands among them, straight above the
  VBP mirror, with about 5 um to each neighbour and a metal2 AVDD plane under it.
- **Channel** (y 92 to 112): one metal4 spine a net, 1 um apart, AVSS at its foot and AVDD at its head
  (2 um wide each). Every connection between blocks is a metal3 drop from a row's metal2 track (via2)
  to its net's spine (via3); metal3 runs only up and down, metal4 only across, and each drop has an x
  of its own. N2, G6, VBP and NS have no spine.
- **Left**: the input pair in its own n-well, and below it Rf with its guard ring.
- **Middle**: the bias resistors RC, RB, RBC (res_high_po 0.69 strips), the mirror load M3/M4, the bias
  transistors MB1/MB3 and their cascodes, and under them Cf (11 units of 9.85 x 14.85 um in four
  columns, its plates joined on a metal3 and a metal4 bar that run left to their drops beside the
  resistors).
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
  onto its gate tracks, and the OUT, VBNC, VBN and AVSS drops at the core's right edge; Rf lies at the
  far left, away from them.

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
- **Rf**: ten strips of res_high_po 2.85 x 20.69 from one generator call, side by side; RF1..RF8 in
  the middle as a metal1 serpentine (FB at RF1's top, IN at RF8's top), the dummies RD1/RD2 at the
  ends with both terminals on AVSS, and an AVSS guard ring round them. The strips' substrate is AVSS.
- The VBP mirror: MP1 and MT share one row, M10 a row beside it at the same height and on the same
  gate track, each with an AVDD dummy at each end; MB1/MB3 share one row with dummies.

## Ports

AVDD AVSS IN REF IBIAS OUT CM FB are labelled (`label`, `port make`) on their metal4 spines at the
core's left edge; OUT, CM and FB are separate spines, joined only outside the core. The inner nets'
spines carry their schematic names as labels (N1, NZ, D1, TAIL, VBN, VBNC, NG, NB1, NB3), and N2, G6
and VBP are labelled on their metal2 lines.

## Places the planted faults patch

- `set rz_l 31`: Rz's length (the strip stands on the N2 line, so a shorter Rz only moves its top
  terminal, NZ, and lengthens NZ's drop).
- `set cm2_c0 NZ` / `set cm2_c1 N1`: Cm2's top and bottom plate nets; each names the spine its
  columns drop to (the OUT spine lies in the same channel).
- tests/faults/pair_unit_wrong_side.patch puts the first M1 finger's drain on N1 (in `row pair1`).

## Build and check

    make layout                                          # build/gds/susmon_core.gds (Magic in batch)
    signoff run signoff/susmon_core.toml --only drc,lvs  # KLayout and Magic DRC, Magic+netgen LVS
    signoff extract signoff/susmon_core.toml             # build/extracted/susmon_core.spice
    $PYTHON_EXE layout/render.py                         # doc/layout.png from the GDS

The LVS schematic is build/netlist/susmon_core.spice, which `make` assembles from the leaf netlists and
netlist/susmon_core.spice.

What was run, on the present floorplan: `make layout`; `signoff run signoff/susmon_core.toml --only
drc,lvs` (DRC PASS in KLayout and Magic, LVS PASS); `signoff extract`, with the wiring capacitance of
N2, VBP and G6 summed from the extracted netlist by a scratch script; `signoff sim signoff/susmon.toml
loop` and `psrr` at ss_cold, 40 uA, on the extraction; the pair fault in a scratch copy (the patch
applies, DRC still passes and LVS fails). Wiring capacitance (every extracted coupling element that
touches the net), before this floorplan and now:

| net | before | now |
|---|---|---|
| N2 | 50.6 fF (AVSS 14.9, NZ 10.3, N1 8.7, AVDD 3.2, VBP 2.7, ...) | 10.4 fF (AVDD 4.0, AVSS 3.3, VBP 2.2, N1 0.7, G6 0.2, NZ 0) |
| VBP, to nets other than AVDD | 33.6 fF (AVSS 10.6, NB3 5.3, VBN 3.7, TAIL 3.7, N2 2.7, OUT 2.6, ...) | 9.7 fF (AVSS 2.9, N2 2.2, TAIL 1.4, N1 1.1, NB3 1.0, IBIAS 0.4, rest 0.7) |
| G6 | 36.9 fF (OUT 11.4, AVDD 8.4, AVSS 8.3, NZ 3.4, N2 2.5, ...) | 11.8 fF (AVDD 6.3, AVSS 2.6, OUT 2.6, N2 0.2) |

On the extraction at ss_cold, 40 uA: phase margin at the stage-3 drains 62.4 deg (50.7 before), supply
rejection worst from 1 to 200 MHz 17.5 dB (13.9 before; the schematic reads about 20 dB). VBP stays
above the aim of about 8 fF: its coupling to N2 and TAIL lies inside M10 and MT (drain strips beside
their gates), to NB3 and IBIAS inside MB3c. The script with Rz at 5.17 um and Cm2's bottom plate
on OUT (in a scratch copy) still draws DRC clean. The whole `signoff run` of both configurations, with
their faults checks (the two circuit faults rebuilt and their rows simulated on their extractions, the
pair fault failing LVS), ran in the CI runs on clean clones of commits cbcaa59 and 3c35fa8 (README, Results).

## Failures met while drawing

The design failures met while drawing the core, each with its cause and fix, are in doc/failures.md
(F10 and F11).
