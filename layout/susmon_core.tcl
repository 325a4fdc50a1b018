# susmon_core drawn flat in Magic (Susmon architecture, section 7): every device from the kit's own
# generators (the ones Magic's device menu calls), placed and wired by explicit paint in this script.
# Run by `make layout` in build/gds; writes susmon_core.gds. Units: um; origin at the core's lower left.
#
# Wiring levels: metal1 for the device strips and gate stubs, metal2 for each row's tracks (one a net),
# metal3 for vertical drops, metal4 for the horizontal spines (one a net) in the channel between the
# devices (below) and the Miller capacitors (above). A drop ends on its track with via2 and on its
# spine with via3. Metal3 runs only up and down and metal4 only across, so a crossing joins nothing;
# each drop has an x of its own, chosen below so that no two drops of different nets meet.
# N2, G6, VBP and NS have no spine: each is a short local net (stage 2 and 3's cluster), and VBP runs
# between AVDD tracks and drops, over AVDD n-well or metal2.

drc off
cellname rename (UNNAMED) susmon_core
load susmon_core

# ---- procedures ------------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

# A contact of the kit's minimum size (Magic draws the cut and its enclosures from it), with both
# metals grown by e to meet the one-sided enclosure rules.
array set vsize {viali 0.085 via1 0.13 via2 0.14 via3 0.16}
array set vlo {viali locali via1 metal1 via2 metal2 via3 metal3}
array set vhi {viali metal1 via1 metal2 via2 metal3 via3 metal4}
proc via {v x y {e 0.05}} {
    global vsize vlo vhi
    set h $vsize($v)
    rect $vlo($v) [expr {$x-$h-$e}] [expr {$y-$h-$e}] [expr {$x+$h+$e}] [expr {$y+$h+$e}]
    rect $vhi($v) [expr {$x-$h-$e}] [expr {$y-$h-$e}] [expr {$x+$h+$e}] [expr {$y+$h+$e}]
    rect $v [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# One device from the kit's generator, its diffusion (or, for other devices, its bounding box)
# centred on x y.
proc place {type name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set def [instance list celldef $name]
    load $def
    select top cell
    set d [box values]
    set b $d
    foreach ly {ndiff pdiff} {
        select clear
        select top cell
        select area $ly
        set s [select bbox]
        if {[lindex $s 2] - [lindex $s 0] > 1} { set b $s }
    }
    select clear
    load susmon_core
    select cell $name
    set i [box values]
    box values ${x}um ${y}um ${x}um ${y}um
    set t [box values]
    select cell $name
    move [expr {[lindex $t 0] - ([lindex $b 0] + [lindex $b 2]) / 2 - [lindex $i 0] + [lindex $d 0]}]i \
         [expr {[lindex $t 1] - ([lindex $b 1] + [lindex $b 3]) / 2 - [lindex $i 1] + [lindex $d 1]}]i
    select clear
}

# A tap strip (ptap or ntap), contacted to metal1, over x1..x2 by y1..y2.
proc tap {kind x1 y1 x2 y2} {
    set d [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    rect $d $x1 $y1 $x2 $y2
    set cx [expr {($x1+$x2)/2.0}]; set cy [expr {($y1+$y2)/2.0}]
    if {$x2 - $x1 < $y2 - $y1} {
        rect ${d}cont [expr {$cx-0.085}] [expr {$y1+0.13}] [expr {$cx+0.085}] [expr {$y2-0.13}]
        rect locali [expr {$cx-0.085}] [expr {$y1+0.05}] [expr {$cx+0.085}] [expr {$y2-0.05}]
        rect viali [expr {$cx-0.085}] [expr {$y1+0.2}] [expr {$cx+0.085}] [expr {$y2-0.2}]
        rect metal1 [expr {$cx-0.115}] [expr {$y1+0.1}] [expr {$cx+0.115}] [expr {$y2-0.1}]
    } else {
        rect ${d}cont [expr {$x1+0.13}] [expr {$cy-0.085}] [expr {$x2-0.13}] [expr {$cy+0.085}]
        rect locali [expr {$x1+0.05}] [expr {$cy-0.085}] [expr {$x2-0.05}] [expr {$cy+0.085}]
        rect viali [expr {$x1+0.2}] [expr {$cy-0.085}] [expr {$x2-0.2}] [expr {$cy+0.085}]
        rect metal1 [expr {$x1+0.1}] [expr {$cy-0.115}] [expr {$x2-0.1}] [expr {$cy+0.115}]
    }
}

# A guard ring of taps 0.5 um wide whose outer edge is x1 y1 x2 y2.
proc ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 [expr {$x1+0.5}] $y2
    tap $kind [expr {$x2-0.5}] $y1 $x2 $y2
    tap $kind $x1 $y1 $x2 [expr {$y1+0.5}]
    tap $kind $x1 [expr {$y2-0.5}] $x2 $y2
}

# One row of MOS fingers from the kit's generator, its diffusion centred on x y.
#   fingers: {left gate right} nets, left to right. shared 1: one device of nf fingers sharing their
#   diffusion (finger i's right strip is finger i+1's left); shared 0: one nf=1 device a finger, so
#   that fingers of two devices can alternate (the input pair and its load).
#   s 1: source/drain strips rise to the row's tracks above (nearest first in tracks) and the gates
#   meet below; s -1: the other way up. Gate nets: the first of gtracks on the far track, the second
#   on the near one; a gate net that is neither (a dummy's, or a diode's) is tied to its strip.
#   A diode's strip (its net also the gate's, on a gate track) needs no track of its own: the gate's tie
#   joins it. A net may have two tracks (a shield each side of another).
#   tapnet: a tap at each end of the row, on that net (a track of its own), or "" for none; as two
#   names, left and right, "-" for no tap on that side.
#   ext: how far the tracks run on past the row, left and right, to where they drop.
# Each track is recorded in pin(row.net) as {x1 x2 y}.
proc row {name type w l shared x y s fingers tracks gtracks tapnet {ext {0 0}}} {
    global pin
    set nf [llength $fingers]
    set tied {}
    foreach f $fingers {
        lassign $f nl ng nr
        if {($ng eq $nl || $ng eq $nr) && $ng in $gtracks} { lappend tied $ng }
    }
    set p [expr {$shared ? $l + 0.29 : $l + 0.85}]
    set gc [expr {$s > 0 ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set strips {}
    for {set i 0} {$i < $nf} {incr i} {
        set fc [expr {$x + ($i - ($nf - 1) / 2.0) * $p}]
        lassign [lindex $fingers $i] nl ng nr
        if {!$shared} {
            place sky130_fd_pr__${type}_01v8 ${name}_$i $fc $y w $w l $l nf 1 guard 0 {*}$gc
            lappend strips [list [expr {$fc - $l/2.0 - 0.145}] $nl] [list [expr {$fc + $l/2.0 + 0.145}] $nr]
        } else {
            if {$i == 0} { lappend strips [list [expr {$fc - $l/2.0 - 0.145}] $nl] }
            lappend strips [list [expr {$fc + $l/2.0 + 0.145}] $nr]
        }
    }
    if {$shared} { place sky130_fd_pr__${type}_01v8 $name $x $y w $w l $l nf $nf guard 0 {*}$gc }
    set xl [expr {[lindex $strips 0 0] - 0.145}]
    set xr [expr {[lindex $strips end 0] + 0.145}]
    set ys [expr {$y + $s*$w/2.0}]
    set yg [expr {$y - $s*$w/2.0}]
    lassign [concat $tapnet $tapnet] tl tr
    if {$tapnet ne ""} {
        set k [expr {$type eq "pfet" ? "n" : "p"}]
        if {$tl ne "-"} {
            tap $k [expr {$xl-0.77}] [expr {$y-$w/2.0}] [expr {$xl-0.27}] [expr {$y+$w/2.0}]
            lappend strips [list [expr {$xl-0.52}] $tl]
        }
        if {$tr ne "-"} {
            tap $k [expr {$xr+0.27}] [expr {$y-$w/2.0}] [expr {$xr+0.77}] [expr {$y+$w/2.0}]
            lappend strips [list [expr {$xr+0.52}] $tr]
        }
        if {$type eq "pfet"} {
            rect nwell [expr {$xl-1.0}] [expr {$yg-$s*0.5}] [expr {$xr+1.0}] [expr {$ys+$s*0.3}]
        }
    }
    set x1 [expr {$xl - ($tapnet ne "" ? 1.2 : 0.4) - [lindex $ext 0]}]
    set x2 [expr {$xr + ($tapnet ne "" ? 1.2 : 0.4) + [lindex $ext end]}]
    set k 0
    foreach net $tracks {
        set ty [expr {$ys + $s*(0.55 + 0.75*$k)}]
        rect metal2 $x1 [expr {$ty-0.2}] $x2 [expr {$ty+0.2}]
        lappend pin($name.$net) [list $x1 $x2 $ty]
        incr k
    }
    foreach st $strips {
        lassign $st sx net
        set k [lsearch $tracks $net]
        if {$k < 0 && $net in $tied} { continue }
        if {$k < 0} { error "row $name: strip net $net has no track" }
        set ty [expr {$ys + $s*(0.55 + 0.75*$k)}]
        rect metal1 [expr {$sx-0.115}] [expr {$ys-$s*0.3}] [expr {$sx+0.115}] $ty
        via via1 $sx $ty 0.03
    }
    # gate tracks: the far one (first of gtracks) and the near one
    set gy(0) [expr {$yg - $s*1.3}]
    set gy(1) [expr {$yg - $s*0.65}]
    for {set k 0} {$k < [llength $gtracks]} {incr k} {
        rect metal2 $x1 [expr {$gy($k)-0.2}] $x2 [expr {$gy($k)+0.2}]
        lappend pin($name.[lindex $gtracks $k]) [list $x1 $x2 $gy($k)]
    }
    set hp [expr {min(0.15, $l/2.0 - 0.02)}]
    for {set i 0} {$i < $nf} {incr i} {
        set fc [expr {$x + ($i - ($nf - 1) / 2.0) * $p}]
        lassign [lindex $fingers $i] nl ng nr
        set k [lsearch $gtracks $ng]
        if {$k == 0} {
            rect metal1 [expr {$fc-$hp}] [expr {$yg-$s*0.3}] [expr {$fc+$hp}] $gy(0)
            via via1 $fc $gy(0) 0.03
        } elseif {$k == 1} {
            rect metal1 [expr {$fc-0.16}] [expr {$yg-$s*0.3}] [expr {$fc+0.16}] [expr {$gy(1)-$s*0.16}]
            via via1 $fc $gy(1) 0.03
        }
        if {$ng eq $nl || $ng eq $nr} {
            # gate tied to its own strip: up from the contact inside the finger, then across
            set sx [expr {$ng eq $nr ? $fc + $l/2.0 + 0.26 : $fc - $l/2.0 - 0.26}]
            set ex [expr {$ng eq $nr ? $fc + $l/2.0 - 0.02 : $fc - $l/2.0 + 0.02}]
            rect metal1 $fc [expr {$yg-$s*0.3}] $ex [expr {$yg+$s*0.25}]
            rect metal1 $fc $yg $sx [expr {$yg+$s*0.25}]
        } elseif {$k < 0} {
            error "row $name: gate net $ng of finger $i is on no track and no strip"
        }
    }
}

# A vertical drop in metal3 at x from y1 to y2, with via2 onto a metal2 track at y1 (t1 = 2) or
# via3 onto a metal4 spine (t = 3), likewise at y2; 0 for no via.
proc drop {x y1 y2 {t1 2} {t2 3}} {
    rect metal3 [expr {$x-0.25}] $y1 [expr {$x+0.25}] $y2
    if {$t1 == 1} { via via1 $x $y1 0.03; via via2 $x $y1 }
    if {$t1 == 2} { via via2 $x $y1 } elseif {$t1 == 3} { via via3 $x $y1 }
    if {$t2 == 2} { via via2 $x $y2 } elseif {$t2 == 3} { via via3 $x $y2 }
}

# The channel: one metal4 spine a net, at spine(net). tie NET PIN X drops from a row's track
# (pin name row.net, its k-th piece if there are several) at x to the spine, and widens the spine's
# extent to cover x.
proc tie {net p x {k 0}} {
    global pin spine span
    lassign [lindex $pin($p) $k] x1 x2 ty
    if {$x < $x1 + 0.3 || $x > $x2 - 0.3} { error "tie $net: x $x is off $p ($x1..$x2)" }
    drop $x $ty $spine($net)
    lappend span($net) $x
}

# A column of k MIM units (the kit's generator, which joins their plates) whose metal3 edge toward its
# connections lies on ye; s -1: the connections leave below the column, 1: above. The top plate (c0,
# metal4 over capm) leaves by a metal4 stub under the capm's centre line (where the generator joins the
# units) and via3, 1.9 um out (capm.11 keeps other metal3 1.34 um from the capm); the bottom plate (c1,
# metal3) by a metal3 stub at xb, 1.9 um out. dt moves the top plate's via further out (tv 0: no via,
# the stub ends on a metal4 bar). Returns the stubs' x and the y where each ends: xt xb yt yb.
proc mim {name w l k x ye s xb {dt 1.9} {tv 1}} {
    set h [expr {$k * ($l + 1.6) - 1.2}]
    place sky130_fd_pr__cap_mim_m3_1 $name $x [expr {$ye - $s*$h/2.0}] w $w l $l nx 1 ny $k
    set xt [expr {$x - 0.73}]
    set yt [expr {$ye + $s*$dt}]
    set yb [expr {$ye + $s*1.9}]
    rect metal4 [expr {$xt-0.5}] [expr {$ye-$s*0.6}] [expr {$xt+0.5}] [expr {$yt+$s*0.25}]
    if {$tv} { via via3 $xt $yt }
    rect metal3 [expr {$xb-0.25}] [expr {$ye-$s*0.1}] [expr {$xb+0.25}] $yb
    return [list $xt $xb $yt $yb]
}

# ---- the channel: metal4 spines, one a net, 1 um apart, between the devices (below) and the Miller
# capacitors (above); AVSS (2 um wide) at its foot, AVDD (2 um) at its head. N2, G6 and VBP have no
# spine: each is a short local net (stage 2 and 3's cluster, below), and NS joins its two rows directly.
set y 95.0
foreach net {IN FB REF D1 TAIL N1 NZ CM OUT VBN VBNC IBIAS NG NB1 NB3} {
    set spine($net) $y
    set y [expr {$y + 1.0}]
}
set spine(AVSS) 93.0
set spine(AVDD) [expr {$y + 1.0}]
set mim_y0 [expr {$spine(AVDD) + 3.6}]

# ---- input pair M1/M2: common centroid by finger, in its own n-well on TAIL --------------------------
# 20 fingers of 10/1 each (A = M1: gate IN, drain D1; B = M2: gate REF, drain N1) in two rows, ABBA
# below and BAAB above, so that both centroids fall on the array's centre; the right half's fingers
# are mirrored (drain on the left), so each device has as many fingers one way round as the other.
# One dummy finger ends each row, and a row of dummy fingers (2/1, the same pitch) lies below and
# above; every dummy has gate, source and drain on TAIL. The source/drain tracks lie between the two
# rows, each row its own (a strip rising from one row would cross the other's where A meets B), and
# the gates meet on the outer sides. A TAIL tap strip runs between each active row and its dummy row,
# so that no p-diffusion is over 15 um from an n-tap (LU.3).
set pair_order {
    {A B B A A B B A A B B A A B B A A B B A}
    {B A A B B A A B B A A B B A A B B A A B}
}
set pair_x 30.0
set pair_y 60.0
set pair_dy 14.8
proc pair_fingers {order} {
    set f {{TAIL TAIL TAIL}}
    set i 0
    foreach d $order {
        lassign [expr {$d eq "A" ? {IN D1} : {REF N1}}] g dr
        lappend f [expr {$i < [llength $order] / 2 ? [list TAIL $g $dr] : [list $dr $g TAIL]}]
        incr i
    }
    lappend f {TAIL TAIL TAIL}
}
set dummies [lrepeat 22 {TAIL TAIL TAIL}]
row pair1 pfet 10 1 0 $pair_x $pair_y 1 [pair_fingers [lindex $pair_order 0]] {TAIL D1 N1} {IN REF} "" {4.6 4.6}
row pair2 pfet 10 1 0 $pair_x [expr {$pair_y + $pair_dy}] -1 [pair_fingers [lindex $pair_order 1]] {N1 D1 TAIL} {IN REF} "" {4.6 4.6}
row pairdb pfet 2 1 0 $pair_x [expr {$pair_y - 9.1}] -1 $dummies {TAIL} {} "" {1.6 1.6}
row pairdt pfet 2 1 0 $pair_x [expr {$pair_y + $pair_dy + 9.1}] 1 $dummies {TAIL} {} "" {1.6 1.6}
foreach y [list [expr {$pair_y - 7.0}] [expr {$pair_y + $pair_dy + 7.0}]] {
    tap n [expr {$pair_x - 21.2}] [expr {$y - 0.25}] [expr {$pair_x + 21.2}] [expr {$y + 0.25}]
    rect metal1 [expr {$pair_x - 21.8}] [expr {$y - 0.115}] [expr {$pair_x + 21.8}] [expr {$y + 0.115}]
}
# n-well and its TAIL ring (the pair's body), then the AVSS ring outside it
set pw [list [expr {$pair_x - 22.4}] [expr {$pair_y - 12.7}] [expr {$pair_x + 22.4}] [expr {$pair_y + $pair_dy + 12.7}]]
rect nwell {*}$pw
ring n {*}[list [expr {[lindex $pw 0]+0.4}] [expr {[lindex $pw 1]+0.4}] [expr {[lindex $pw 2]-0.4}] [expr {[lindex $pw 3]-0.4}]]
ring p {*}[list [expr {[lindex $pw 0]-1.6}] [expr {[lindex $pw 1]-1.6}] [expr {[lindex $pw 2]+1.6}] [expr {[lindex $pw 3]+1.6}]]
# the dummy rows' and the pair's TAIL tracks land on the ring's sides
foreach p {pairdb.TAIL pairdt.TAIL pair1.TAIL pair2.TAIL} {
    set ty [lindex $pin($p) 0 2]
    via via1 [expr {[lindex $pw 0]+0.65}] $ty 0.03
    via via1 [expr {[lindex $pw 2]-0.65}] $ty 0.03
}

# ---- stage-1 mirror load M3/M4: interdigitated by finger, dummies at the ends ---------------------
# Two fingers of 1/4 each (A = M3, the diode on D1; B = M4, drain N1), ABBA, the right half mirrored;
# the end dummies have gate, source and drain on AVSS.
row mirror nfet 1 4 0 83.0 82.0 1 {
    {AVSS AVSS AVSS} {D1 D1 AVSS} {N1 D1 AVSS} {AVSS D1 N1} {AVSS D1 D1} {AVSS AVSS AVSS}
} {AVSS D1 N1} {D1} AVSS

# ---- bias: the NMOS pair MB1/MB3 (16/1 as two fingers each, dummies at the ends) and its cascodes --
# MB3c's drain VBP leaves on the cascodes' outermost track, between two AVDD tracks (no strips), and
# runs on as the PMOS rows' gate track (vbp_y), so that VBP sees AVDD on both sides.
row mb nfet 8 1 1 79.0 58.0 1 {
    {AVSS AVSS AVSS} {AVSS NG NB1} {NB1 NG AVSS} {AVSS VBN NB3} {NB3 VBN AVSS} {AVSS AVSS AVSS}
} {AVSS NB1 NB3} {NG VBN} AVSS
# MB3c's drain (VBP) is the row's last strip; beside it, where the row's right tap would be, an AVDD
# strip rises to the AVDD track (the bias pair's taps, 9 um away, hold the substrate here). The last
# strip lies half a finger pitch, l/2 and 0.145 right of the row's centre; the AVDD strip 0.6 beyond.
row mbc nfet 8 0.5 0 91.0 58.0 1 {{NG IBIAS NB1} {NB3 IBIAS VBP}} {AVSS NG NB1 NB3 AVDD VBP AVDD} {IBIAS} {AVSS -} {0 6}
set vbp_y [lindex $pin(mbc.VBP) 0 2]
set x [expr {91.0 + 0.675 + 0.25 + 0.145 + 0.6}]
rect metal1 [expr {$x-0.15}] 54.0 [expr {$x+0.15}] [lindex $pin(mbc.AVDD) 0 2]
via via1 $x [lindex $pin(mbc.AVDD) 0 2] 0.03

# ---- stage 2 and stage 3's input: one cluster on N2 -----------------------------------------------
# N2 (M10's and M9's drains, M5's gate, Rz's foot) is one straight metal2 line, n2_y, under the PMOS rows:
# M10 hangs above it (drains down), M9 stands below it (drains up), Rz stands on it right of M9 and rises
# to NZ under the channel, and M5, right of Rz, has its gate on it. Nothing else runs beside it. The PMOS rows hang from the
# VBP gate track (strips down, gates up), so their y follows from vbp_y: a 10 um finger's gate track
# lies 6.3 um above its centre, its second strip track 6.3 um below.
set py [expr {$vbp_y - 6.3}]
set n2_y [expr {$py - 6.3}]
# the VBP mirror: MP1 (the diode, two 10/1 fingers) and MT (the pair's tail, two fingers), end dummies;
# its TAIL track runs on to the TAIL drop right of the row, its AVDD track to the AVDD drops left of it
row pvbp pfet 10 1 1 108.0 $py -1 {
    {AVDD AVDD AVDD} {AVDD VBP VBP} {VBP VBP AVDD} {AVDD VBP TAIL} {TAIL VBP AVDD} {AVDD AVDD AVDD}
} {AVDD TAIL} {VBP} AVDD {2.6 2.0}
# M10, stage 2's load (four 10/1 fingers, end dummies), the same gate track, its drains down onto N2
row m10 pfet 10 1 1 128.0 $py -1 {
    {AVDD AVDD AVDD} {AVDD VBP N2} {N2 VBP AVDD} {AVDD VBP N2} {N2 VBP AVDD} {AVDD AVDD AVDD}
} {AVDD N2} {VBP} AVDD
# M9 (8/4 as two fingers) under M10: its N2 track is M10's; its gate N1 below, reached from the left
set m9_y [expr {$n2_y - 3.3}]
row m9 nfet 4 4 1 128.0 $m9_y 1 {{AVSS N1 N2} {N2 N1 AVSS}} {AVSS N2} {N1} AVSS
# M5 (4/1) right of Rz: gate up onto the N2 line, drain down onto G6, which runs right to M6/M7's gates
row m5 nfet 4 1 1 139.5 [expr {$n2_y - 3.3}] -1 {{G6 N2 AVSS}} {AVSS G6} {N2} AVSS
set g6_y [lindex $pin(m5.G6) 0 2]
# M6 (the diode, two 5/0.5 fingers) and M7 (the 1:6 output, twelve) right of M5, gates down onto G6's
# track (M6's drain reaches it through its gate), AVDD and OUT tracks above
set f67 {{AVDD AVDD AVDD} {AVDD G6 G6} {G6 G6 AVDD}}
for {set i 0} {$i < 6} {incr i} { lappend f67 {AVDD G6 OUT} {OUT G6 AVDD} }
lappend f67 {AVDD AVDD AVDD}
row p67 pfet 5 0.5 1 150.5 [expr {$g6_y + 3.8}] 1 $f67 {AVDD OUT} {G6} AVDD
# the N2 line from M9 past Rz's foot to M5's gate, and G6 from M5 to M6/M7's gate track
rect metal2 [lindex $pin(m9.N2) 0 1] [expr {$n2_y-0.2}] [lindex $pin(m5.N2) 0 0] [expr {$n2_y+0.2}]
rect metal2 [lindex $pin(m5.G6) 0 1] [expr {$g6_y-0.2}] [lindex $pin(p67.G6) 0 0] [expr {$g6_y+0.2}]
# G6's track lies over M6/M7's n-well (AVDD), grown down under it and left to M5's tap
rect nwell [expr {[lindex $pin(m5.G6) 0 1]-0.2}] [expr {$g6_y-0.7}] [expr {[lindex $pin(p67.G6) 0 1]-0.2}] [expr {$g6_y+1.0}]

# ---- stage 3's sink, under M6/M7: M8c cascode (72/0.5, nine fingers) over M8 (144/1, 18 fingers, end
# dummies); their tracks run right to the drops at the core's right edge --------------------------------
set f8c {}
for {set i 0} {$i < 9} {incr i} { lappend f8c [expr {$i % 2 ? {OUT VBNC NS} : {NS VBNC OUT}}] }
row m8c nfet 8 0.5 1 150.5 38.0 1 $f8c {AVSS NS OUT} {VBNC} AVSS {0 7.0}
set f8 {{AVSS AVSS AVSS}}
for {set i 0} {$i < 9} {incr i} { lappend f8 {AVSS VBN NS} {NS VBN AVSS} }
lappend f8 {AVSS AVSS AVSS}
row m8 nfet 8 1 1 144.0 23.0 1 $f8 {AVSS NS} {VBN} AVSS {0 4.3}

# ---- feedback resistor Rf: eight unit strips of res_high_po 2.85 x 20.69 in series --------------------
# Ten strips side by side from one generator call (its own pitch): RF1..RF8 in the middle, wired as a
# serpentine by metal1 joins, and the dummies RD1, RD2 at the ends with both terminals on AVSS. An
# AVSS guard ring surrounds them; FB leaves from RF1's top, IN from RF8's top.
set rf_x 30.0
set rf_y 24.0
place sky130_fd_pr__res_high_po_2p85 RF $rf_x $rf_y l 20.69 nx 10 guard 0
proc rfx {i} { global rf_x; expr {$rf_x + ($i - 4.5) * 3.33} }
set rft [expr {$rf_y + 11.34}]
set rfb [expr {$rf_y - 11.34}]
foreach {a b} {1 2 3 4 5 6 7 8} { rect metal1 [rfx $a] [expr {$rfb-0.9}] [rfx $b] [expr {$rfb+0.9}] }
foreach {a b} {2 3 4 5 6 7} { rect metal1 [rfx $a] [expr {$rft-0.9}] [rfx $b] [expr {$rft+0.9}] }
set rfr [list [expr {[rfx 0] - 3.5}] [expr {$rf_y - 14.5}] [expr {[rfx 9] + 3.5}] [expr {$rf_y + 14.5}]]
ring p {*}$rfr
foreach y [list $rft $rfb] {
    rect metal1 [expr {[lindex $rfr 0]+0.1}] [expr {$y-0.9}] [rfx 0] [expr {$y+0.9}]
    rect metal1 [rfx 9] [expr {$y-0.9}] [expr {[lindex $rfr 2]-0.1}] [expr {$y+0.9}]
}
# FB and IN rise in metal2 from the strips' top terminals to two tracks above the ring, which run
# left to the drops beside the pair
foreach {i net ty} [list 1 FB [expr {$rf_y + 16.5}] 8 IN [expr {$rf_y + 17.5}]] {
    via via1 [rfx $i] $rft 0.03
    rect metal2 [expr {[rfx $i]-0.2}] $rft [expr {[rfx $i]+0.2}] [expr {$ty+0.2}]
    rect metal2 1.0 [expr {$ty-0.2}] [expr {[rfx $i]+0.2}] [expr {$ty+0.2}]
    set pin(rf.$net) [list [list 1.0 [expr {[rfx $i]+0.2}] $ty]]
}
# the ring joins the pair's AVSS ring with a metal1 strap
rect metal1 [expr {[lindex $rfr 2]-0.4}] [expr {[lindex $rfr 3]-0.3}] [expr {[lindex $rfr 2]-0.1}] [expr {[lindex $pw 1]-1.3}]

# ---- bias resistors and Rz: res_high_po 0.69 strips ------------------------------------------------
# Each strip stands on yb; its top terminal rises at its own x, its bottom one (jog 1) jogs 1 um right in
# metal2 and rises there, or (jog 0) lands on a metal2 line through its own x.
proc rstrip {name x l top bot {yb 4.0} {jog 1}} {
    global pin
    place sky130_fd_pr__res_high_po_0p69 $name $x [expr {$yb + ($l - 0.16)/2.0 + 2.16}] l $l guard 0
    set yt [expr {$yb + $l - 0.16 + 3.24}]
    set ybt [expr {$yb + 1.08}]
    via via1 $x $yt 0.03
    via via1 $x $ybt 0.03
    rect metal2 [expr {$x-0.5}] [expr {$yt-0.2}] [expr {$x+0.5}] [expr {$yt+0.2}]
    set pin($name.$top) [list [list [expr {$x-0.5}] [expr {$x+0.5}] $yt]]
    if {$jog} {
        rect metal2 [expr {$x-0.2}] [expr {$ybt-0.2}] [expr {$x+1.5}] [expr {$ybt+0.2}]
        set pin($name.$bot) [list [list [expr {$x-0.2}] [expr {$x+1.5}] $ybt]]
    }
}
rstrip RC 58.0 50 IBIAS NG
rstrip RB 60.0 21 VBN NG
rstrip RBC 62.0 21 VBNC IBIAS
# Rz stands on the N2 line between M9 and M5 (its foot's contact on n2_y) and rises towards the
# channel, where NZ drops to its spine. Rz's length is set here alone: rz_l (a shorter Rz only moves its
# top terminal, and NZ's drop with it).
set rz_l 31
rstrip RZ 135.5 $rz_l NZ N2 [expr {$n2_y - 1.08}] 0

# ---- MIM capacitors: columns of units from the kit's generator -----------------------------------
# Cm1 (6 units, CM-N1) and Cm2 (5 units) in columns of two standing on the channel, each column's plates
# dropping to their spines; CDP (2 units, VBP-AVDD) among them, above the VBP mirror. Cm2's plates are
# named here alone.
set cm2_c0 NZ
set cm2_c1 N1
proc mimcol {name w l k x c0 xb c1} {
    global mim_y0 spine span
    lassign [mim $name $w $l $k $x $mim_y0 -1 $xb] xt xb yt yb
    drop $xt $yt $spine($c0) 0 3
    drop $xb $yb $spine($c1) 0 3
    lappend span($c0) $xt
    lappend span($c1) $xb
}
mimcol Cm1a 19.37 19.37 2 12.615 CM 18.0 N1
mimcol Cm1b 19.37 19.37 2 35.045 CM 40.0 N1
mimcol Cm1c 19.37 19.37 2 57.475 CM 49.0 N1
mimcol Cm2a 19.37 19.37 2 79.905 $cm2_c0 86.0 $cm2_c1
mimcol Cm2b 19.37 19.37 2 129.395 $cm2_c0 134.0 $cm2_c1
mimcol Cm2c 19.37 19.37 1 151.825 $cm2_c0 157.0 $cm2_c1
# CDP: its top plate (VBP) drops straight through the channel onto the VBP track, between its bottom
# plate's stub (AVDD, which drops on beside it to the AVDD tracks) and an AVDD drop on its other side;
# neither VBP drop nor track has a neighbour that is not AVDD.
set cdp_x 104.9
lassign [mim CDP 20 20 2 $cdp_x $mim_y0 -1 [expr {$cdp_x + 0.27}]] xt xb yt yb
drop $xt $yt $vbp_y 0 2
set avdd_lo [lindex $pin(pvbp.AVDD) 0 2]
set avdd_sh [list [lindex $pin(mbc.AVDD) 0 2] [lindex $pin(mbc.AVDD) 1 2]]
foreach {x y1 t1} [list [expr {$xt - 1.0}] $spine(AVDD) 3 $xb $yb 0] {
    drop $x $y1 $avdd_lo $t1 2
    via via3 $x $spine(AVDD)
    foreach y $avdd_sh { via via2 $x $y }
    lappend span(AVDD) $x
}
# the VBP track and its two AVDD shields, from the cascodes across the VBP mirror to M10's end, over
# n-well (the PMOS rows' own, so on AVDD) rather than the substrate; under the VBP drop a metal2 AVDD
# strip does the same
set xa [lindex $pin(mbc.VBP) 0 0]
set xz [lindex $pin(m10.VBP) 0 1]
foreach y [list $vbp_y {*}$avdd_sh] { rect metal2 $xa [expr {$y-0.2}] $xz [expr {$y+0.2}] }
rect nwell [expr {$xa-0.5}] [expr {$vbp_y-1.4}] [expr {$xz+0.5}] [expr {$vbp_y+1.4}]
rect metal2 [expr {$xt-1.25}] [lindex $avdd_sh 1] [expr {$xt+1.25}] [expr {$spine(AVDD)+1.0}]
# and a metal2 AVDD plane under CDP itself, where its top plate's edges would see the substrate
rect metal2 [expr {$cdp_x-11.0}] [expr {$spine(AVDD)+1.0}] [expr {$cdp_x+11.0}] [expr {$mim_y0+42.0}]
# M10's AVDD track rises to the shields at its right end
set x [expr {$xz - 0.45}]
drop $x [lindex $pin(m10.AVDD) 0 2] [lindex $avdd_sh 1] 2 2
via via2 $x [lindex $avdd_sh 0]
# Cf (11 units of 9.85 x 14.85, IN-FB) in four columns hanging from y 49 below the bias rows: the
# bottom plates meet on a metal3 bar, the top plates on a metal4 bar beyond it, and each bar runs left
# to its drop beside the bias resistors.
set cf_y 49.0
set cf_xt {}
set cf_xb {}
foreach {name k x} {Cfa 3 73.355 Cfb 3 86.265 Cfc 3 99.175 Cfd 2 112.085} {
    lassign [mim $name 9.85 14.85 $k $x $cf_y 1 [expr {$x + 3.0}] 3.2 0] xt xb yt yb
    lappend cf_xt $xt
    lappend cf_xb $xb
}
set cf_in 64.6
set cf_fb 65.6
rect metal3 [expr {$cf_fb-0.25}] [expr {$yb-0.25}] [expr {[lindex $cf_xb end]+0.25}] [expr {$yb+0.25}]
rect metal4 [expr {$cf_in-0.5}] [expr {$yt-0.25}] [expr {[lindex $cf_xt end]+0.5}] [expr {$yt+0.25}]
drop $cf_in $yt $spine(IN) 3 3
drop $cf_fb $yb $spine(FB) 0 3
lappend span(IN) $cf_in
lappend span(FB) $cf_fb
# CDN and CDC lie under the stage-3 sink and rise straight onto its gate and AVSS tracks
# (their top plates' vias stand on M8's gate track's y, 1.9 um out from their metal3)
set cd_y [expr {[lindex $pin(m8.VBN) 0 2] - 1.9}]
lassign [mim CDN 15 15 1 135.5 $cd_y 1 139.0] xt xb yt yb
via via2 $xt $yt
rect metal3 [expr {$xt-0.25}] [expr {$yt-0.3}] [expr {$xt+0.25}] [expr {$yt+0.3}]
drop $xb $yb [lindex $pin(m8.AVSS) 0 2] 0 2
lassign [mim CDC 15 15 1 154.5 $cd_y 1 157.5] xt xb yt yb
drop $xt $yt [lindex $pin(m8c.VBNC) 0 2] 0 2
drop $xb $yb [lindex $pin(m8.AVSS) 0 2] 0 2

# ---- the cluster's local joins ---------------------------------------------------------------------
# M9's gate track runs left to N1's drop, which comes down between the VBP mirror and M10
set x1 [lindex $pin(m9.N1) 0 0]
set y [lindex $pin(m9.N1) 0 2]
rect metal2 119.6 [expr {$y-0.2}] $x1 [expr {$y+0.2}]
drop 119.9 $y $spine(N1)
lappend span(N1) 119.9
# M9's and M5's AVSS tracks drop onto M8's; NS joins M8c and M8
drop 133.2 [lindex $pin(m9.AVSS) 0 2] [lindex $pin(m8.AVSS) 0 2] 2 2
drop 138.0 [lindex $pin(m5.AVSS) 0 2] [lindex $pin(m8.AVSS) 0 2] 2 2
drop 148.0 [lindex $pin(m8c.NS) 0 2] [lindex $pin(m8.NS) 0 2] 2 2
# M8c's AVSS track meets the AVSS drop at the right edge
via via2 162.0 [lindex $pin(m8c.AVSS) 0 2]

# ---- drops from the devices' tracks to the spines ---------------------------------------------------
foreach {net p x} {
    IN pair1.IN 5.2   IN pair2.IN 6.2   REF pair1.REF 7.2   REF pair2.REF 8.2
    TAIL pair2.TAIL 52.0   D1 pair2.D1 53.0   N1 pair2.N1 54.0
    FB rf.FB 1.5   IN rf.IN 2.5
    IBIAS RC.IBIAS 58.0   NG RC.NG 59.0   VBN RB.VBN 60.0   NG RB.NG 61.0
    VBNC RBC.VBNC 62.0   IBIAS RBC.IBIAS 63.0
    D1 mirror.D1 70.0   N1 mirror.N1 71.0   AVSS mirror.AVSS 72.0
    AVSS mb.AVSS 77.0   NB1 mb.NB1 78.0   NB3 mb.NB3 80.5   NG mb.NG 81.5   VBN mb.VBN 82.5
    AVSS mbc.AVSS 91.0   NG mbc.NG 92.0   NB1 mbc.NB1 93.0   NB3 mbc.NB3 94.0   IBIAS mbc.IBIAS 98.0
    TAIL pvbp.TAIL 114.6   NZ RZ.NZ 135.5
    AVDD p67.AVDD 146.0   OUT p67.OUT 148.0
    OUT m8c.OUT 159.0   VBNC m8c.VBNC 160.0   VBN m8.VBN 161.0   AVSS m8.AVSS 162.0
} { tie $net $p $x }
# the pair's two rows' drain tracks join where they drop
foreach {net x} {D1 53.0 N1 54.0} {
    drop $x [lindex $pin(pair1.$net) 0 2] [lindex $pin(pair2.$net) 0 2] 2 2
}
# the pair's AVSS ring (and through its strap the resistor's) to the AVSS spine
drop 30.0 [expr {[lindex $pw 3] + 1.35}] $spine(AVSS) 1 3
lappend span(AVSS) 30.0

# ---- spines, labels and ports -----------------------------------------------------------------------
set ports {AVDD AVSS IN REF IBIAS OUT CM FB}
foreach net [array names spine] {
    set hw [expr {$net in {AVDD AVSS} ? 1.0 : 0.25}]
    set x1 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.5}]
    if {$net in $ports} { set x1 0.5 }
    set x2 [expr {[tcl::mathfunc::max {*}$span($net)] + 0.5}]
    rect metal4 $x1 [expr {$spine($net)-$hw}] $x2 [expr {$spine($net)+$hw}]
    box values ${x1}um [expr {$spine($net)-$hw}]um [expr {$x1+1.0}]um [expr {$spine($net)+$hw}]um
    label $net c metal4
    if {$net in $ports} { port make }
}
# the local nets carry their names on their own lines
foreach {net p} {N2 m9.N2 G6 m5.G6 VBP mbc.VBP} {
    lassign [lindex $pin($p) 0] x1 x2 y
    box values ${x1}um [expr {$y-0.2}]um [expr {$x1+0.4}]um [expr {$y+0.2}]um
    label $net c metal2
}

select top cell
gds write susmon_core
quit -noprompt
