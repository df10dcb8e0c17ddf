namespace path ::tcl::mathop
set outdir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir
foreach f [glob -nocomplain -directory $outdir *.mag *.gds] { file delete $f }
cd $outdir
snap internal
drc off

# ---------------------------------------------------------------- DRAWING PRIMITIVES
# Coordinates in microns. Magic's internal unit is 5 nm here.

proc u {v} { return [expr {int(round($v * 200.0))}] }

proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# wires of width w, ends extended by w/2
proc hw {layer x1 x2 y w} {
    set h [/ $w 2.0]
    r $layer [- [expr {min($x1,$x2)}] $h] [- $y $h] [+ [expr {max($x1,$x2)}] $h] [+ $y $h]
}
proc vw {layer y1 y2 x w} {
    set h [/ $w 2.0]
    r $layer [- $x $h] [- [expr {min($y1,$y2)}] $h] [+ $x $h] [+ [expr {max($y1,$y2)}] $h]
}

# vias: metals first, then the cut layer; dir h or v is the long side of the lower pad
proc via1 {x y {dir h}} {
    if {$dir eq "h"} { set ax 0.16; set ay 0.13 } else { set ax 0.13; set ay 0.16 }
    r m1 [- $x $ax] [- $y $ay] [+ $x $ax] [+ $y $ay]
    r m2 [- $x $ax] [- $y $ay] [+ $x $ax] [+ $y $ay]
    r via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
}
proc via2 {x y {dir h}} {
    if {$dir eq "h"} { set ax 0.185; set ay 0.14 } else { set ax 0.14; set ay 0.185 }
    r m2 [- $x $ax] [- $y $ay] [+ $x $ax] [+ $y $ay]
    r m3 [- $x 0.165] [- $y 0.165] [+ $x 0.165] [+ $y 0.165]
    r via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14]
}
proc via3 {x y} {
    r m3 [- $x 0.19] [- $y 0.16] [+ $x 0.19] [+ $y 0.16]
    r m4 [- $x 0.165] [- $y 0.165] [+ $x 0.165] [+ $y 0.165]
    r via3 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
}
proc via4 {x y} {
    r m4 [- $x 0.65] [- $y 0.65] [+ $x 0.65] [+ $y 0.65]
    r m5 [- $x 0.8] [- $y 0.8] [+ $x 0.8] [+ $y 0.8]
    r via4 [- $x 0.59] [- $y 0.59] [+ $x 0.59] [+ $y 0.59]
}
proc mcon {x y} {
    r li [- $x 0.085] [- $y 0.085] [+ $x 0.085] [+ $y 0.085]
    r m1 [- $x 0.145] [- $y 0.115] [+ $x 0.145] [+ $y 0.115]
    r mcon [- $x 0.085] [- $y 0.085] [+ $x 0.085] [+ $y 0.085]
}
# a stack of vias from metal a up to metal b (1 to 5)
proc stack {x y a b} {
    for {set m $a} {$m < $b} {incr m} {
        switch $m { 1 { via1 $x $y } 2 { via2 $x $y } 3 { via3 $x $y } 4 { via4 $x $y } }
        if {$m == 3} { r m3 [- $x 0.3] [- $y 0.3] [+ $x 0.3] [+ $y 0.3] }
    }
}

