# Layout: susmon_core drawn flat in Magic

The whole core of the Susmon specification, section 6 (the amplifier, its bias and its feedback network;
netlist/susmon_core.spice and its five leaves), drawn as the Susmon architecture, section 7, asks: one
short Magic Tcl script, `susmon_core.tcl`, in which every device comes from the kit's own generators
(`magic::gencell sky130::...`, the ones Magic's device menu calls) and is placed and wired by explicit
`paint` commands. There is no router and no schematic writer; the script's procedures are small helpers
(`rect`, `via`, `place`, `tap`, `ring`, `drop`, `tie`, `mim`, `mimcol`, `rstrip`, `pair_fingers`) and one
procedure a row of transistors (`row`).

![layout](../doc/layout.png)

## Floorplan (158.4 x 159.7 um, 25,221 um2, inside the goal of about 160 x 160 um)

- **Top**: Cm1 (6 units) and Cm2 (5 units) of 19.37 um MIM squares, and CDP, as columns of one or two
  units from the generator (which joins a column's plates).
- **Channel** (y 92 to 116): one metal4 spine a net, 1 um apart, AVSS at its foot and AVDD at its head
  (2 um wide each). Every connection between blocks is a metal3 drop from a row's metal2 track (via2)
  to its net's spine (via3); metal3 runs only up and down, metal4 only across, and each drop has an x
  of its own.
- **Left**: the input pair in its own n-well, and below it Rf with its guard ring.
- **Middle**: the bias resistors and Rz (res_high_po 0.69 strips), the mirror load M3/M4, M9 and M5,
  the bias transistors MB1/MB3 and their cascodes, and under them Cf (11 units of 9.85 x 14.85 um in
  four columns, its plates joined on a metal3 and a metal4 bar).
- **Right**, far from Rf: the PMOS rows on AVDD (MP1, MT and M10 in one row of 10/1 fingers; M6 and M7
  in one row of 5/0.5 fingers), the stage-3 sink M8c over M8, and CDN and CDC under the sink, rising
  straight onto its gate and AVSS tracks.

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
- The VBP mirror (MP1, MT, M10) shares one row and one gate; MB1/MB3 share one row with dummies.

## Ports

AVDD AVSS IN REF IBIAS OUT CM FB are labelled (`label`, `port make`) on their metal4 spines at the
core's left edge; OUT, CM and FB are separate spines, joined only outside the core. The inner nets'
spines carry their schematic names as labels (N1, N2, NZ, D1, TAIL, G6, VBP, VBN, VBNC, NG, NB1, NB3,
NS).

## Places the planted faults patch

- `set rz_l 31`: Rz's length (the strip stands on y 4, so a shorter Rz only moves its top terminal).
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

What was run: `make layout`; `signoff run signoff/susmon_core.toml --only drc,lvs` (DRC PASS in KLayout
and Magic, LVS PASS: circuits match uniquely); `signoff extract`; the pair fault in a scratch copy
(the patch applies, DRC still passes and LVS fails); the script with Rz at 5.17 um and with Cm2's N1
plate on OUT, against schematics patched the same way (DRC and LVS pass). Not run here: the spec row
(phase margin on the extracted netlist), lock, pex and the faults check of a whole signoff run.

## Failures met while drawing

- D1 shorted to N1: the two pair rows first shared their source/drain tracks, and where an A finger
  faced a B finger their metal1 strips crossed the other row's tracks. Fix: each row its own tracks.
- LU.3: the pair's middle fingers were over 15 um from the TAIL ring. Fix: a TAIL tap strip between
  each active row and its dummy row.
- CM and IN shorted to AVDD: the MIM top plates' vias landed on the AVDD spine. Fix: the MIMs stand
  3.6 um above it, and their metal3 stays 1.34 um from any capm (capm.11).
