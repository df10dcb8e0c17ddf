# Sulwick pga_core layout; writes build/layout/pga_core.gds, opamp.gds and the .mag files.

namespace path ::tcl::mathop
set outdir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir
foreach f [glob -nocomplain -directory $outdir *.mag *.gds] { file delete $f }
cd $outdir
snap internal
drc off

# ---------------------------------------------------------------- drawing primitives
# Coordinates are microns; Magic's internal unit here is 5 nm.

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

# ---------------------------------------------------------------- generated devices
# mos places a kit transistor with its guard ring centred on (cx, cy). The ring's
# centre line lies nf*(l+0.29)/2 + 0.57 from the centre sideways and w/2 + 0.785
# (nfet) or w/2 + 0.83 (pfet) up and down, so rings of neighbours can share a side.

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
# a row of transistors from x0 to the right, rings 0.6 apart (abutted rings of
# unequal height make overlapping contacts that Magic refuses)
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

# a MiM capacitor whose plate (capm) has its lower left corner at (x, y); the bottom
# plate (metal3) reaches 0.2 past it and 1.66 on the right, where the generator puts a
# via3 strip up to a metal4 tab of the bottom plate
proc mim {name w x y} {
    box values [u [- $x 0.2]] [u [- $y 0.2]] [u [- $x 0.2]] [u [- $y 0.2]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    select clear
}

# ---------------------------------------------------------------- op-amp
# Tiers from the bottom: Miller capacitor, second stage and follower, mirror load,
# input pair in its own well (on tail), pMOS sources. Metal2 runs along the rows,
# metal3 between them. Pins sit on the left edge, inn on the right (towards the bank).

proc opamp {} {
    load opamp
    # Miller capacitor: top plate nz, bottom plate o2
    mim XCC 19 1.5 1.0

    # second stage, follower and replica (row B)
    set yb 26.5
    set x [row 1.0 $yb {{MSF nfet_01v8 7 4 2} {MNR nfet_01v8 4 4 1}}]
    row [+ $x 1.5] $yb {{MF nfet_01v8_lvt 5 0.5 2} {MZ nfet_01v8_lvt 2.5 1 1}
        {MZR nfet_01v8_lvt 4 1 1} {M6R nfet_01v8_lvt 3 4 1}}

    # mirror load M3 (a) and M4 (b) as a b b a with dummies, and M6 (row A)
    set ya 35.6
    set ml {}
    foreach n {MLD1 MLA1 MLB1 MLB2 MLA2 MLD2} { lappend ml [list $n nfet_01v8_lvt 2 4 1] }
    row 1.0 $ya [concat {{M6 nfet_01v8_lvt 4 4 2}} $ml]

    # input pair M1 (a, inn) and M2 (b, inp) as a b b a with dummies, n-well on tail
    set yp 46.7
    row 1.0 $yp {{MPD1 pfet_01v8_lvt 10 3 1} {MPA1 pfet_01v8_lvt 10 3 2}
        {MPB1 pfet_01v8_lvt 10 3 2} {MPB2 pfet_01v8_lvt 10 3 2}
        {MPA2 pfet_01v8_lvt 10 3 2} {MPD2 pfet_01v8_lvt 10 3 1}}

    # pMOS sources on isnk_amp (top row)
    set yt 57.5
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
    set yvs [- $ya 0.55]
    set yml $ya
    hw m2 0.3 [sx MLD2 1] $yvs 0.32
    foreach n {MLD1 MLD2} {
        sv $n 0 $yvs; sv $n 1 $yvs
        gv $n b 0
        vw m2 [gy $n b] $yvs [fx $n 0] 0.26
    }
    foreach n {MLA1 MLB1 MLB2 MLA2} { sv $n 0 $yvs; gv $n t 0 }
    # nd: the four gates and the a drains
    set ygn [gy MLA1 t]
    hw m2 [fx MLA1 0] [sx MLA2 1] $ygn 0.32
    foreach n {MLA1 MLA2} {
        sv $n 1 [+ $ya 0.55]
        vw m2 [+ $ya 0.55] $ygn [sx $n 1] 0.26
    }
    # n1: the b drains
    sv MLB1 1 $yml; sv MLB2 1 $yml
    hw m2 24.0 [sx MLB2 1] $yml 0.32
    # M6: sources vss, drain o2, gate n1
    sv M6 0 $yvs; sv M6 2 $yvs
    sv M6 1 [+ $ya 1.0]
    hw m2 [sx M6 1] [sx M7 1] [+ $ya 1.0] 0.32
    gbar M6 t; gv M6 t 0; gv M6 t 1
    hw m2 [fx M6 0] 24.0 [gy M6 t] 0.32
    rv M6 b [fx M6 0]
    vw m2 [ry M6 b] $yvs [fx M6 0] 0.26
    rv MLD2 b [fx MLD2 0]
    vw m2 [ry MLD2 b] [gy MLD2 b] [fx MLD2 0] 0.26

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
    # Rz (MZ): gate vgz, stripe 0 nz, stripe 1 n1; its replica MZR and M6R
    gv MZ t 0
    set yvg [gy MZR t]
    vw m2 [gy MZ t] $yvg [fx MZ 0] 0.26
    hw m2 [sx MPZ 1] [fx MZR 0] $yvg 0.32
    gv MZR t 0
    sv MZR 0 $yl3
    vw m2 $yl3 $yvg [sx MZR 0] 0.26
    sv MZ 1 $yb
    hw m2 [sx MZ 1] 24.0 $yb 0.32
    sv MZR 1 $yl1; sv M6R 1 $yl1
    hw m2 [sx MZR 1] [sx M6R 1] $yl1 0.32
    gv M6R t 0
    vw m2 $yl1 [gy M6R t] [fx M6R 0] 0.26
    sv M6R 0 $yl3; rv M6R t [sx M6R 0]
    vw m2 $yl3 [ry M6R t] [sx M6R 0] 0.26
    sv MZ 0 $yl3
    # ring ties of the second stage row to a vss line under it
    set yvb 21.5
    hw m2 0.3 [fx M6R 0] $yvb 0.32
    foreach n {MSF MNR MF M6R} {
        rv $n b [fx $n 0]
        vw m2 $yvb [ry $n b] [fx $n 0] 0.26
    }

    # ---- metal3 between the rows
    # o2: M7 drains, M6 drain, MF gates, into Cc's bottom plate; it passes the pair
    # row over the dummy, since o2 over M1's gate closes a loop that the loop-gain
    # bench does not break (0.65 fF there cost 4.5 dB of its loop gain at 100 Hz)
    set x [sx M7 1]
    vw m3 20.0 $yd $x 0.4
    foreach y [list $yd [+ $ya 1.0] [gy MF t]] { via2 $x $y }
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
    vw m3 $yb $yn1 24.0 0.4
    foreach y [list $yn1 $yml [gy M6 t] $yb] { via2 24.0 $y }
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
    # vss: the three vss lines joined at the left edge
    vw m3 $yvb $yvs 0.6 0.4
    foreach y [list $yvb $yl1 $yvs] { via2 0.6 $y }

    # ---- pins, and their levels for the top cell
    array set ::op [list vdd $yvdd isnk $ygl inp [gy MPB1 b] inn [gy MPA1 t] out $yl3 \
        vss [list $yvb $yl1 $yvs]]
    pin vdd m2 0.4 $yvdd
    pin isnk_amp m2 0.4 $ygl
    pin inp m2 0.4 [gy MPB1 b]
    pin out m2 0.4 $yl3
    pin vss m3 0.6 30.0
    pin inn m2 46.8 [gy MPA1 t]
    save opamp
}

# ---------------------------------------------------------------- capacitor bank
# 15 x 7 units of 5.5 x 5.5 um inside a ring of dummies (17 x 9 in all). Column c runs
# -8..8 and row g -4..4 from the bank's centre (bx, by). Group A (vdet) 85, B (nb) 15
# and F (fb) 2 units; the three spare core places are dummies too. B and F are point
# symmetric about the centre and the spares sum to zero, so the centroids of A, B and F
# all fall on the centre.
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

# ---------------------------------------------------------------- range switches
# Transmission gates nb-vdet (range) and nb-fb (range_b) with the range inverter, in one
# row under the buses: sources and drains go up to the buses in metal2, gates down to
# the range (metal1) and range_b (metal2) lines. Gate contacts only at the bottom.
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
}