# a port label on metal, in the edit cell
proc pin {name layer x y} {
    box values [u [- $x 0.1]] [u [- $y 0.1]] [u [+ $x 0.1]] [u [+ $y 0.1]]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- GENERATED DEVICES
# a kit transistor with its guard ring centred on (cx, cy). The ring's centre line lies
# nf*(l+0.29)/2 + 0.57 out sideways and w/2 + 0.785 (nfet) or w/2 + 0.83 (pfet) up and
# down, so rings of neighbours can share a side.

proc mos {name dev w l nf cx cy {rings {viagb 100 viagt 100}}} {
    set p [+ $l 0.29]
    set pch [string match pfet* $dev]
    set hx [expr {$nf * $p / 2.0 + 0.57}]
    set hy [expr {$w / 2.0 + ($pch ? 0.83 : 0.785)}]
    box values [u [- $cx $hx]] [u [- $cy $hy]] [u [- $cx $hx]] [u [- $cy $hy]]
    magic::gencell sky130::sky130_fd_pr__$dev $name w $w l $l nf $nf {*}$rings
    select clear
    set ::D($name) [list $cx $cy $w $l $nf $p $hx $hy $pch]
}
# A row of transistors from x0 to the right, rings 0.6 apart. Abutted rings of unequal
# height make overlapping contacts that Magic refuses.
proc row {x0 y items {rings {viagb 100 viagt 100}}} {
    set x $x0
    foreach it $items {
        lassign $it name dev w l nf
        set hx [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
        mos $name $dev $w $l $nf [+ $x $hx] $y $rings
        set x [expr {$x + 2 * $hx + 0.6}]
    }
    return [- $x 0.6]
}
# one n-well over a row of pMOS that share it
proc well {names} {
    set x1 1e9; set x2 -1e9; set y1 1e9; set y2 -1e9
    foreach n $names {
        set x1 [expr {min($x1, [rx $n l])}]; set x2 [expr {max($x2, [rx $n r])}]
        set y1 [expr {min($y1, [ry $n b])}]; set y2 [expr {max($y2, [ry $n t])}]
    }
    r nwell [- $x1 0.265] [- $y1 0.265] [+ $x2 0.265] [+ $y2 0.265]
}
proc dv {name key} {
    lassign $::D($name) cx cy w l nf p hx hy pch
    return [set $key]
}
# x of diffusion stripe i (0..nf) and of finger j (0..nf-1)
proc sx {name i} {
    lassign $::D($name) cx cy w l nf p
    return [expr {$cx + ($i - $nf / 2.0) * $p}]
}
proc fx {name j} {
    lassign $::D($name) cx cy w l nf p
    return [expr {$cx + ($j + 0.5 - $nf / 2.0) * $p}]
}
# y of the gate contact bar (t or b) and of the ring's side
proc gy {name side} {
    lassign $::D($name) cx cy w l nf p hx hy pch
    set d [expr {$w / 2.0 + ($pch ? 0.32 : 0.275)}]
    return [expr {$side eq "t" ? $cy + $d : $cy - $d}]
}
proc ry {name side} {
    lassign $::D($name) cx cy w l nf p hx hy pch
    return [expr {$side eq "t" ? $cy + $hy : $cy - $hy}]
}
proc rx {name side} {
    lassign $::D($name) cx cy w l nf p hx hy pch
    return [expr {$side eq "r" ? $cx + $hx : $cx - $hx}]
}
# join the gate contacts of all fingers on one side
proc gbar {name side} {
    lassign $::D($name) cx cy w l nf p
    if {$nf < 2} return
    set ph [expr {max($l / 2.0 - 0.02, 0.145)}]
    set y [gy $name $side]
    r m1 [- [fx $name 0] $ph] [- $y 0.115] [+ [fx $name [- $nf 1]] $ph] [+ $y 0.115]
}
# via1 on finger j's gate bar, on stripe i at height y, on the ring's side at x
proc gv {name side j} { via1 [fx $name $j] [gy $name $side] h }
proc sv {name i y} { via1 [sx $name $i] $y v }
proc rv {name side x} { via1 $x [ry $name $side] h }

# a transistor turned a quarter clockwise about (cx, cy), stripe 0 on top, gate contacts
# t and b on the right and left; rx and ry serve it, sy, fy and gx replace sx, fx and gy
proc rmos {name dev w l nf cx cy {rings {viagb 100 viagt 100}}} {
    mos $name $dev $w $l $nf $cx $cy $rings
    select cell $name
    rotate 90
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {[u $cx] - ($x1 + $x2) / 2}]
    set dy [expr {[u $cy] - ($y1 + $y2) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
    lassign $::D($name) cx cy w l nf p hx hy pch
    set ::D($name) [list $cx $cy $w $l $nf $p $hy $hx $pch]
}
proc sy {name i} {
    lassign $::D($name) cx cy w l nf p
    return [expr {$cy + ($nf / 2.0 - $i) * $p}]
}
proc fy {name j} {
    lassign $::D($name) cx cy w l nf p
    return [expr {$cy + ($nf / 2.0 - $j - 0.5) * $p}]
}
proc gx {name side} {
    lassign $::D($name) cx cy w l nf p hx hy pch
    set d [expr {$w / 2.0 + ($pch ? 0.32 : 0.275)}]
    return [expr {$side eq "r" ? $cx + $d : $cx - $d}]
}

# nMOS that share one diffusion, from x0 rightwards on the centre line yc. Items:
# {d LEN W} a contacted stripe, {d LEN W1 W2 SPLIT} one that steps from W1 to W2 at SPLIT,
# {g L W SIDE AT OFF} a gate contacted on side t or b, OFF past the diffusion, at its
# middle (AT c) or 0.5 from its right end (AT r). ::C(NAME,i) holds item i's x or contact.
proc chain {name x0 yc items} {
    set x $x0
    set i 0
    foreach it $items {
        if {[lindex $it 0] eq "d"} {
            lassign $it kind len w1 w2 split
            if {$w2 eq ""} { set w2 $w1; set split $len }
            r ndiff $x [- $yc [/ $w1 2.0]] [+ $x $split] [+ $yc [/ $w1 2.0]]
            r ndiff [+ $x $split] [- $yc [/ $w2 2.0]] [+ $x $len] [+ $yc [/ $w2 2.0]]
            set h [expr {min($w1, $w2) / 2.0 - 0.06}]
            set cx [+ $x [/ $len 2.0]]
            r ndiffc [- $cx 0.085] [- $yc $h] [+ $cx 0.085] [+ $yc $h]
            r li [- $cx 0.085] [- $yc $h 0.08] [+ $cx 0.085] [+ $yc $h 0.08]
            r mcon [- $cx 0.085] [- $yc $h] [+ $cx 0.085] [+ $yc $h]
            r m1 [- $cx 0.115] [- $yc $h 0.06] [+ $cx 0.115] [+ $yc $h 0.06]
            set ::C($name,$i) $cx
        } else {
            lassign $it kind len w side at off
            set hw [/ $w 2.0]
            r ndiff $x [- $yc $hw] [+ $x $len] [+ $yc $hw]
            r poly $x [- $yc $hw 0.13] [+ $x $len] [+ $yc $hw 0.13]
            set px [expr {$at eq "r" ? $x + $len - 0.5 : $x + $len / 2.0}]
            set s [expr {$side eq "t" ? 1 : -1}]
            set py [expr {$yc + $s * ($hw + $off)}]
            r poly [- $px 0.165] [- $py 0.165] [+ $px 0.165] [+ $py 0.165]
            r poly [expr {max($x, $px - 0.165)}] [+ $yc [* $s $hw]] \
                [expr {min($x + $len, $px + 0.165)}] $py
            r pc [- $px 0.085] [- $py 0.085] [+ $px 0.085] [+ $py 0.085]
            r li [- $px 0.165] [- $py 0.085] [+ $px 0.165] [+ $py 0.085]
            r mcon [- $px 0.085] [- $py 0.085] [+ $px 0.085] [+ $py 0.085]
            r m1 [- $px 0.145] [- $py 0.115] [+ $px 0.145] [+ $py 0.115]
            set ::C($name,$i) [list $px $py]
        }
        set x [+ $x $len]
        incr i
    }
    set ::C($name,end) $x
}

# a MiM capacitor, capm's lower left corner at (x, y); the metal3 bottom plate reaches
# 0.2 past it, and 1.66 on the right for the generator's via3 strip to a metal4 tab
proc mim {name w x y {l ""}} {
    box values [u [- $x 0.2]] [u [- $y 0.2]] [u [- $x 0.2]] [u [- $y 0.2]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l [expr {$l eq "" ? $w : $l}]
    select clear
}

# ---------------------------------------------------------------- OP-AMP
# Tiers from the bottom: Miller capacitor and second stage, follower and Rz, mirror
# load, input pair, pMOS sources. Metal2 along the rows, metal3 between them. Pins on
# the left edge, inn on the right towards the bank.

proc opamp {} {
    load opamp
    # Miller capacitor: top plate nz, bottom plate o2
    mim XCC 19 1.5 1.0

    # second stage M6 and its replica M6R right of the capacitor, under row B
    mos M6 nfet_01v8_lvt 8 8 2 32.86 13.955
    mos M6R nfet_01v8_lvt 6 8 1 28.715 4.785

    # follower, its sink and Rz with its replica (row B)
    set yb 26.5
    set x [row 1.0 $yb {{MSF nfet_01v8 7 4 2} {MNR nfet_01v8 4 4 1}}]
    row [+ $x 1.5] $yb {{MF nfet_01v8_lvt 5 0.5 2} {MZ nfet_01v8_lvt 2.5 1 1}
        {MZR nfet_01v8_lvt 4 1 1}}

    # mirror load M3 (a) and M4 (b) as a b b a with dummies (row A), 4/8 units turned
    # a quarter so that the row of six fits the pair's width
    set ya 36.6
    set x 3.785
    foreach n {MLD1 MLA1 MLB1 MLB2 MLA2 MLD2} {
        rmos $n nfet_01v8_lvt 4 8 1 $x $ya
        set x [+ $x 6.17]
    }

    # input pair M1 (a, inn) and M2 (b, inp) as a b b a with dummies, n-well on tail
    set yp 48.3
    row 1.0 $yp {{MPD1 pfet_01v8_lvt 10 3 1} {MPA1 pfet_01v8_lvt 10 3 2}
        {MPB1 pfet_01v8_lvt 10 3 2} {MPB2 pfet_01v8_lvt 10 3 2}
        {MPA2 pfet_01v8_lvt 10 3 2} {MPD2 pfet_01v8_lvt 10 3 1}}

    # pMOS sources on isnk_amp (top row)
    set yt 59.1
    row 1.0 $yt {{M7 pfet_01v8_lvt 4 2 4} {MPN pfet_01v8_lvt 3 2 2}
        {MPZ pfet_01v8_lvt 3 2 2} {MPB pfet_01v8_lvt 4 2 2} {MPT pfet_01v8_lvt 4 2 4}}

    well {MPD1 MPA1 MPB1 MPB2 MPA2 MPD2}
    well {M7 MPN MPZ MPB MPT}

    # ---- top row: vdd sources, drains, isnk_amp gates
    set yvdd [- $yt 0.8]
    set yd [+ $yt 0.8]
    set ygl [gy M7 t]
    hw m2 0.3 [sx MPT 4] $yvdd 0.32
    hw m2 0.3 [fx MPT 3] $ygl 0.32
    foreach n {M7 MPN MPZ MPB MPT} {
        set nf [dv $n nf]
        for {set i 0} {$i <= $nf} {incr i 2} { sv $n $i $yvdd }
        for {set i 1} {$i <= $nf} {incr i 2} { sv $n $i $yd }
        if {$nf > 2} { hw m2 [sx $n 1] [sx $n 3] $yd 0.32 }
        gbar $n t
        for {set j 0} {$j < $nf} {incr j} {
            gv $n t $j
            vw m2 [gy $n t] $ygl [fx $n $j] 0.26
        }
        rv $n b [fx $n 0]
        vw m2 [ry $n b] $yvdd [fx $n 0] 0.26
    }
    # MPB is the bias diode
    vw m2 $yd $ygl [sx MPB 1] 0.32

    # ---- input pair row
    set ytl [+ $yp 3.0]
    set ynd $yp
    set yn1 [- $yp 3.0]
    hw m2 [sx MPD1 0] [sx MPD2 1] $ytl 0.32
    foreach n {MPD1 MPD2} { sv $n 0 $ytl; sv $n 1 $ytl }
    foreach n {MPA1 MPB1 MPB2 MPA2} {
        sv $n 0 $ytl; sv $n 2 $ytl
        gbar $n t; gbar $n b
    }
    sv MPA1 1 $ynd; sv MPA2 1 $ynd
    hw m2 [sx MPA1 1] [sx MPA2 1] $ynd 0.32
    sv MPB1 1 $yn1; sv MPB2 1 $yn1
    hw m2 [sx MPB1 1] [sx MPB2 1] $yn1 0.32
    # inn on the a gates, out to the right edge; inp on the b gates, out to the left
    foreach n {MPA1 MPA2} { gv $n t 0; gv $n t 1 }
    hw m2 [fx MPA1 0] 47.0 [gy MPA1 t] 0.32
    foreach n {MPB1 MPB2} { gv $n b 0; gv $n b 1 }
    hw m2 0.3 [fx MPB2 1] [gy MPB1 b] 0.32
    # dummies: gate and well to tail
    gv MPD1 t 0; rv MPD1 t [fx MPD1 0]
    vw m2 $ytl [ry MPD1 t] [fx MPD1 0] 0.26
    gv MPD2 b 0; rv MPD2 b [fx MPD2 0]
    vw m2 [ry MPD2 b] $ytl [fx MPD2 0] 0.26

    # ---- mirror load row
    set yvs [sy MLD1 1]
    set yml [sy MLD1 0]
    set ygn [+ [ry MLD1 t] 0.9]
    hw m2 0.3 [dv MLD2 cx] $yvs 0.32
    foreach n {MLD1 MLA1 MLB1 MLB2 MLA2 MLD2} { via1 [dv $n cx] $yvs }
    # dummies: gate and drain to vss, ring to vss
    foreach n {MLD1 MLD2} side {l r} {
        set x [dv $n cx]
        via1 $x $yml
        vw m2 [ry $n b] $yml $x 0.26
        rv $n b $x
        via1 [gx $n $side] $ya v
        hw m2 [gx $n $side] $x $ya 0.26
    }
    # nd: the a drains and the four gates, each gate from the side away from the b drains
    foreach n {MLA1 MLA2} { via1 [dv $n cx] $yml; vw m2 $yml $ygn [dv $n cx] 0.26 }
    foreach n {MLA1 MLB1 MLB2 MLA2} side {l l r r} {
        set x [gx $n $side]
        via1 $x [+ $ya 3.5] v
        vw m2 [+ $ya 3.5] $ygn $x 0.26
    }
    hw m2 [gx MLA1 l] [gx MLA2 r] $ygn 0.32
    # n1: the b drains
    via1 [dv MLB1 cx] $yml; via1 [dv MLB2 cx] $yml
    hw m2 [dv MLB1 cx] 24.0 $yml 0.32

    # ---- M6 and the nr diode M6R
    set yv0 0.3
    sv M6 0 10.6; sv M6 2 10.6
    sv M6R 0 2.5
    vw m2 10.6 $yv0 [sx M6 0] 0.26
    vw m2 10.6 $yv0 [sx M6 2] 0.26
    hw m2 0.3 [sx M6 2] $yv0 0.32
    rv M6 b [sx M6 2]; rv M6R b [sx M6R 0]
    sv M6 1 [dv M6 cy]
    hw m2 23.3 [sx M6 1] [dv M6 cy] 0.32
    via2 23.3 [dv M6 cy]
    hw m3 21.9 23.3 [dv M6 cy] 0.4
    gbar M6 t; gv M6 t 0; gv M6 t 1
    hw m2 24.0 [fx M6 1] [gy M6 t] 0.32
    sv M6R 1 6.5
    vw m2 6.5 [gy M6R t] [sx M6R 1] 0.26
    gv M6R t 0
    hw m2 [sx MZR 1] [sx M6R 1] [gy M6R t] 0.32

    # ---- second stage row
    set yl1 [- $yb 0.6]
    set yl3 [+ $yb 0.6]
    # vss sources of MSF and MNR, out on MSF's drain and MF's sources
    hw m2 0.3 [sx MNR 0] $yl1 0.32
    sv MSF 0 $yl1; sv MSF 2 $yl1; sv MNR 0 $yl1
    hw m2 0.3 [sx MF 2] $yl3 0.32
    sv MSF 1 $yl3; sv MF 0 $yl3; sv MF 2 $yl3
    # nbf: MNR diode and MSF gates, from MPN above
    sv MNR 1 $yb
    hw m2 [sx MPN 1] [sx MNR 1] $yb 0.32
    gv MNR t 0
    hw m2 [fx MNR 0] [sx MPN 1] [gy MNR t] 0.32
    gbar MSF t; gv MSF t 0; gv MSF t 1
    hw m2 [fx MSF 0] [sx MPN 1] [gy MSF t] 0.32
    # o2 to the follower's gates
    gbar MF t; gv MF t 0; gv MF t 1
    hw m2 [sx M7 1] [fx MF 1] [gy MF t] 0.32
    # follower drain to vdd
    sv MF 1 $yl1
    # Rz (MZ): gate vgz, stripe 0 nz, stripe 1 n1; its replica MZR, on nr down to M6R
    gv MZ t 0
    set yvg [gy MZR t]
    vw m2 [gy MZ t] $yvg [fx MZ 0] 0.26
    hw m2 [sx MPZ 1] [fx MZR 0] $yvg 0.32
    gv MZR t 0
    sv MZR 0 $yl3
    vw m2 $yl3 $yvg [sx MZR 0] 0.26
    sv MZ 1 $yb
    hw m2 [sx MZ 1] 24.0 $yb 0.32
    sv MZR 1 $yl1
    sv MZ 0 $yl3
    # ring ties of the second stage row to a vss line under it
    set yvb 21.5
    hw m2 0.3 [fx MZR 0] $yvb 0.32
    foreach n {MSF MNR MF MZR} {
        rv $n b [fx $n 0]
        vw m2 $yvb [ry $n b] [fx $n 0] 0.26
    }

    # ---- metal3 between the rows
    # o2, into Cc's bottom plate. It passes the pair row over the dummy, since o2 over M1's
    # gate closes a loop that the loop-gain bench does not break (0.65 fF there cost 4.5 dB
    # of its loop gain at 100 Hz).
    set x [sx M7 1]
    vw m3 20.0 $yd $x 0.4
    foreach y [list $yd [gy MF t]] { via2 $x $y }
    # nbf
    set x [sx MPN 1]
    vw m3 $yb $yd $x 0.4
    foreach y [list $yd [gy MSF t] [gy MNR t] $yb] { via2 $x $y }
    # vgz
    set x [sx MPZ 1]
    vw m3 $yvg $yd $x 0.4
    foreach y [list $yd $yvg] { via2 $x $y }
    # vdd of the follower
    set x [sx MF 1]
    vw m3 $yl1 $yvdd $x 0.4
    foreach y [list $yl1 $yvdd] { via2 $x $y }
    # n1: pair b drains, M4 drains, M6 gates, MZ
    vw m3 [gy M6 t] $yn1 24.0 0.4
    foreach y [list $yn1 $yml [gy M6 t] $yb] { via2 24.0 $y }
    # nr: MZR's source down to M6R
    vw m3 [gy M6R t] $yl1 [sx MZR 1] 0.4
    foreach y [list [gy M6R t] $yl1] { via2 [sx MZR 1] $y }
    # nd: pair a drains to the mirror's gates
    vw m3 $ygn $ynd 30.0 0.4
    foreach y [list $ynd $ygn] { via2 30.0 $y }
    # tail: MPT drains to the pair's sources
    set x [sx MPT 2]
    vw m3 $ytl $yd $x 0.4
    foreach y [list $ytl $yd] { via2 $x $y }
    # nz: MZ to Cc's top plate
    via2 [sx MZ 0] $yl3
    vw m3 21.9 $yl3 [sx MZ 0] 0.4
    hw m3 15.0 [sx MZ 0] 21.9 0.4
    via3 15.0 21.9
    vw m4 19.5 21.9 15.0 0.4
    # vss: the four vss lines joined at the left edge
    vw m3 $yvb $yvs 0.6 0.4
    foreach y [list $yvb $yl1 $yvs] { via2 0.6 $y }
    vw m2 $yv0 $yvb 0.45 0.26

    # ---- pins, and their levels for the top cell
    array set ::op [list vdd $yvdd isnk $ygl inp [gy MPB1 b] inn [gy MPA1 t] out $yl3 \
        vss [list $yv0 $yvb $yl1 $yvs]]
    pin vdd m2 0.4 $yvdd
    pin isnk_amp m2 0.4 $ygl
    pin inp m2 0.4 [gy MPB1 b]
    pin out m2 0.4 $yl3
    pin vss m3 0.6 30.0
    pin inn m2 46.8 [gy MPA1 t]
    save opamp
}

# ---------------------------------------------------------------- CAPACITOR BANK
# 15 x 7 units of 5.5 x 5.5 um inside a ring of dummies, column c -8..8 and row g -4..4
# from the centre (bx, by). A (vdet) 85, B (nb) 15 and F (fb) 2 units, the three spares
# dummies too. B and F are point symmetric and the spares sum to zero, so the centroids
# of A, B and F all fall on the centre.
set ::pitch_x 8.56
set ::pitch_y 7.1
set ::spare {{-7 3} {7 0} {0 -3}}
set ::group_f {{-1 0} {1 0}}
set ::group_b {{0 0} {5 0} {-5 0} {-3 1} {4 1} {3 -1} {-4 -1} {-6 2} {1 2} {6 -2}
    {-1 -2} {-2 3} {5 3} {2 -3} {-5 -3}}
# bottom-plate tracks (metal2, one per net and column) sit right of the plate, clear of
# the capm edge and of the generator's via3 strip
array set ::track {a 5.74 b 6.16 f 6.58}

# lower left corner of unit (c, g)'s capm
proc ux {c} { return [expr {$::bx + $c * $::pitch_x - 2.75}] }
proc uy {g} { return [expr {$::by + $g * $::pitch_y - 2.75}] }
proc kind {c g} {
    if {abs($c) == 8 || abs($g) == 4 || [lsearch -exact $::spare [list $c $g]] >= 0} { return d }
    if {[lsearch -exact $::group_f [list $c $g]] >= 0} { return f }
    if {[lsearch -exact $::group_b [list $c $g]] >= 0} { return b }
    return a
}

proc bank {} {
    array set count {a 0 b 0 f 0 d 0}
    for {set c -8} {$c <= 8} {incr c} {
        for {set g -4} {$g <= 4} {incr g} {
            set k [kind $c $g]
            incr count($k)
            set x [ux $c]; set y [uy $g]
            mim CU_[expr {$c + 8}]_[expr {$g + 4}] 5.5 $x $y
            if {$k eq "d"} {
                # dummy: top plate to its own bottom plate; bottom plates joined in metal3
                r m4 [+ $x 5.0] [+ $y 2.2] [+ $x 6.7] [+ $y 3.3]
                if {$c < 8 && [kind [+ $c 1] $g] eq "d"} {
                    r m3 [+ $x 7.1] [+ $y 2.25] [+ $x $::pitch_x -0.15] [+ $y 3.25]
                }
                if {$g < 4 && [kind $c [+ $g 1]] eq "d"} {
                    r m3 [+ $x 2.5] [+ $y 5.65] [+ $x 3.5] [+ $y $::pitch_y -0.15]
                }
            } else {
                via2 [+ $x $::track($k)] [+ $y 2.75] v
            }
        }
    }
    if {$count(a) != 85 || $count(b) != 15 || $count(f) != 2} {
        error "bank groups are $count(a)/$count(b)/$count(f), not 85/15/2"
    }
    # top plates (sn): a metal4 strap down each column over runs of active units,
    # joined by two metal5 bars over the row gaps at +-1.5 rows (via4 may not sit
    # on the capacitor's own top contact)
    for {set c -7} {$c <= 7} {incr c} {
        set x [+ [ux $c] 2.75]
        set g0 ""
        for {set g -3} {$g <= 4} {incr g} {
            set active [expr {$g < 4 && [kind $c $g] ne "d"}]
            if {$active && $g0 eq ""} { set g0 $g }
            if {!$active && $g0 ne ""} {
                r m4 [- $x 1.0] [+ [uy $g0] 0.5] [+ $x 1.0] [+ [uy [- $g 1]] 5.0]
                set g0 ""
            }
        }
        foreach g {-2 1} { via4 $x [+ [uy $g] 6.3] }
    }
    foreach g {-2 1} {
        hw m5 $::spine_x [+ [ux 7] 2.75] [+ [uy $g] 6.3] 1.6
    }
    # bottom plates: a metal2 track per net down each column to the buses under the bank
    for {set c -7} {$c <= 7} {incr c} {
        foreach k {a b f} {
            set top ""
            for {set g 3} {$g >= -3} {incr g -1} {
                if {[kind $c $g] eq $k} { set top $g; break }
            }
            if {$top eq ""} continue
            set x [+ [ux $c] $::track($k)]
            vw m2 $::bus($k) [+ [uy $top] 2.75] $x 0.28
            via2 $x $::bus($k) v
        }
    }
    foreach k {a b f} {
        hw m3 $::bus_x0 [expr {$k eq "f" ? $::fb_x : [+ [ux 7] $::track($k)]}] $::bus($k) 0.6
    }
    # the dummy ring to vss at its lower left corner
    set x [ux -8]; set y [uy -4]
    r m3 [- $::bus_x0 0.3] [+ $y 2.25] $x [+ $y 3.25]
}

# ---------------------------------------------------------------- RANGE SWITCHES
# transmission gates nb-vdet and nb-fb with the range inverter, in one row under the buses
proc switches {x0 y} {
    set rings {viagb 0 viagt 100}
    set x [row $x0 $y {{MIRN nfet_01v8 0.42 0.15 1} {MT1N nfet_01v8 2 0.15 1}
        {MT2N nfet_01v8 2 0.15 1}} $rings]
    row [+ $x 2.5] $y {{MIRP pfet_01v8 0.84 0.15 1} {MT1P pfet_01v8 2 0.15 1}
        {MT2P pfet_01v8 2 0.15 1}} $rings
    well {MIRP MT1P MT2P}
    # the unused top gate contacts, grown to metal1's minimum area
    foreach n {MIRN MT1N MT2N MIRP MT1P MT2P} {
        r m1 [- [fx $n 0] 0.145] [- [gy $n t] 0.115] [+ [fx $n 0] 0.145] [+ [gy $n t] 0.245]
    }
    set ys [+ $y 2.8]
    set yr [- $y 2.8]
    set yrb [- $y 3.6]
    # stripe 0 and stripe 1 of each gate to its buses
    foreach {n k0 k1} {MT1N a b MT2N f b MT1P a b MT2P f b} {
        sv $n 0 [+ $y 0.5]
        vw m2 [+ $y 0.5] $::bus($k0) [sx $n 0] 0.26
        via2 [sx $n 0] $::bus($k0) v
        sv $n 1 [- $y 0.5]
        vw m2 [- $y 0.5] $::bus($k1) [sx $n 1] 0.26
        via2 [sx $n 1] $::bus($k1) v
    }
    # the inverter: stripe 0 to its rail line, stripe 1 is range_b
    foreach n {MIRN MIRP} {
        sv $n 0 $y
        vw m2 $y $ys [sx $n 0] 0.26
        via1 [sx $n 0] $ys v
        sv $n 1 $y
        vw m2 $y $yrb [sx $n 1] 0.26
    }
    # rail lines over the rows, tied to each ring
    hw m1 [- $x0 0.8] [rx MT2N r] $ys 0.3
    hw m1 [rx MIRP l] [+ [rx MT2P r] 0.8] $ys 0.3
    foreach n {MIRN MT1N MT2N MIRP MT1P MT2P} {
        vw m1 [ry $n t] $ys [+ [rx $n l] 0.35] 0.23
    }
    # gates
    hw m1 [- $x0 2.0] [fx MT2P 0] $yr 0.3
    foreach n {MIRN MT1N MIRP MT2P} {
        vw m1 [gy $n b] $yr [fx $n 0] 0.23
    }
    hw m2 [sx MIRN 1] [fx MT1P 0] $yrb 0.32
    foreach n {MT2N MT1P} {
        gv $n b 0
        vw m2 [gy $n b] $yrb [fx $n 0] 0.26
    }
    set ::sw_vss [list [- $x0 0.6] $ys]
    set ::sw_vdd [list [+ [rx MT2P r] 0.6] $ys]
    set ::sw_range [list [- $x0 1.8] $yr]
    set ::sw_range_b [list [sx MIRN 1] $yrb]
}

# ---------------------------------------------------------------- TAP RINGS AND DROPS
# a substrate or well tap ring on the centre line x1 y1 x2 y2 (type n or p), metal1 on top
proc tapring {type x1 y1 x2 y2} {
    set d [expr {$type eq "n" ? "nsd" : "psd"}]
    set c [expr {$type eq "n" ? "nsc" : "psc"}]
    foreach layer [list $d li] {
        r $layer [- $x1 0.085] [- $y1 0.085] [+ $x2 0.085] [+ $y1 0.085]
        r $layer [- $x1 0.085] [- $y2 0.085] [+ $x2 0.085] [+ $y2 0.085]
        r $layer [- $x1 0.085] [- $y1 0.085] [+ $x1 0.085] [+ $y2 0.085]
        r $layer [- $x2 0.085] [- $y1 0.085] [+ $x2 0.085] [+ $y2 0.085]
    }
    r $c [+ $x1 0.3] [- $y1 0.085] [- $x2 0.3] [+ $y1 0.085]
    r $c [+ $x1 0.3] [- $y2 0.085] [- $x2 0.3] [+ $y2 0.085]
    r $c [- $x1 0.085] [+ $y1 0.3] [+ $x1 0.085] [- $y2 0.3]
    r $c [- $x2 0.085] [+ $y1 0.3] [+ $x2 0.085] [- $y2 0.3]
    r m1 [- $x1 0.115] [- $y1 0.115] [+ $x2 0.115] [+ $y1 0.115]
    r m1 [- $x1 0.115] [- $y2 0.115] [+ $x2 0.115] [+ $y2 0.115]
    r m1 [- $x1 0.115] [- $y1 0.115] [+ $x1 0.115] [+ $y2 0.115]
    r m1 [- $x2 0.115] [- $y1 0.115] [+ $x2 0.115] [+ $y2 0.115]
    r mcon [+ $x1 0.4] [- $y1 0.085] [- $x2 0.4] [+ $y1 0.085]
    r mcon [+ $x1 0.4] [- $y2 0.085] [- $x2 0.4] [+ $y2 0.085]
    r mcon [- $x1 0.085] [+ $y1 0.4] [+ $x1 0.085] [- $y2 0.4]
    r mcon [- $x2 0.085] [+ $y1 0.4] [+ $x2 0.085] [- $y2 0.4]
}

# a metal3 drop from a metal4 line at y1 to metal2 at y2
proc drop {x y1 y2} {
    via3 $x $y1
    vw m3 $y1 $y2 $x 0.4
    via2 $x $y2
}

# an unused single-finger gate contact (top or bottom), grown to metal1's minimum area
proc padfill {name side} {
    set y [gy $name $side]
    set x [fx $name 0]
    if {$side eq "t"} {
        r m1 [- $x 0.145] [- $y 0.115] [+ $x 0.145] [+ $y 0.2]
    } else {
        r m1 [- $x 0.145] [- $y 0.2] [+ $x 0.145] [+ $y 0.115]
    }
}

# ---------------------------------------------------------------- DC PATH
# One deep n-well holds two isolated p-wells split by an n-well strip, pocket A on vcm and
# pocket B on fb. Metal4 lines above reach it with metal3 drops, sn comes up from the
# bank in metal5.
proc dc_path {} {
    global ch
    # pMOS current sources on isnk_amp, four in series each
    set rows {97.1 94.42 91.74 89.06}
    foreach s {A B} cx {33.745 11.715} {
        foreach k {1 2 3 4} y $rows {
            mos MI$s$k pfet_01v8_lvt 0.42 20 1 $cx $y
        }
        set a MI${s}1; set d MI${s}4
        # series links, snaking: vdd at stripe 1 of the first, the output at stripe 1 of the last
        foreach {n1 n2 i} [list MI${s}1 MI${s}2 0 MI${s}2 MI${s}3 1 MI${s}3 MI${s}4 0] {
            sv $n1 $i [dv $n1 cy]; sv $n2 $i [dv $n2 cy]
            vw m2 [dv $n1 cy] [dv $n2 cy] [sx $n1 $i] 0.26
        }
        sv $a 1 [dv $a cy]
        vw m2 [dv $a cy] [ry $a t] [sx $a 1] 0.26
        sv $d 1 [dv $d cy]
        # gates on isnk_amp, rings on vdd
        foreach k {1 2 3 4} {
            gv MI$s$k t 0
            rv MI$s$k t [- $cx 3.0]; rv MI$s$k b [- $cx 3.0]
        }
        rv $a t [sx $a 1]
        vw m2 $ch(isnk) [gy MI${s}1 t] $cx 0.26
        via2 $cx $ch(isnk) v
        vw m2 [ry $d b] $ch(vdd) [- $cx 3.0] 0.26
    }
    r nwell 0.5 87.4 53.0 99.4
    hw m3 $ch(isnk_x) 33.745 $ch(isnk) 0.4
    hw m2 $ch(vdd_x) 53.0 $ch(vdd) 0.32

    # deep n-well, its n-well ring and the strip between the pockets
    set dx0 52.5; set dx1 181.5; set dy0 79.6; set dy1 99.6
    r dnwell $dx0 $dy0 $dx1 $dy1
    r nwell [- $dx0 0.5] [- $dy0 0.5] [+ $dx1 0.5] [+ $dy0 1.5]
    r nwell [- $dx0 0.5] [- $dy1 1.5] [+ $dx1 0.5] [+ $dy1 0.5]
    r nwell [- $dx0 0.5] [- $dy0 0.5] [+ $dx0 1.5] [+ $dy1 0.5]
    r nwell [- $dx1 1.5] [- $dy0 0.5] [+ $dx1 0.5] [+ $dy1 0.5]
    r nwell 115.14 $dy0 120.14 $dy1
    tapring n [+ $dx0 0.5] [+ $dy0 0.5] [- $dx1 0.5] [- $dy1 0.5]
    via1 [+ $dx0 0.5] $ch(vdd) v

    # pocket A: MSC, MSA and MEA on one diffusion (vcm, ms, sn, pm). The sn stripe steps
    # from MSA's 0.42 to MEA's 0.6 away from both gates. MSA and MSC's gate contacts sit
    # 0.39 up, clear of the stripes for their vias.
    set yc 85.0
    chain A 55.625 $yc {{d 0.29 0.42} {g 0.15 0.42 t c 0.39} {d 0.45 0.42}
        {g 0.15 0.42 t c 0.39} {d 0.5 0.42 0.6 0.2} {g 20 0.6 t r 0.275} {d 0.29 0.6}}
    # pocket B: MEB drawn as MEA (pm, fb)
    chain B 121.765 $yc {{d 0.29 0.6} {g 20 0.6 t r 0.275} {d 0.29 0.6}}
    foreach c {A B} x0 {55.625 121.765} {
        set x1 $::C($c,end)
        r pwell [- $x0 0.7] [- $yc 1.27] [+ $x1 0.7] [+ $yc 1.785]
        tapring p [- $x0 0.425] [- $yc 1.085] [+ $x1 0.425] [+ $yc 1.6]
    }
    mos MRA nfet_01v8 13 4 8 96.21 89.6
    mos MRB nfet_01v8 13 4 8 161.1 89.6
    # the vcm and fb ends to their rings, the rings to the replicas' rings, in li
    r li 55.2 [- $yc 0.085] $::C(A,0) [+ $yc 0.085]
    r li 77.88 [- $yc 0.085] 78.48 [+ $yc 0.085]
    r li $::C(B,2) [- $yc 0.085] 143.37 [+ $yc 0.085]

    # replica diodes: sources and rings on the pocket's body, drains and gates joined
    # to MEB's gate contact and, past MEA's, to the ga line
    foreach s {A B} {
        set m MR$s
        gbar $m t
        for {set j 0} {$j < 8} {incr j} { gv $m t $j }
        hw m2 [fx $m 0] [fx $m 7] [gy $m t] 0.32
        set ys [- [dv $m cy] 3.0]
        set yd [+ [dv $m cy] 3.0]
        for {set i 0} {$i <= 8} {incr i} { sv $m $i [expr {$i % 2 ? $yd : $ys}] }
        hw m2 [sx $m 0] [sx $m 8] $ys 0.32
        vw m2 $yd [gy $m t] [sx $m 1] 0.26
        rv $m b [fx $m 0]
        vw m2 [ry $m b] $ys [fx $m 0] 0.26
        if {$s eq "B"} {
            lassign $::C(B,1) px py
            via1 $px $py v
        } else {
            set px [- [rx $m l] 0.9]
            set py [dv MIA4 cy]
        }
        vw m2 $py $yd $px 0.26
        hw m2 $px [sx $m 7] $yd 0.32
    }

    # pm: MEA's end to MEB's, in metal3 over MRA
    foreach x [list $::C(A,6) $::C(B,0)] {
        via1 $x $yc v
        vw m2 $yc 84.0 $x 0.26
        via2 $x 84.0
    }
    hw m3 $::C(A,6) $::C(B,0) 84.0 0.4

    # sn: down from its stripe to the bank's metal5
    set x $::C(A,4)
    via1 $x $yc v
    vw m2 $yc 82.7 $x 0.26
    stack $x 82.7 2 5
    vw m5 $::op(inn) 82.7 $x 1.6
    # ms: down from its stripe, then left to MSB
    set x $::C(A,2)
    via1 $x $yc v
    vw m2 $yc 83.8 $x 0.26
    # settle_b from MSC and settle from MSA, up to their lines
    lassign $::C(A,1) x y
    via1 $x $y v
    vw m2 $y $ch(sb_y) $x 0.26
    lassign $::C(A,3) x y
    via1 $x $y v
    vw m2 $y $ch(s_y) $x 0.26

    # vcm onto pocket A's source line, fb onto pocket B's, gb down to MRB's drains
    drop [sx MRA 0] $ch(vcm) [- [dv MRA cy] 3.0]
    drop 179.8 $ch(fb) [- [dv MRB cy] 3.0]
    hw m2 [sx MRB 8] 179.8 [- [dv MRB cy] 3.0] 0.32
    via2 [sx MIB4 1] [dv MIB4 cy]
    vw m3 [dv MIB4 cy] $ch(gb) [sx MIB4 1] 0.4
    via3 [sx MIB4 1] $ch(gb)
    drop [sx MRB 1] $ch(gb) [+ [dv MRB cy] 3.0]
    # ga from MIA4 to MRA's drains; gan down to MEA's gate
    hw m2 [sx MIA4 1] [- [rx MRA l] 0.9] [dv MIA4 cy] 0.32
    lassign $::C(A,5) x y
    via1 $x $y v
    drop $x $ch(gan) $y

    # metal4 lines
    hw m4 48.8 $::fb_x $ch(fb) 0.4
    hw m4 [sx MIB4 1] [sx MRB 1] $ch(gb) 0.4
    hw m4 $ch(vcm_x) [sx MRA 0] $ch(vcm) 0.4
}

# ---------------------------------------------------------------- SETTLE SWITCH
# MSB between ms and fb, left of the deep n-well, with the settle inverter beside it;
# vss comes from the bank's dummy ring below
proc settle_switch {} {
    global ch
    mos MSB nfet_01v8 2 0.15 1 50.3 83.0
    mos MISN nfet_01v8 0.42 0.15 1 47.2 82.6
    mos MISP pfet_01v8 0.84 0.15 1 47.2 93.0
    padfill MSB b; padfill MISN b; padfill MISP t
    # ms to MSB's drain; its source up to the fb line
    sv MSB 1 83.8
    hw m2 [sx MSB 1] $::C(A,2) 83.8 0.32
    sv MSB 0 82.2
    hw m2 48.8 [sx MSB 0] 82.2 0.32
    via2 48.8 82.2
    vw m3 82.2 $ch(fb) 48.8 0.4
    via3 48.8 $ch(fb)
    # MSB's gate up to the settle line in metal3, over ms and settle_b
    via1 [fx MSB 0] [gy MSB t]
    via2 [fx MSB 0] [gy MSB t]
    vw m3 [gy MSB t] $ch(s_y) [fx MSB 0] 0.4
    via2 [fx MSB 0] $ch(s_y)
    # inverter, its output settle_b and input settle joined in metal3
    set yv 80.5
    sv MISN 0 [dv MISN cy]
    vw m2 $yv [dv MISN cy] [sx MISN 0] 0.26
    rv MISN b [sx MISN 0]
    rv MSB b 50.9
    vw m2 $yv [ry MSB b] 50.9 0.26
    hw m2 [sx MISN 0] 52.3 $yv 0.32
    via2 52.3 $yv
    vw m3 $yv [+ [uy 4] 5.4] 52.3 0.4
    sv MISP 0 [dv MISP cy]
    vw m2 [dv MISP cy] $ch(vdd) [sx MISP 0] 0.26
    rv MISP t [sx MISP 0]
    foreach n {MISN MISP} {
        sv $n 1 [dv $n cy]
        via2 [sx $n 1] [dv $n cy] v
    }
    vw m3 [dv MISN cy] [dv MISP cy] [sx MISN 1] 0.4
    via2 [sx MISN 1] $ch(sb_y)
    set xg 45.8
    foreach n {MISN MISP} side {t b} {
        hw m1 $xg [fx $n 0] [gy $n $side] 0.23
        via1 $xg [gy $n $side]
        via2 $xg [gy $n $side]
    }
    vw m3 $ch(s_pin) [gy MISP b] $xg 0.4
    via2 $xg $ch(s_y)
    via2 $xg $ch(s_pin)
    # the settle lines to the chain, and settle out to the left edge
    hw m2 $xg [lindex $::C(A,3) 0] $ch(s_y) 0.26
    hw m2 [sx MISN 1] [lindex $::C(A,1) 0] $ch(sb_y) 0.26
    hw m2 -5.5 $xg $ch(s_pin) 0.32
}

# ---------------------------------------------------------------- HOLD OF THE DC PATH
# The clamp MEC (pm to vcm) in pocket A over the ga line, its ring 1.5 short of MRA's and
# joined to it in li. MEC grows upwards from a fixed ring bottom and leftwards from a fixed
# right side. pm drops from its left stripe, away from gan's drop to MEA.
proc clamp {} {
    global ch
    set w 2.4
    set l 2
    set hx [expr {($l + 0.29) / 2.0 + 0.57}]
    set hy [expr {$w / 2.0 + 0.785}]
    set xr [- [rx MRA l] 1.5]
    set y [+ $ch(gan) 0.9 $hy]
    mos MEC nfet_01v8 $w $l 1 [- $xr $hx] $y {viagb 0 viagt 100}
    r li [rx MEC r] [- $y 0.085] [rx MRA l] [+ $y 0.085]
    # source on vcm, up to the ring
    sv MEC 1 $y
    vw m2 $y [ry MEC t] [sx MEC 1] 0.26
    rv MEC t [sx MEC 1]
    # pm down to MEA's end in metal3
    sv MEC 0 $y
    via2 [sx MEC 0] $y v
    vw m3 $y 84.0 [sx MEC 0] 0.4
    hw m3 [sx MEC 0] $::C(A,6) 84.0 0.4
    # gax: the gate up to metal4 above the ring, clear of pm's drop and of gan
    gv MEC t 0
    vw m2 [gy MEC t] $ch(gax) [fx MEC 0] 0.26
    stack [fx MEC 0] $ch(gax) 2 4
}

# hold = range AND dout: NAND2, inverter, the gate ga-gax and MHD (gax to vss) in one row
# under the pMOS sources, left of the settle switch; left of it the gates ga-gan and gb-gan
# on range and range_b. Gates leave at the bottom in metal1, range and range_b come up the
# op-amp's right side in metal4, gb comes down from MIB4, gan goes over to pocket A in metal4,
# gax up in metal4, under gan's line in metal3, then over in metal4 above the clamp, away from
# pm and gan.
proc hold_logic {x0 y} {
    global ch
    set rings {viagb 0 viagt 100}
    set x [row $x0 $y {{MNN1 nfet_01v8 0.42 0.15 1} {MNN2 nfet_01v8 0.42 0.15 1}
        {MIHN nfet_01v8 0.42 0.15 1} {MHD nfet_01v8 0.42 0.15 1}
        {MHN nfet_01v8 0.42 0.15 1}} $rings]
    row [+ $x 2.5] $y {{MHP pfet_01v8 0.42 0.15 1} {MIHP pfet_01v8 0.84 0.15 1}
        {MNP2 pfet_01v8 0.42 0.15 1} {MNP1 pfet_01v8 0.42 0.15 1}} $rings
    well {MHP MIHP MNP2 MNP1}
    # gan's gates, rings 1.6 short of MNN1's
    set x [row [- $x0 11.62] $y {{MGP2 pfet_01v8 0.42 0.15 1}
        {MGP1 pfet_01v8 0.42 0.15 1}} $rings]
    row [+ $x 2.5] $y {{MGN1 nfet_01v8 0.42 0.15 1} {MGN2 nfet_01v8 0.42 0.15 1}} $rings
    well {MGP2 MGP1}
    set all {MGP2 MGP1 MGN1 MGN2 MNN1 MNN2 MIHN MHD MHN MHP MIHP MNP2 MNP1}
    foreach n $all { padfill $n t }
    set ys [+ $y 2.8]
    set ygb [+ $y 2.2]
    set ygx [+ $y 1.6]
    set yh [- $y 1.6]
    set yhb [- $y 2.2]
    set yd [- $y 3.0]
    set yrg [- $y 3.6]
    set xg [/ [+ [rx MHN r] [rx MHP l]] 2.0]
    set xt [/ [+ [rx MGP1 r] [rx MGN1 l]] 2.0]
    set xr 44.95
    set xrb 44.2
    set ybr [- $y 2.8]
    set xa 44.45
    # rails over the rows, tied to each ring; vss from MISN's source, vdd from the rings of
    # MIA4 and MIB4
    set xv [- $x0 0.7]
    hw m1 [rx MGN1 l] [rx MHN r] $ys 0.3
    hw m1 [rx MHP l] [rx MNP1 r] $ys 0.3
    hw m1 [rx MGP2 l] [rx MGP1 r] $ys 0.3
    foreach n $all {
        vw m1 [ry $n t] $ys [+ [rx $n l] 0.35] 0.23
    }
    foreach {n i} {MNN2 1 MIHN 0 MHD 0 MIHP 1 MNP2 1 MNP1 1} {
        sv $n $i $y
        vw m2 $y $ys [sx $n $i] 0.26
        via1 [sx $n $i] $ys v
    }
    set yv 79.3
    vw m1 $yv $ys $xv 0.23
    via1 $xv $yv v
    hw m2 $xv [sx MISN 0] $yv 0.32
    vw m2 $yv 80.5 [sx MISN 0] 0.26
    vw m1 $ys [ry MIA4 b] [rx MNP1 r] 0.23
    vw m1 $ys [ry MIB4 b] [rx MGP1 r] 0.23
    # nx
    sv MNN1 1 $y; sv MNN2 0 $y
    hw m2 [sx MNN1 1] [sx MNN2 0] $y 0.26
    # hold: the inverter's drains to MHN's gate
    foreach {n i} {MIHN 1 MIHP 0} {
        sv $n $i $y
        vw m2 $y $yh [sx $n $i] 0.26
    }
    hw m2 [sx MIHN 1] [sx MIHP 0] $yh 0.32
    gv MHN b 0
    vw m2 [gy MHN b] $yh [fx MHN 0] 0.26
    # hold_b: the NAND's drains, the inverter's gates and those of MHD and MHP
    foreach {n i} {MNN1 0 MNP2 0 MNP1 0} {
        sv $n $i $y
        vw m2 $y $yhb [sx $n $i] 0.26
    }
    foreach n {MIHN MHD MHP MIHP} {
        vw m1 [gy $n b] $yhb [fx $n 0] 0.23
        via1 [fx $n 0] $yhb
    }
    hw m2 [sx MNN1 0] [sx MNP1 0] $yhb 0.32
    # range on MGP1 and MGN2
    foreach n {MGP1 MGN2} {
        vw m1 [gy $n b] $yh [fx $n 0] 0.23
        via1 [fx $n 0] $yh
    }
    hw m2 [fx MGP1 0] [fx MGN2 0] $yh 0.32
    via2 [fx MGN2 0] $yh
    hw m3 [fx MGN2 0] $xr $yh 0.4
    via3 $xr $yh
    # range_b on MGP2 and MGN1
    foreach n {MGP2 MGN1} {
        vw m1 [gy $n b] $yhb [fx $n 0] 0.23
        via1 [fx $n 0] $yhb
    }
    hw m2 [fx MGP2 0] [fx MGN1 0] $yhb 0.32
    via2 [fx MGN1 0] $yhb
    vw m3 $yhb $ybr [fx MGN1 0] 0.4
    hw m3 [fx MGN1 0] $xrb $ybr 0.4
    via3 $xrb $ybr
    # gax on MHD, MHN and MHP, up past isnk's and gan's lines, over to MEC in metal4 above pm
    sv MHD 1 $y
    foreach {n i} {MHN 0 MHP 1} {
        sv $n $i $y
        vw m2 $y $ygx [sx $n $i] 0.26
    }
    hw m2 [sx MHD 1] [sx MHN 0] $y 0.26
    hw m2 [sx MHN 0] [sx MHP 1] $ygx 0.32
    stack $xg $ygx 2 4
    vw m4 $ygx 89.3 $xg 0.4
    via3 $xg 89.3
    vw m3 89.3 $ch(gax) $xg 0.4
    via3 $xg $ch(gax)
    hw m4 $xg [fx MEC 0] $ch(gax) 0.4
    # ga on both gates' middle stripes, up to MIA4's output line
    sv MHN 1 $y; sv MHP 0 $y
    hw m2 [sx MHN 1] [sx MHP 0] $y 0.26
    via2 $xg $y
    sv MGP1 1 $y; sv MGN1 0 $y
    hw m2 [sx MGP1 1] [sx MGN1 0] $y 0.26
    via2 $xt $y
    hw m3 $xt $xa $y 0.4
    vw m3 $y [dv MIA4 cy] $xa 0.4
    via2 $xa [dv MIA4 cy]
    # gan on the inner stripes, up to metal4
    foreach {n i} {MGP2 1 MGP1 0 MGN1 1 MGN2 0} { sv $n $i $y }
    hw m2 [sx MGP2 1] [sx MGP1 0] $y 0.26
    hw m2 [sx MGN1 1] [sx MGN2 0] $y 0.26
    foreach {n i} {MGP2 1 MGN2 0} { vw m2 $y $ygx [sx $n $i] 0.26 }
    hw m2 [sx MGP2 1] [sx MGN2 0] $ygx 0.32
    stack $xt $ygx 2 4
    vw m4 $ygx $ch(gan) $xt 0.4
    hw m4 $xt [lindex $::C(A,5) 0] $ch(gan) 0.4
    # gb on the outer stripes, down from MIB4's output
    foreach {n i} {MGP2 0 MGN2 1} {
        sv $n $i $y
        vw m2 $y $ygb [sx $n $i] 0.26
    }
    hw m2 [sx MGP2 0] [sx MIB4 1] $ygb 0.32
    vw m2 $ygb [dv MIB4 cy] [sx MIB4 1] 0.26
    # dout from the left edge, range up from the switch row
    foreach {a b yl} [list MNN2 MNP2 $yd MNN1 MNP1 $yrg] {
        vw m1 [gy $a b] $yl [fx $a 0] 0.23
        vw m1 [gy $b b] $yl [fx $b 0] 0.23
    }
    hw m1 [fx MNN2 0] [fx MNP2 0] $yd 0.3
    hw m1 [fx MNN1 0] $xr $yrg 0.3
    set x [+ [fx MNN2 0] 0.6]
    via1 $x $yd
    hw m2 -5.5 $x $yd 0.32
    set ch(dout) $yd
    set yb [lindex $::sw_range 1]
    stack $xr $yb 1 4
    vw m4 $yb $yh $xr 0.4
    stack $xr $yrg 1 4
    # range_b from the inverter
    lassign $::sw_range_b x yb
    stack $x $yb 2 4
    hw m4 $x $xrb $yb 0.4
    vw m4 $yb $ybr $xrb 0.4
}

# ---------------------------------------------------------------- TOP CELL
proc pga_core {} {
    load pga_core
    box values 0 0 0 0
    getcell opamp child 0 0 parent 0 0
    select clear

    # bank beside the op-amp, its upper sn bar level with the op-amp's inn line
    set yinn $::op(inn)
    set ::spine_x 49.6
    set ::bx 123.5
    set ::by [- $yinn [* 1.5 $::pitch_y]]
    set ycap [uy -4]
    array set ::bus [list f [- $ycap 1.85] b [- $ycap 2.85] a [- $ycap 3.85]]
    set ::bus_x0 43.5
    set ::fb_x 200.0
    bank

    # sn: the spine joins the two bars and the op-amp's inn
    set ylo [+ [uy -2] 6.3]
    vw m5 $ylo $yinn $::spine_x 1.6
    hw m2 46.8 $::spine_x $yinn 0.32
    stack $::spine_x $yinn 2 5

    switches 45.0 -2.0

    # supplies: vss and vdd rails along the bottom, trunks up the left edge
    set yvss -8.0
    set yvdd -10.0
    set xvss -1.0
    set xvdd -3.0
    hw m3 $xvss [+ $::fb_x 2.0] $yvss 0.8
    hw m3 $xvdd [+ $::fb_x 2.0] $yvdd 0.8
    vw m3 $yvss [lindex $::op(vss) end] $xvss 0.8
    foreach y $::op(vss) {
        hw m2 $xvss 0.3 $y 0.32
        via2 $xvss $y
    }
    hw m2 $xvdd 0.3 $::op(vdd) 0.32
    via2 $xvdd $::op(vdd)
    # switch rails and the dummy ring
    lassign $::sw_vss x y
    via1 $x $y v
    vw m2 $y $yvss $x 0.26
    via2 $x $yvss v
    lassign $::sw_vdd x y
    via1 $x $y v
    vw m2 $y $yvdd $x 0.26
    via2 $x $yvdd v
    set y [+ [uy -4] 2.75]
    via2 [- $::bus_x0 0.15] $y
    vw m2 $yvss $y [- $::bus_x0 0.15] 0.26
    via2 [- $::bus_x0 0.15] $yvss v

    # op-amp pins out to the left edge
    foreach y [list $::op(out) $::op(inp) $::op(isnk)] {
        hw m2 -5.5 0.3 $y 0.32
    }

    # DC path, its feeds and the settle switch
    global ch
    array set ch {fb 101.0 gb 102.0 vcm 103.0 isnk 87.6 vdd 98.9 vcm_x -5.0 isnk_x -2.0
        vdd_x -3.0 s_y 87.1 sb_y 86.4 s_pin 78.0 gax 96.6 gan 90.7}
    dc_path
    settle_switch
    clamp
    hold_logic 21.82 84.0
    vw m3 $::op(inp) $ch(vcm) $ch(vcm_x) 0.4
    via2 $ch(vcm_x) $::op(inp)
    via3 $ch(vcm_x) $ch(vcm)
    vw m3 $::op(isnk) $ch(isnk) $ch(isnk_x) 0.4
    via2 $ch(isnk_x) $::op(isnk)
    vw m3 $yvdd $ch(vdd) $xvdd 0.8
    via2 $xvdd $ch(vdd)
    # fb up the bank's right side
    vw m3 $::bus(f) $ch(fb) $::fb_x 0.6
    via3 $::fb_x $ch(fb)

    # ports
    pin vdd m3 $xvdd 20.0
    pin vss m3 $xvss 10.0
    pin vdet m3 [+ $::bus_x0 0.5] $::bus(a)
    pin fb m3 [+ $::bus_x0 0.5] $::bus(f)
    pin range m1 {*}$::sw_range
    pin out m2 -5.3 $::op(out)
    pin vcm m2 -5.3 $::op(inp)
    pin isnk_amp m2 -5.3 $::op(isnk)
    pin settle m2 -5.3 $ch(s_pin)
    pin dout m2 -5.3 $ch(dout)
    save pga_core
}

# ---------------------------------------------------------------- BUILD
opamp
pga_core
writeall force
load opamp
gds write opamp.gds
load pga_core
gds write pga_core.gds
quit -noprompt
