# susmon_core drawn flat in Magic: run by `make layout` in build/gds, writes susmon_core.gds (units um).

drc off
cellname rename (UNNAMED) susmon_core
load susmon_core

# Every device comes from the kit's own generators, placed and wired by explicit paint below. Origin at
# the amplifier's lower left; the second range's band (the feedback resistors' ring, Cf2, the switch
# drivers) lies below it, at negative y.
# Wiring levels: metal1 for the device strips and gate stubs, metal2 for each row's tracks (one a net),
# metal3 for vertical drops, metal4 for the horizontal spines (one a net) in the channel between the
# devices (below) and the Miller capacitors (above). A drop ends on its track with via2 and on its
# spine with via3. Metal3 runs only up and down and metal4 only across, so a crossing joins nothing;
# each drop has an x of its own, chosen below so that no two drops of different nets meet.
# N2, G6, VBP and NS have no spine: each is a short local net (stage 2 and 3's cluster), and VBP runs
# between AVDD tracks and drops, over AVDD n-well or metal2. Nor have the input's nets IN, INA, X1 and
# X2, nor the drivers' nets: they run on local lines, metal2 across and metal3 up and down, kept apart.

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
#   that fingers of two devices can alternate (the input pair and its load). With shared 0 a finger may
#   give its own size, {left gate right w l}: the row's w and l are then its widest finger's and the
#   default, each finger stands on the gate side of the widest (so that the gate tracks serve all), and
#   the pitch follows each finger's length (the small devices of the drivers and the ready detector).
#   s 1: source/drain strips rise to the row's tracks above (nearest first in tracks) and the gates
#   meet below; s -1: the other way up. Gate nets: the first of gtracks on the far track, the last on
#   the near one (rows with more gate nets have a track each, 0.65 um apart); a gate net on no track (a
#   dummy's, or a diode's) is tied to its strip.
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
    # each finger's size and centre (x relative to the row's centre until the span is known)
    set fw {}; set fl {}; set fx {}
    set c 0.0
    for {set i 0} {$i < $nf} {incr i} {
        lassign [lindex $fingers $i] nl ng nr wi li
        if {$shared || $wi eq ""} { set wi $w; set li $l }
        if {$i > 0} {
            set c [expr {$c + ($shared ? $l + 0.29 : ([lindex $fl end] + $li) / 2.0 + 0.85)}]
        }
        lappend fw $wi; lappend fl $li; lappend fx $c
        if {($ng eq $nl || $ng eq $nr) && $ng in $gtracks} { lappend tied $ng }
    }
    set x0 [expr {$x - $c / 2.0}]
    set gc [expr {$s > 0 ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set ys [expr {$y + $s*$w/2.0}]
    set yg [expr {$y - $s*$w/2.0}]
    set strips {}
    for {set i 0} {$i < $nf} {incr i} {
        set fc [expr {$x0 + [lindex $fx $i]}]
        set li [lindex $fl $i]
        set wi [lindex $fw $i]
        set ysi [expr {$yg + $s*$wi}]
        lassign [lindex $fingers $i] nl ng nr
        if {!$shared} {
            place sky130_fd_pr__${type}_01v8 ${name}_$i $fc [expr {$yg + $s*$wi/2.0}] w $wi l $li nf 1 guard 0 {*}$gc
            lappend strips [list [expr {$fc - $li/2.0 - 0.145}] $nl $ysi] [list [expr {$fc + $li/2.0 + 0.145}] $nr $ysi]
        } else {
            if {$i == 0} { lappend strips [list [expr {$fc - $l/2.0 - 0.145}] $nl $ys] }
            lappend strips [list [expr {$fc + $l/2.0 + 0.145}] $nr $ys]
        }
    }
    if {$shared} { place sky130_fd_pr__${type}_01v8 $name $x $y w $w l $l nf $nf guard 0 {*}$gc }
    set xl [expr {[lindex $strips 0 0] - 0.145}]
    set xr [expr {[lindex $strips end 0] + 0.145}]
    lassign [concat $tapnet $tapnet] tl tr
    if {$tapnet ne ""} {
        set k [expr {$type eq "pfet" ? "n" : "p"}]
        # (a tap at least 0.6 um tall, so that its contacts stand along it)
        set th [expr {max($w, 0.6) / 2.0}]
        if {$tl ne "-"} {
            tap $k [expr {$xl-0.77}] [expr {$y-$th}] [expr {$xl-0.27}] [expr {$y+$th}]
            lappend strips [list [expr {$xl-0.52}] $tl $ys]
        }
        if {$tr ne "-"} {
            tap $k [expr {$xr+0.27}] [expr {$y-$th}] [expr {$xr+0.77}] [expr {$y+$th}]
            lappend strips [list [expr {$xr+0.52}] $tr $ys]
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
        lassign $st sx net ysi
        set k [lsearch $tracks $net]
        if {$k < 0 && $net in $tied} { continue }
        if {$k < 0} { error "row $name: strip net $net has no track" }
        set ty [expr {$ys + $s*(0.55 + 0.75*$k)}]
        rect metal1 [expr {$sx-0.115}] [expr {$ysi-$s*0.3}] [expr {$sx+0.115}] $ty
        via via1 $sx $ty 0.03
    }
    # gate tracks: 0.65 um apart from the near one (the last of gtracks) outwards; with one gate net,
    # its track lies where a far one would
    set ngt [llength $gtracks]
    set near [expr {max($ngt, 2) - 1}]
    for {set k 0} {$k < $ngt} {incr k} {
        set gy($k) [expr {$yg - $s*0.65*($near + 1 - $k)}]
        rect metal2 $x1 [expr {$gy($k)-0.2}] $x2 [expr {$gy($k)+0.2}]
        lappend pin($name.[lindex $gtracks $k]) [list $x1 $x2 $gy($k)]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set fc [expr {$x0 + [lindex $fx $i]}]
        set li [lindex $fl $i]
        set hp [expr {max(0.07, min(0.15, $li/2.0 - 0.02))}]
        lassign [lindex $fingers $i] nl ng nr
        set k [lsearch $gtracks $ng]
        if {$k >= 0 && $k < $near} {
            rect metal1 [expr {$fc-$hp}] [expr {$yg-$s*0.3}] [expr {$fc+$hp}] $gy($k)
            via via1 $fc $gy($k) 0.03
        } elseif {$k == $near} {
            rect metal1 [expr {$fc-0.16}] [expr {$yg-$s*0.3}] [expr {$fc+0.16}] [expr {$gy($k)-$s*0.16}]
            via via1 $fc $gy($k) 0.03
        }
        if {$ng eq $nl || $ng eq $nr} {
            # gate tied to its own strip: up from the contact inside the finger, then across
            set sx [expr {$ng eq $nr ? $fc + $li/2.0 + 0.26 : $fc - $li/2.0 - 0.26}]
            set ex [expr {$ng eq $nr ? $fc + $li/2.0 - 0.02 : $fc - $li/2.0 + 0.02}]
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
# metal3) by a metal3 stub at xb, 1.9 um out (xb "": no stub, the plate joined otherwise). dt moves the
# top plate's via further out (tv 0: no via, the stub ends on a metal4 bar). Returns the stubs' x and
# the y where each ends: xt xb yt yb.
proc mim {name w l k x ye s xb {dt 1.9} {tv 1}} {
    set h [expr {$k * ($l + 1.6) - 1.2}]
    place sky130_fd_pr__cap_mim_m3_1 $name $x [expr {$ye - $s*$h/2.0}] w $w l $l nx 1 ny $k
    set xt [expr {$x - 0.73}]
    set yt [expr {$ye + $s*$dt}]
    set yb [expr {$ye + $s*1.9}]
    rect metal4 [expr {$xt-0.5}] [expr {$ye-$s*0.6}] [expr {$xt+0.5}] [expr {$yt+$s*0.25}]
    if {$tv} { via via3 $xt $yt }
    if {$xb ne ""} { rect metal3 [expr {$xb-0.25}] [expr {$ye-$s*0.1}] [expr {$xb+0.25}] $yb }
    return [list $xt $xb $yt $yb]
}

# ---- the channel: metal4 spines, one a net, 1 um apart, between the devices (below) and the Miller
# capacitors (above); AVSS (2 um wide) at its foot, AVDD (2 um) at its head. N2, G6 and VBP have no
# spine: each is a short local net (stage 2 and 3's cluster, below), and NS joins its two rows directly.
set y 95.0
foreach net {FB REF D1 TAIL N1 NZ CM OUT VBN VBNC IBIAS NG NB1 NB3} {
    set spine($net) $y
    set y [expr {$y + 1.0}]
}
set spine(AVSS) 93.0
# RDY, the ready detector's output, runs from the detector to the core's right edge in NB3's row, whose
# own spine ends in the middle
set spine(RDY) $spine(NB3)
set spine(AVDD) [expr {$y + 1.0}]
set mim_y0 [expr {$spine(AVDD) + 3.6}]

# ---- input pair M1/M2: common centroid by finger, in its own n-well on TAIL --------------------------
# 20 fingers of 10/1 each (A = M1: gate INA, drain D1; B = M2: gate REF, drain N1) in two rows, ABBA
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
        lassign [expr {$d eq "A" ? {INA D1} : {REF N1}}] g dr
        lappend f [expr {$i < [llength $order] / 2 ? [list TAIL $g $dr] : [list $dr $g TAIL]}]
        incr i
    }
    lappend f {TAIL TAIL TAIL}
}
set dummies [lrepeat 22 {TAIL TAIL TAIL}]
row pair1 pfet 10 1 0 $pair_x $pair_y 1 [pair_fingers [lindex $pair_order 0]] {TAIL D1 N1} {INA REF} "" {4.6 4.6}
row pair2 pfet 10 1 0 $pair_x [expr {$pair_y + $pair_dy}] -1 [pair_fingers [lindex $pair_order 1]] {N1 D1 TAIL} {INA REF} "" {4.6 4.6}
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

# ---- feedback resistors Rf1 and Rf2: 48 unit strips of res_high_po 2.85 x 20.69 in one guard ring ----
# Below the amplifier (negative y), two rows of 26 strips, each row from one generator call (its own
# pitch), the rows 27.5 um apart, each with a dummy strip at both ends (every terminal on AVSS) and one
# AVSS guard ring round both. Both ranges' units are the same strip, side by side, so Rf2/Rf1 = 5 holds
# by construction. The upper row holds RD1, RF8..RF1, R2U40..R2U25, RD2; the lower row RD3, R2U1..R2U24,
# RD4. The series strings are one metal1 serpentine, joined at alternate ends: X1 leaves from RF8's top,
# FB from the join of RF1 and R2U40 (also at the top), and Rf2 turns at the right end onto the lower row,
# over the end dummies (R2U25's top to R2U24's top: metal2 across RD2's head, metal3 down RD2, metal2
# back over RD4's head), and ends at R2U1's top in the gap between the rows, where X2 leaves: west and up
# over the gap between RD1 and RF8, and east along the gap to Cf2. Both feet leave at the ring's left
# end, under the switches, and FB at its top, east to Cf1's drop; nothing but the feedback network's own
# nets runs inside the ring.
set fa_x 0.5
set fa_yt -16.5
set fa_yb -44.0
proc rfx {i} { global fa_x; expr {$fa_x + 3.5 + $i * 3.33} }
set fa_cx [rfx 12.5]
place sky130_fd_pr__res_high_po_2p85 RFA $fa_cx $fa_yt l 20.69 nx 26 guard 0
place sky130_fd_pr__res_high_po_2p85 RFB $fa_cx $fa_yb l 20.69 nx 26 guard 0
# the strips' head contacts (top and bottom) of each row
set hh 11.34
array set head [list at [expr {$fa_yt + $hh}] ab [expr {$fa_yt - $hh}] bt [expr {$fa_yb + $hh}] bb [expr {$fa_yb - $hh}]]
proc rjoin {r e a b} {
    global head
    rect metal1 [rfx $a] [expr {$head($r$e)-0.9}] [rfx $b] [expr {$head($r$e)+0.9}]
}
# the serpentines: strip k joins strip k+1 at the bottom for odd k and at the top for even k, in both rows
for {set k 1} {$k < 24} {incr k} {
    set e [expr {$k % 2 ? "b" : "t"}]
    rjoin a $e $k [expr {$k + 1}]
    rjoin b $e $k [expr {$k + 1}]
}
set far [list [expr {[rfx 0] - 3.5}] [expr {$fa_yb - 14.5}] [expr {[rfx 25] + 3.5}] [expr {$fa_yt + 14.5}]]
ring p {*}$far
# the dummies' heads tie to the ring's sides
foreach {e y} [array get head] {
    rect metal1 [expr {[lindex $far 0]+0.1}] [expr {$y-0.9}] [rfx 0] [expr {$y+0.9}]
    rect metal1 [rfx 25] [expr {$y-0.9}] [expr {[lindex $far 2]-0.1}] [expr {$y+0.9}]
}
# Rf2's turn at the right end, over the end dummies
via via1 [rfx 24] $head(at) 0.03
rect metal2 [rfx 24] [expr {$head(at)-0.2}] [rfx 25] [expr {$head(at)+0.2}]
drop [rfx 25] $head(at) $head(bt) 2 2
rect metal2 [rfx 24] [expr {$head(bt)-0.2}] [rfx 25] [expr {$head(bt)+0.2}]
via via1 [rfx 24] $head(bt) 0.03
# X1 and FB rise in metal2 from their heads over the ring's top side onto two lines above it, x1_y and
# fb_y, which run east to Cf1's drops; X1 also rises on to the switches
set x1_y 2.0
set fb_y 1.0
via via1 [rfx 1] $head(at) 0.03
rect metal2 [expr {[rfx 1]-0.2}] $head(at) [expr {[rfx 1]+0.2}] [expr {$x1_y+0.2}]
via via1 [rfx 8.5] $head(at) 0.03
rect metal2 [expr {[rfx 8.5]-0.2}] $head(at) [expr {[rfx 8.5]+0.2}] [expr {$fb_y+0.2}]
# X2: from R2U1's top into the gap (x2_y), west to the gap between RD1 and RF8 and up it out of the
# ring (x2_x) to y -1, where it drops in metal3 to the switches; and east along the gap out of the ring
set x2_y [expr {$head(bt) + 1.66}]
set x2_x [expr {([rfx 0] + [rfx 1]) / 2.0}]
via via1 [rfx 1] $head(bt) 0.03
rect metal2 [expr {[rfx 1]-0.2}] $head(bt) [expr {[rfx 1]+0.2}] $x2_y
rect metal2 [expr {$x2_x-0.2}] [expr {$x2_y-0.2}] [expr {$x2_x+0.2}] -1.0
# the ring joins the pair's AVSS ring with a metal1 strap
rect metal1 50.0 [expr {[lindex $far 3]-0.365}] 50.3 [expr {[lindex $pw 1]-1.6+0.365}]

# ---- the range switches, beside IN, under the pair's left end --------------------------------------
# MF1/MF2 (force, X1-IN and X2-IN, W/L 6/0.15 as two 3 um fingers each) in one row, MS1/MS2 (sense,
# X1-INA and X2-INA, 2/0.15) in a row above it, one nf=1 device a finger (a finger's own diffusion:
# minimum-length gates whose contacts would not fit at the shared pitch), an AVSS tap at each end.
# IN is the force row's own track, which runs to the core's left edge (the pin); INA is the sense row's
# top track, which the pair's gate drop reaches from above; each gate track runs to the left edge, where
# the drivers' lines come up from below, so no gate line passes beside INA. Nothing else runs here.
set mf_y 33.7
set ms_y 41.0
row mf nfet 3 0.15 0 10.0 $mf_y 1 {{IN G1F X1} {X1 G1F IN} {IN G2F X2} {X2 G2F IN}} {AVSS IN X2 X1} {G1F G2F} AVSS {6.4 0.5}
row ms nfet 2 0.15 0 10.0 $ms_y 1 {{X1 G1S INA} {INA G2S X2}} {AVSS X2 X1 INA} {G1S G2S} AVSS {7.4 1.5}
# the feet: X1 from its line, X2 from the ring, each up through both rows' tracks
drop [rfx 1] $x1_y [lindex $pin(ms.X1) 0 2] 2 2
via via2 [rfx 1] [lindex $pin(mf.X1) 0 2]
drop $x2_x -1.0 [lindex $pin(ms.X2) 0 2] 2 2
via via2 $x2_x [lindex $pin(mf.X2) 0 2]
# the rows' AVSS tracks to the pair's AVSS ring just above
drop 13.0 [expr {[lindex $pw 1]-1.35}] [lindex $pin(mf.AVSS) 0 2] 1 2
via via2 13.0 [lindex $pin(ms.AVSS) 0 2]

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
# Cf1 (11 units of 9.85 x 14.85, X1-FB) in four columns hanging from y 49 below the bias rows: the
# bottom plates meet on a metal3 bar, the top plates on a metal4 bar beyond it, and each bar runs left
# to its drop beside the bias resistors, which goes down to the X1 or FB line above the resistors' ring.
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
drop $cf_in $yt $x1_y 3 2
drop $cf_fb $fb_y $spine(FB) 2 3
lappend span(FB) $cf_fb
rect metal2 [expr {[rfx 1]-0.2}] [expr {$x1_y-0.2}] [expr {$cf_in+0.2}] [expr {$x1_y+0.2}]
rect metal2 [expr {[rfx 8.5]-0.2}] [expr {$fb_y-0.2}] [expr {$cf_fb+0.2}] [expr {$fb_y+0.2}]
# Cf2 (7 of the same units, X2-FB) continues the array downwards, below the resistors' line: a column
# of three under Cfc and one of four under Cfd (whose third place Cf1 leaves free), 1.6 um below them
# (their top plates' metal4 clear of Cf1's). Their bottom plates join Cf1's through the metal4 strips
# at the columns' right edges, which the generator ties to them; their top plates meet on a metal4 bar
# under them, which runs west to X2's drop beside the ring and the gap between its rows.
# (A column of k units is k x 16.45 - 1.2 um tall: Cfc ends at 0.85, Cfd at 17.3; both of Cf2's
# columns end at c2_y.)
set c2_y [expr {$cf_y - 3 * 16.45 + 1.2 - 1.6 - 3 * 16.45 + 1.2}]
set c2_xt {}
foreach {name k x} {C2a 3 99.175 C2b 4 112.085} {
    lassign [mim $name 9.85 14.85 $k $x $c2_y -1 "" 3.2 0] xt xb yt yb
    lappend c2_xt $xt
    set top [expr {$c2_y + $k * 16.45 - 1.2}]
    rect metal4 [expr {$x+5.335}] [expr {$top+0.5}] [expr {$x+5.855}] [expr {$top+1.1}]
}
set x2_xd 91.5
rect metal4 [expr {$x2_xd-0.5}] [expr {$yt-0.25}] [expr {[lindex $c2_xt end]+0.5}] [expr {$yt+0.25}]
drop $x2_xd $yt $x2_y 3 2
rect metal2 [expr {$x2_x-0.2}] [expr {$x2_y-0.2}] [expr {$x2_xd+0.2}] [expr {$x2_y+0.2}]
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

# ---- the bias-ready detector susmon_ready, above the VBP track, right of CDP's drops ---------------
# Its PMOS row (MPC, the bias copy, gate VBP; MPL, the 20 um pull-up, gate AVSS; MP3 and MP4 of the two
# inverters) stands on four gate tracks, the lowest of which, VBP, drops straight onto the VBP track
# below; its NMOS row (MNH, gate VBN; MNL, the diode, and MND; MN3, MN4) hangs above it, gates up, so
# that VBN rises to its spine and the rows' tracks meet in the middle. CC (C to AVSS) stands right of
# the NMOS row, its bottom plate on the AVSS spine above. AVDD and AVSS come from their spines; RDY
# rises to its own, which runs to the right edge.
row rp pfet 2 1 0 120.2 71.4 1 {
    {C VBP AVDD 2 1} {AVDD AVSS G 0.5 20} {X3 C AVDD 0.42 1} {AVDD X3 RDY 1 0.5}
} {AVDD C G X3 RDY} {VBP AVSS C X3} AVDD
row rn nfet 1.2 1 0 114.0 80.05 -1 {
    {C VBN AVSS 1.2 1} {AVSS G G 0.5 1} {C G AVSS 0.5 4} {X3 C AVSS 0.42 1} {AVSS X3 RDY 0.5 0.5}
} {AVSS C X3 RDY} {VBN G C X3} AVSS {0 6.5}
# the VBP gate track ends just past MPC, so that VBP has no long neighbour here
lassign [lindex $pin(rp.VBP) 0] x1 x2 y
box values 109.0um [expr {$y-0.2}]um ${x2}um [expr {$y+0.2}]um
erase metal2
drop 106.5 $y $vbp_y 2 2
drop 107.6 [lindex $pin(rp.AVSS) 0 2] [lindex $pin(rn.AVSS) 0 2] 2 2
foreach {net x} {C 110.5 X3 111.5} {
    drop $x [lindex $pin(rp.$net) 1 2] [lindex $pin(rn.$net) 1 2] 2 2
    via via2 $x [lindex $pin(rp.$net) 0 2]
    via via2 $x [lindex $pin(rn.$net) 0 2]
}
drop 112.5 [lindex $pin(rp.G) 0 2] [lindex $pin(rn.G) 0 2] 2 2
via via2 116.5 [lindex $pin(rn.RDY) 0 2]
lassign [mim CC 5 5 1 127.5 85.6 -1 "" 1.9 1] xt xb yt yb
drop $xt $yt [lindex $pin(rn.C) 1 2] 0 2
drop 130.0 [expr {85.6 + 5.3}] $spine(AVSS) 0 3

# ---- the four switch drivers susmon_driver, in the band's right part, under CDN and CDC -------------
# One row a device of the four drivers (each row one finger a driver, in the order xdf1 xds1 xdf2 xds2,
# every row the same way up: tracks above, gates below): the first inverters' NMOS (0.42/0.15) and the
# second's (0.5/0.5), then their PMOS (1/0.5, 0.42/1) over n-well. DX1..DX4 are the drivers' inner
# nodes. The inputs F1 S1 F2 S2 drop to the core's bottom edge (their pins); the outputs leave
# westwards on four metal2 lines under the resistors' ring to the core's left edge, where each rises to
# its switch's gate track. AVSS and AVDD come down from their spines west of the rows, between Cf2
# and CDN (CDN and CDC leave no room for a drop between them).
proc dext {x l} {
    set p [expr {$l + 0.85}]
    list [expr {$x - 1.5*$p - $l/2.0 - 0.29 - 1.2 - 121.0}] [expr {144.0 - ($x + 1.5*$p + $l/2.0 + 0.29) - 1.2}]
}
set dy -54.0
row dn1 nfet 0.42 0.15 0 133.0 [expr {$dy + 3.01}] 1 {
    {DX1 F1 AVSS} {AVSS S1 DX2} {DX3 F2 AVSS} {AVSS S2 DX4}
} {AVSS DX1 DX2 DX3 DX4} {F1 S1 F2 S2} AVSS [dext 133.0 0.15]
row dn2 nfet 0.5 0.5 0 133.0 [expr {$dy + 10.42}] 1 {
    {G1F DX1 AVSS} {AVSS DX2 G1S} {G2F DX3 AVSS} {AVSS DX4 G2S}
} {AVSS G1F G1S G2F G2S} {DX1 DX2 DX3 DX4} AVSS [dext 133.0 0.5]
row dp2 pfet 1 0.5 0 133.0 [expr {$dy + 18.72}] 1 {
    {G1F DX1 AVDD} {AVDD DX2 G1S} {G2F DX3 AVDD} {AVDD DX4 G2S}
} {AVDD G1F G1S G2F G2S} {DX1 DX2 DX3 DX4} AVDD [dext 133.0 0.5]
row dp1 pfet 0.42 1 0 133.0 [expr {$dy + 26.38}] 1 {
    {DX1 F1 AVDD} {AVDD S1 DX2} {DX3 F2 AVDD} {AVDD S2 DX4}
} {AVDD DX1 DX2 DX3 DX4} {F1 S1 F2 S2} AVDD [dext 133.0 1]
drop 121.5 [lindex $pin(dn1.AVSS) 0 2] [lindex $pin(dn2.AVSS) 0 2] 2 2
drop 122.4 [lindex $pin(dp2.AVDD) 0 2] [lindex $pin(dp1.AVDD) 0 2] 2 2
# the inner nodes: the first inverter's drains onto the second's gates
foreach {net x} {DX1 127.0 DX2 127.9 DX3 139.0 DX4 139.9} {
    drop $x [lindex $pin(dp1.$net) 0 2] [lindex $pin(dn1.$net) 0 2] 2 2
    via via2 $x [lindex $pin(dp2.$net) 0 2]
    via via2 $x [lindex $pin(dn2.$net) 0 2]
}
# the inputs down to their pins at the bottom edge
set fs_y -64.4
foreach {net x} {F1 123.4 S1 124.3 F2 125.2 S2 126.1} {
    drop $x [lindex $pin(dp1.$net) 0 2] $fs_y 2 0
    via via2 $x [lindex $pin(dn1.$net) 0 2]
}
# the outputs: down onto their lines, west under the ring, and up the left edge to the switches' gates
# (1.2 um apart, so that a switching line couples little into its neighbours, which may be on)
foreach {net x ly xl sw} {G1F 140.8 -59.6 0.9 mf G2F 142.6 -60.8 1.7 mf G1S 141.7 -62.0 2.5 ms G2S 143.5 -63.2 3.3 ms} {
    drop $x [lindex $pin(dp2.$net) 0 2] $ly 2 2
    via via2 $x [lindex $pin(dn2.$net) 0 2]
    rect metal2 [expr {$xl-0.2}] [expr {$ly-0.2}] [expr {$x+0.2}] [expr {$ly+0.2}]
    drop $xl $ly [lindex $pin($sw.$net) 0 2] 2 2
}

# ---- drops from the devices' tracks to the spines ---------------------------------------------------
foreach {net p x} {
    REF pair1.REF 7.2   REF pair2.REF 8.2
    TAIL pair2.TAIL 52.0   D1 pair2.D1 53.0   N1 pair2.N1 54.0
    IBIAS RC.IBIAS 58.0   NG RC.NG 59.0   VBN RB.VBN 60.0   NG RB.NG 61.0
    VBNC RBC.VBNC 62.0   IBIAS RBC.IBIAS 63.0
    D1 mirror.D1 70.0   N1 mirror.N1 71.0   AVSS mirror.AVSS 72.0
    AVSS mb.AVSS 77.0   NB1 mb.NB1 78.0   NB3 mb.NB3 80.5   NG mb.NG 81.5   VBN mb.VBN 82.5
    AVSS mbc.AVSS 91.0   NG mbc.NG 92.0   NB1 mbc.NB1 93.0   NB3 mbc.NB3 94.0   IBIAS mbc.IBIAS 98.0
    TAIL pvbp.TAIL 114.6   NZ RZ.NZ 135.5
    AVDD p67.AVDD 146.0   OUT p67.OUT 148.0
    OUT m8c.OUT 159.0   VBNC m8c.VBNC 160.0   VBN m8.VBN 161.0   AVSS m8.AVSS 162.0
    AVSS rn.AVSS 107.6   VBN rn.VBN 109.0   RDY rp.RDY 116.5   AVDD rp.AVDD 133.0
    AVSS dn2.AVSS 121.5   AVDD dp1.AVDD 122.4
} { tie $net $p $x }
# the pair's two rows' drain tracks join where they drop
foreach {net x} {D1 53.0 N1 54.0} {
    drop $x [lindex $pin(pair1.$net) 0 2] [lindex $pin(pair2.$net) 0 2] 2 2
}
# INA: the sense row's top track up to both of the pair's INA gate tracks, beside the pair's left end
# (INA has no spine)
drop 5.2 [lindex $pin(ms.INA) 0 2] [lindex $pin(pair2.INA) 0 2] 2 2
via via2 5.2 [lindex $pin(pair1.INA) 0 2]
# the pair's AVSS ring (and through its strap the resistors' ring) to the AVSS spine
drop 30.0 [expr {[lindex $pw 3] + 1.35}] $spine(AVSS) 1 3
lappend span(AVSS) 30.0

# ---- spines, labels and ports -----------------------------------------------------------------------
# (the pins at the left edge, and RDY, a pin at the right edge)
set ports {AVDD AVSS REF IBIAS OUT CM FB}
set edge_r 162.5
foreach net [array names spine] {
    set hw [expr {$net in {AVDD AVSS} ? 1.0 : 0.25}]
    set x1 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.5}]
    if {$net in $ports} { set x1 0.5 }
    set x2 [expr {[tcl::mathfunc::max {*}$span($net)] + 0.5}]
    if {$net eq "RDY"} { set x2 $edge_r }
    rect metal4 $x1 [expr {$spine($net)-$hw}] $x2 [expr {$spine($net)+$hw}]
    set xb [expr {$net eq "RDY" ? $x2 - 1.0 : $x1}]
    box values ${xb}um [expr {$spine($net)-$hw}]um [expr {$xb+1.0}]um [expr {$spine($net)+$hw}]um
    label $net c metal4
    if {$net in $ports || $net eq "RDY"} { port make }
}
# the switch drivers' inputs, pins at the bottom edge on their metal3 drops
foreach {net x} {F1 123.4 S1 124.3 F2 125.2 S2 126.1} {
    box values [expr {$x-0.25}]um ${fs_y}um [expr {$x+0.25}]um [expr {$fs_y+0.5}]um
    label $net c metal3
    port make
}
# the local nets carry their names on their own lines (INA, X1 and X2 too, so that benches can probe
# them on the extraction), and IN, a pin, is labelled on the force row's track at the left edge
set pin(x1) [list [list [rfx 1] $cf_in $x1_y]]
set pin(x2) [list [list [rfx 1] $x2_xd $x2_y]]
foreach {net p} {N2 m9.N2 G6 m5.G6 VBP mbc.VBP INA ms.INA X1 x1 X2 x2 IN mf.IN} {
    lassign [lindex $pin($p) 0] x1 x2 y
    box values ${x1}um [expr {$y-0.2}]um [expr {$x1+0.4}]um [expr {$y+0.2}]um
    label $net c metal2
    if {$net eq "IN"} { port make }
}

select top cell
gds write susmon_core
quit -noprompt