# ---------------------------------------------------------------- tap rings and drops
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

# ---------------------------------------------------------------- DC path
# Under review: sizes and count may change, so it is drawn apart from the rest.
# One deep n-well holds two isolated p-wells split by an n-well strip: pocket A on vcm
# (MRA, MEA1-3, MSA) and pocket B on fb (MRB, MEB1-3); MSP sits in the strip. The
# pMOS stacks MIA and MIB share the n-well ring's vdd well on the left. Wiring above the
# deep n-well runs in metal4 lines (one per net) with metal3 drops.
proc dc_path {} {
    global ch
    # pMOS current sources on isnk_amp, four in series each
    set rows {95.5 92.82 90.14 87.46}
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
    r nwell 0.5 85.8 53.0 97.8
    hw m3 $ch(isnk_x) 33.745 $ch(isnk) 0.4
    hw m2 $ch(vdd_x) 53.0 $ch(vdd) 0.32

    # deep n-well, its n-well ring and the strip between the pockets
    set dx0 52.5; set dx1 129.1; set dy0 78.0; set dy1 98.0
    r dnwell $dx0 $dy0 $dx1 $dy1
    r nwell [- $dx0 0.5] [- $dy0 0.5] [+ $dx1 0.5] [+ $dy0 1.5]
    r nwell [- $dx0 0.5] [- $dy1 1.5] [+ $dx1 0.5] [+ $dy1 0.5]
    r nwell [- $dx0 0.5] [- $dy0 0.5] [+ $dx0 1.5] [+ $dy1 0.5]
    r nwell [- $dx1 1.5] [- $dy0 0.5] [+ $dx1 0.5] [+ $dy1 0.5]
    r nwell 88.3 $dy0 93.3 $dy1
    tapring n [+ $dx0 0.5] [+ $dy0 0.5] [- $dx1 0.5] [- $dy1 0.5]
    via1 [+ $dx0 0.5] $ch(vdd) v

    # pocket A: MSA over the MEA stack on the left, MRA on the right
    mos MSA nfet_01v8 0.42 0.15 1 55.99 94.275
    foreach n {MEA1 MEA2 MEA3 MEB1 MEB2 MEB3} y {91.685 89.095 86.505 91.685 89.095 86.505} \
        x {60.915 60.915 60.915 100.215 100.215 100.215} {
        mos $n nfet_01v8 0.42 10 1 $x $y
    }
    mos MRA nfet_01v8 13 2 8 77.36 87.985
    mos MRB nfet_01v8 13 2 8 116.66 87.985
    padfill MSA b

    foreach s {A B} {
        set e1 ME${s}1; set e2 ME${s}2; set e3 ME${s}3; set m MR$s
        set cx [dv $e1 cx]
        # the stack: stripe 0 of the first is the input, stripe 1 of the last the output
        foreach {n1 n2 i} [list $e1 $e2 1 $e2 $e3 0] {
            sv $n1 $i [dv $n1 cy]; sv $n2 $i [dv $n2 cy]
            vw m2 [dv $n1 cy] [dv $n2 cy] [sx $n1 $i] 0.26
        }
        sv $e1 0 [dv $e1 cy]
        sv $e3 1 [dv $e3 cy]
        # gates of the stack and of the diode
        foreach n [list $e1 $e2 $e3] { gv $n t 0 }
        vw m2 [gy $e3 t] [gy $e1 t] $cx 0.26
        gbar $m t
        for {set j 0} {$j < 8} {incr j} { gv $m t $j }
        hw m2 [fx $m 0] [fx $m 7] [gy $m t] 0.32
        set ys [- [dv $m cy] 3.0]
        set yd [+ [dv $m cy] 3.0]
        for {set i 0} {$i <= 8} {incr i} { sv $m $i [expr {$i % 2 ? $yd : $ys}] }
        hw m2 [sx $m 0] [sx $m 8] $ys 0.32
        hw m2 [sx $m 1] [sx $m 7] $yd 0.32
        vw m2 $yd [gy $m t] [sx $m 1] 0.26
        via2 $cx [gy $e1 t]
        hw m3 $cx [sx $m 1] [gy $e1 t] 0.4
        via2 [sx $m 1] [gy $e1 t]
        # rings on the pocket's body: the stack's rings down a column to the source line
        set xr [- $cx 3.0]
        foreach n [list $e1 $e2 $e3] { rv $n t $xr; rv $n b $xr }
        vw m2 $ys [ry $e1 t] $xr 0.26
        hw m2 $xr [sx $m 0] $ys 0.32
        rv $m b [fx $m 0]
        vw m2 [ry $m b] $ys [fx $m 0] 0.26
    }
    # MEB3's output on fb
    vw m2 [dv MEB3 cy] [- [dv MRB cy] 3.0] [sx MEB3 1] 0.26

    # sn: the spine up to MEA1's input and MSA's drain
    set xsn [sx MEA1 0]
    sv MSA 0 [dv MSA cy]
    vw m2 [dv MEA1 cy] [dv MSA cy] $xsn 0.26
    vw m5 [gy MPA1 t] 93.0 $::spine_x 1.6
    hw m5 $::spine_x $xsn 93.0 1.6
    stack $xsn 93.0 2 5
    # MSA: ring on MEA1's, source ms, gate settle
    r m1 56.3 [ry MEA1 t] 56.6 [ry MSA b]
    sv MSA 1 [dv MSA cy]
    hw m2 [sx MSA 1] 57.05 [dv MSA cy] 0.32
    via2 57.05 [dv MSA cy]
    vw m3 [dv MSA cy] $ch(ms) 57.05 0.4
    via3 57.05 $ch(ms)
    gv MSA t 0
    via2 [fx MSA 0] [gy MSA t]
    vw m3 [gy MSA t] $ch(settle) [fx MSA 0] 0.4
    via3 [fx MSA 0] $ch(settle)
    # ga from MIA4, gb from MIB4
    via2 [sx MIA4 1] [dv MIA4 cy]
    hw m3 [sx MIA4 1] [dv MEA1 cx] [dv MIA4 cy] 0.4
    via2 [dv MEA1 cx] [dv MIA4 cy]
    via2 [sx MIB4 1] [dv MIB4 cy]
    vw m3 [dv MIB4 cy] $ch(gb) [sx MIB4 1] 0.4
    via3 [sx MIB4 1] $ch(gb)
    drop [sx MRB 1] $ch(gb) [gy MEB1 t]
    # vcm onto pocket A's ring column
    drop [- [dv MEA1 cx] 3.0] $ch(vcm) [ry MEA1 t]
    # pm from MEA3 to MEB1, under MRA
    via2 [sx MEA3 1] [dv MEA3 cy]
    vw m3 82.0 [dv MEA3 cy] [sx MEA3 1] 0.4
    hw m3 [sx MEA3 1] [sx MEB1 0] 82.0 0.4
    vw m3 82.0 [dv MEB1 cy] [sx MEB1 0] 0.4
    via2 [sx MEB1 0] [dv MEB1 cy]

    # MSP in the strip: ms to fb, gate settle_b
    mos MSP pfet_01v8_lvt 0.84 0.35 1 90.8 93.0
    padfill MSP b
    sv MSP 0 93.0; sv MSP 1 93.0
    hw m2 89.0 [sx MSP 0] 93.0 0.32
    drop 89.0 $ch(ms) 93.0
    hw m2 [sx MSP 1] 92.3 93.0 0.32
    drop 92.3 $ch(fb) 93.0
    gv MSP t 0
    drop [fx MSP 0] $ch(settleb) [gy MSP t]
    # fb onto pocket B's source line
    drop 126.2 $ch(fb) [- [dv MRB cy] 3.0]
    hw m2 [sx MRB 8] 126.2 [- [dv MRB cy] 3.0] 0.32

    # metal4 lines
    hw m4 57.05 89.0 $ch(ms) 0.4
    hw m4 92.3 $::fb_x $ch(fb) 0.4
    hw m4 [sx MIB4 1] [sx MRB 1] $ch(gb) 0.4
    hw m4 $ch(vcm_x) [- [dv MEA1 cx] 3.0] $ch(vcm) 0.4
    hw m4 [fx MSA 0] $ch(settle_x) $ch(settle) 0.4
    hw m4 [fx MSP 0] $ch(settleb_x) $ch(settleb) 0.4
}

# ---------------------------------------------------------------- settle inverter
# Right of the deep n-well; MISP's well joins the ring's well
proc settle_inverter {} {
    global ch
    mos MISP pfet_01v8 0.84 0.15 1 130.79 93.0
    mos MISN nfet_01v8 0.42 0.15 1 133.64 93.0
    r nwell 129.0 [- 93.0 1.515] 131.8 [+ 93.0 1.515]
    padfill MISP t; padfill MISN t
    # vdd from the deep n-well's tap ring, vss from the bank's dummy ring below
    hw m1 128.6 [rx MISP r] [ry MISP t] 0.23
    sv MISP 0 93.26
    vw m2 93.26 [ry MISP t] [sx MISP 0] 0.26
    rv MISP t [sx MISP 0]
    sv MISN 0 93.0
    vw m2 93.0 [ry MISN t] [sx MISN 0] 0.26
    rv MISN t [sx MISN 0]
    set x [- [rx MISN r] 0.15]
    rv MISN b $x
    via2 $x [ry MISN b]
    vw m3 [ry MISN b] [+ [uy 4] 3.0] $x 0.4
    # output settle_b over the rings, input settle under them
    set yo 95.0
    set yi 90.7
    sv MISP 1 92.74
    vw m2 92.74 $yo [sx MISP 1] 0.26
    sv MISN 1 93.0
    vw m2 93.0 $yo [sx MISN 1] 0.26
    hw m2 [sx MISP 1] [sx MISN 1] $yo 0.26
    via2 $ch(settleb_x) $yo
    vw m3 $yo $ch(settleb) $ch(settleb_x) 0.4
    via3 $ch(settleb_x) $ch(settleb)
    gv MISP b 0; gv MISN b 0
    vw m2 [gy MISP b] $yi [fx MISP 0] 0.26
    vw m2 [gy MISN b] $yi [fx MISN 0] 0.26
    hw m2 [fx MISP 0] [fx MISN 0] $yi 0.26
    via2 132.4 $yi
    vw m3 $yi $ch(settle) 132.4 0.4
    via3 132.4 $ch(settle)
}

# ---------------------------------------------------------------- top cell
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
    set ::bus_x0 26.5
    set ::fb_x 200.0
    bank

    # sn: the spine joins the two bars and the op-amp's inn
    set ylo [+ [uy -2] 6.3]
    vw m5 $ylo $yinn $::spine_x 1.6
    hw m2 46.8 $::spine_x $yinn 0.32
    stack $::spine_x $yinn 2 5

    switches 28.0 -2.0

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

    # lines over the DC path (metal4) and its feeds up the left edge
    global ch
    array set ch {ms 99.0 fb 100.0 settleb 101.0 settle 102.0 gb 103.0 vcm 104.0
        isnk 86.0 vdd 97.3 vcm_x -5.0 isnk_x -2.0 vdd_x -3.0 settle_x 137.0 settleb_x 131.5}
    dc_path
    settle_inverter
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
    pin settle m4 [- $ch(settle_x) 0.3] $ch(settle)
    save pga_core
}

# ---------------------------------------------------------------- build
opamp
pga_core
writeall force
load opamp
gds write opamp.gds
load pga_core
gds write pga_core.gds
quit -noprompt
