# DDA with its feedback divider, drawn from the kit's device generators

# Sizes (W and L in um, nf as in xschem/dda.sch)
proc size {name model w l nf} { set ::size($name) [list $model $w $l $nf] }
size input  nfet_01v8_lvt 240 0.5 48 ;# M1 to M4, lvt for headroom at 0.81 V, gm/Id near 22 for noise
size tail   nfet_01v8     384 4   32 ;# MT1 MT2, 16 units at 160 uA
size foldp  pfet_01v8     40.5 1  27 ;# MPFP MPFN, fixed share, about half the fold
size cmshr  pfet_01v8_lvt 20.25 0.5 9 ;# MPCP MPCN, CM share, lvt so that vbcm keeps range at slow_cold
size casp   pfet_01v8     96  1   12 ;# MKPP MKPN, long for output resistance
size casn   nfet_01v8     12  0.5 2  ;# MKNP MKNN, NMOS cascode at 20 uA
size sink   nfet_01v8     48  4   4  ;# MSP MSN, branch sink, 2 units at 20 uA
size outld  pfet_01v8     36  1   9  ;# MPOP MPON, output load, 3 units
size outcas pfet_01v8     48  0.5 12 ;# MPOCP MPOCN, cascode against supply ripple
size outdrv nfet_01v8     16  0.5 4  ;# MNOP MNON, driver gm sets the second pole
size pdiode pfet_01v8     12  1   3  ;# MPB0 MPB3, bias diodes
size pfold  pfet_01v8     4.5 1   3  ;# MPB2, fold reference diode at Vdsat near 0.2 V
size pbias  pfet_01v8     36  1   9  ;# MPB1, three units into the NMOS diode
size ndiode nfet_01v8     72  4   6  ;# MNB1, NMOS diode at 30 uA
size nsink  nfet_01v8     24  4   2  ;# MNB2 MNB3, unit sinks
size cmdio  pfet_01v8_lvt 4.5 0.5 2  ;# MPD1, lvt CM diode at 20 uA, mirrored 4.5 times into the CM share
size cmload pfet_01v8     12  0.5 2  ;# MPD2, CM amplifier load
size cmcas  pfet_01v8     96  1   12 ;# MPD1C, drawn as MKPP so the diode sits at the fold node voltage
size cmin   nfet_01v8_lvt 16  1   2  ;# MC1 MC2, lvt for input range
size cmtail nfet_01v8     48  4   4  ;# MCT1 MCT2, 2 units
size rdiv   res_high_po_5p73 5.73 16   1 ;# R1 and R2 units, about 1.04 kohm
size rzero  res_high_po_5p73 5.73 52   1 ;# RZP RZN, about 3 kohm
size rbn    res_high_po_0p35 0.35 11.3 1 ;# RBN, NMOS cascode gate drop
size rbp    res_high_po_0p35 0.35 40   1 ;# RBP, PMOS cascode gate drop of about 0.39 V
size rdeg   res_high_po_0p35 0.35 30   1 ;# RDEG, about 34 kohm of degeneration
size cmill  cap_mim_m3_1 27.5 27.5 1 ;# CCP CCN, about 1.5 pF Miller
size cbias  cap_mim_m3_1 22 22 1 ;# CDP CDPC CDPR, about 1 pF to vdd
size cdeg   cap_mim_m3_1 16 16 1 ;# CDEG, CM loop lead

# R1 units a side
set r1_units 9

# Ports in the schematic's order
set ports {inp inn fbp fbn tapp tapn cm cmfb outp outn vcm ib vdd vss}

# Drawing helpers (um)
proc on_grid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc place {kind name x y params {turn 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$params
    select cell $name
    if {$turn} {
        rotate 90
        select cell $name
    }
    set b [box values]
    set cx [expr {($x - ([lindex $b 0] + [lindex $b 2]) / 2.0 / $::unit)}]
    set cy [expr {($y - ([lindex $b 1] + [lindex $b 3]) / 2.0 / $::unit)}]
    if {$cx > 0} { move e [on_grid $cx]um } elseif {$cx < 0} { move w [on_grid [expr {-$cx}]]um }
    if {$cy > 0} { move n [on_grid $cy]um } elseif {$cy < 0} { move s [on_grid [expr {-$cy}]]um }
    select clear
}

# A pin is a pad on a net that the channel reaches with a metal3 riser
set pins {}
proc pin {net layer x1 x2 y} { lappend ::pins [list $net $layer $x1 $x2 $y] }

# Obstacles on metal3 that risers keep clear of
set blocked {}

# Row of MOS segments on shared metal2 buses. Each segment is {gate source
# drain}. Source and drain buses run inside the diffusion at the given
# offsets, gate buses outside it, above (positive) or below (negative).
proc mos_row {prefix size fingers x0 y segments gap sdbus gatebus} {
    lassign $::size($size) model wt l nf
    set w [expr {double($wt) / $nf}]
    set pitch [expr {$l + 0.29}]
    set span [expr {$fingers * $pitch}]
    set x [expr {$x0 + $span / 2.0 + 0.2}]
    set ends {}
    set k 0
    foreach segment $segments {
        lassign $segment gate source drain
        place $model $prefix$k $x $y [list w $w l $l nf $fingers guard 0]
        for {set i 0} {$i <= $fingers} {incr i} {
            set cx [expr {$x + ($i - $fingers / 2.0) * $pitch}]
            set net [expr {$i % 2 ? $drain : $source}]
            set by [expr {$y + [dict get $sdbus $net]}]
            via via1 $cx $by
            dict lappend ends $net $cx
        }
        # gate pads joined, then a strap out to the gate bus
        set gy [dict get $gatebus $gate]
        set sign [expr {$gy > 0 ? 1 : -1}]
        set gx1 [expr {$x - $span / 2.0 + 0.145}]
        set gx2 [expr {$x + $span / 2.0 - 0.145}]
        set pad [expr {$w / 2.0 + 0.205}]
        rect metal1 $gx1 [expr {$y + $sign * $pad}] $gx2 [expr {$y + $sign * ($pad + 0.2)}]
        rect metal1 [expr {$x - 0.2}] [expr {$y + $sign * $pad}] [expr {$x + 0.2}] [expr {$y + $gy}]
        via via1 $x [expr {$y + $gy}]
        dict lappend ends g:$gate $x
        set x [expr {$x + $span + $gap}]
        incr k
    }
    # every bus runs the length of the row, so each has room for its riser
    set x1 $x0
    set x2 [expr {$x - $gap - $span / 2.0 + 0.2}]
    foreach {net xs} $ends {
        if {[string match g:* $net]} {
            set net [string range $net 2 end]
            set by [expr {$y + [dict get $gatebus $net]}]
        } else {
            set by [expr {$y + [dict get $sdbus $net]}]
        }
        rect metal2 $x1 [expr {$by - 0.2}] $x2 [expr {$by + 0.2}]
        pin $net metal2 [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $by
    }
    return [expr {$x - $gap - $span / 2.0 + 0.2}]
}

# Half the tallest finger among some sizes
proc half_height {args} {
    set most 0
    foreach name $args {
        lassign $::size($name) model wt l nf
        set most [expr {max($most, double($wt) / $nf / 2.0)}]
    }
    return $most
}

# One device as a row of one segment
proc mos {name size x0 y gate source drain} {
    lassign $::size($size) model wt l nf
    set w [expr {double($wt) / $nf}]
    set off [expr {$w / 2.0 - 0.45}]
    return [mos_row $name $size $nf $x0 $y [list [list $gate $source $drain]] 0 \
        [dict create $source $off $drain [expr {-$off}]] \
        [dict create $gate [expr {$w / 2.0 + 0.9}]]]
}

# Tap ring outside a box, with its metal1 pin on the side facing the channel
proc ring {kind x1 y1 x2 y2 net side} {
    set width 0.5
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    foreach {a b c d} [list $ox1 $oy1 $ox2 $y1  $ox1 $y2 $ox2 $oy2 \
                            $ox1 $oy1 $x1 $oy2  $x2 $oy1 $ox2 $oy2] {
        rect $diff $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    set inset 0.165
    foreach {a b c d} [list $ox1 $oy1 $ox2 $y1  $ox1 $y2 $ox2 $oy2 \
                            $ox1 $y1 $x1 $y2  $x2 $y1 $ox2 $y2] {
        rect $cont [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        rect mcon [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
    if {$kind eq "n"} { rect nwell [expr {$ox1 - 0.4}] [expr {$oy1 - 0.4}] [expr {$ox2 + 0.4}] [expr {$oy2 + 0.4}] }
    set py [expr {$side > 0 ? $y2 + $width / 2.0 : $y1 - $width / 2.0}]
    pin $net metal1 [expr {$x1 + 1}] [expr {$x2 - 1}] $py
}

# Poly resistor, terminal a on top and b below
proc resistor {name size x y a b} {
    lassign $::size($size) model wr l
    place $model $name $x $y [list l $l guard 0]
    set head [expr {($l - 0.16) / 2.0 + 1.08}]
    if {$wr > 1} {
        foreach net [list $a $b] hy [list [expr {$y + $head}] [expr {$y - $head}]] {
            if {[dict exists $::lanes $net]} {
                dict lappend ::links $net [list $x [expr {$hy + [dict get $::lanes $net]}]]
            } else {
                pin $net metal1 [expr {$x - 2.3}] [expr {$x + 2.3}] $hy
            }
        }
    } else {
        # narrow heads: the lower riser leaves from a stub beside the body
        pin $a metal1 $x $x [expr {$y + $head}]
        rect metal1 [expr {$x - 0.2}] [expr {$y - $head - 0.2}] [expr {$x + 2.2}] [expr {$y - $head + 0.2}]
        pin $b metal1 [expr {$x + 1.2}] [expr {$x + 2.0}] [expr {$y - $head}]
    }
}

# Poly resistor lying on its side, terminal a on the left
proc resistor_flat {name size x y a b} {
    lassign $::size($size) model wr l
    place $model $name $x $y [list l $l guard 0] 1
    set head [expr {($l - 0.16) / 2.0 + 1.08}]
    pin $a metal1 [expr {$x - $head - 0.6}] [expr {$x - $head + 0.6}] $y
    pin $b metal1 [expr {$x + $head - 0.6}] [expr {$x + $head + 0.6}] $y
}

# MIM capacitor, top plate led out to the left on metal4
proc mim {name size x y top bottom} {
    lassign $::size($size) model w l
    place $model $name $x $y [list w $w l $l]
    set hw [expr {$w / 2.0 + 0.93}]
    set hh [expr {$l / 2.0 + 0.2}]
    set x1 [expr {$x - $hw}]
    rect metal4 [expr {$x1 - 2.2}] [expr {$y - 0.5}] [expr {$x1 + 1.2}] [expr {$y + 0.5}]
    via via3 [expr {$x1 - 1.8}] $y
    pin $top metal3 [expr {$x1 - 1.8}] [expr {$x1 - 1.8}] $y
    set y1 [expr {$y - $hh}]
    rect metal3 [expr {$x1 + 1.5}] [expr {$y1 - 0.8}] [expr {$x + $hw - 1.5}] $y1
    pin $bottom metal3 [expr {$x1 + 1.7}] [expr {$x + $hw - 1.7}] [expr {$y1 - 0.6}]
    # other metal3 keeps 1.2 um from the bottom plate
    lappend ::blocked [list [expr {$x1 - 1.2}] [expr {$y1 - 2.0}] [expr {$x + $hw + 1.2}] [expr {$y + $hh + 1.2}] $bottom]
}

# Start
drc off
load dda
box 0 0 1um 1um
set unit [expr {[lindex [box values] 2] / 1.0}]

# Channel of metal4 tracks, one a net, between the PMOS rows above and the
# NMOS and resistor rows below
set nets [list {*}$ports tail1 tail2 foldp foldn o1p o1n sinkp sinkn op_c on_c \
    zp zn vbn vbnc vbpr vbpx vbpc vbcm vbcmd vbcmx cms1 cms2]
set pitch 0.8
set track_y0 0.8
set k 0
foreach net $nets {
    set track($net) [expr {$track_y0 + $k * $pitch}]
    incr k
}
set channel_top [expr {$track_y0 + $k * $pitch + 0.4}]

# Input pairs: four devices in one common-centroid row (ABCD DCBA ABCD DCBA),
# shorted dummies at both ends, on buses shared across the row
lassign $size(input) model wt l nf
set w [expr {double($wt) / $nf}]
if {$nf % 4} { error "input pair nf = $nf does not split into four segments" }
set segment_fingers [expr {$nf / 4}]
set device(A) {inp tail1 foldp}
set device(B) {inn tail1 foldn}
set device(C) {fbp tail2 foldn}
set device(D) {fbn tail2 foldp}
set segments [list {vss vss vss}]
foreach d [split ABCDDCBAABCDDCBA ""] { lappend segments $device($d) }
lappend segments {vss vss vss}
set h [expr {$w / 2.0}]
set step [expr {($w - 0.9) / 4.0}]
set sdbus [dict create tail1 [expr {$h - 0.45}] foldp [expr {$h - 0.45 - $step}] \
    vss 0 foldn [expr {-$h + 0.45 + $step}] tail2 [expr {-$h + 0.45}]]
set gatebus [dict create inp [expr {$h + 0.9}] inn [expr {$h + 1.7}] \
    vss [expr {$h + 2.5}] fbp [expr {-$h - 0.9}] fbn [expr {-$h - 1.7}]]
set row_y [expr {-6 - $h - 2.5}]
set row_x 3
set end [mos_row MI input $segment_fingers $row_x $row_y $segments 1.0 $sdbus $gatebus]
ring p [expr {$row_x - 1}] [expr {$row_y - $h - 2.3}] [expr {$end + 1}] [expr {$row_y + $h + 2.9}] vss 1
set input_bottom [expr {$row_y - $h - 4}]

# Tails: two rows, ABBA over BAAB
lassign $size(tail) model wt l nf
set w [expr {double($wt) / $nf}]
if {$nf % 4} { error "tail nf = $nf does not split into four segments" }
set segment_fingers [expr {$nf / 4}]
set h [expr {$w / 2.0}]
set sdbus [dict create vss [expr {$h - 0.45}] tail1 0 tail2 [expr {-$h + 0.45}]]
set gatebus [dict create vbn [expr {$h + 0.9}]]
set tail1_unit {vbn vss tail1}
set tail2_unit {vbn vss tail2}
set tail_x 10
set tail_top [expr {$input_bottom - 2}]
set y1 [expr {$tail_top - $h - 1.5}]
set end [mos_row MTA tail $segment_fingers $tail_x $y1 [list $tail1_unit $tail2_unit $tail2_unit $tail1_unit] 1.5 $sdbus $gatebus]
set y2 [expr {$y1 - $w - 3.5}]
mos_row MTB tail $segment_fingers $tail_x $y2 [list $tail2_unit $tail1_unit $tail1_unit $tail2_unit] 1.5 $sdbus $gatebus
ring p [expr {$tail_x - 1}] [expr {$y2 - $h - 1}] [expr {$end + 1}] [expr {$y1 + $h + 1.5}] vss 1
set tail_bottom [expr {$y2 - $h - 3}]

# NMOS row: cascodes, sinks, drivers, bias and CM amplifier
set h [half_height casn sink outdrv ndiode nsink cmtail cmin]
set y [expr {$tail_bottom - 3 - $h}]
set x 2
set x [mos MKNP casn $x $y vbnc sinkp o1p]
set x [mos MSP sink [expr {$x + 2}] $y vbn vss sinkp]
set x [mos MNOP outdrv [expr {$x + 2}] $y o1p vss outp]
set x [mos MNB1 ndiode [expr {$x + 2}] $y vbn vss vbn]
set x [mos MNB2 nsink [expr {$x + 2}] $y vbn vss vbpr]
set x [mos MCT1 cmtail [expr {$x + 2}] $y vbn vss cms1]
set x [mos MC1 cmin [expr {$x + 2}] $y cmfb cms1 vbcm]
set x [mos MC2 cmin [expr {$x + 2}] $y vcm cms2 vbcmx]
set x [mos MCT2 cmtail [expr {$x + 2}] $y vbn vss cms2]
set x [mos MNB3 nsink [expr {$x + 2}] $y vbn vss vbpc]
set x [mos MNON outdrv [expr {$x + 2}] $y o1n vss outn]
set x [mos MSN sink [expr {$x + 2}] $y vbn vss sinkn]
set x [mos MKNN casn [expr {$x + 2}] $y vbnc sinkn o1n]
ring p 1 [expr {$y - $h - 1.5}] [expr {$x + 1}] [expr {$y + $h + 1.5}] vss 1
set nrow_bottom [expr {$y - $h - 4}]

# Resistors: the divider interdigitated P and N with dummies at both ends,
# then the bias, degeneration and zero resistors
lassign $size(rdiv) model wr l
set divider_y [expr {$nrow_bottom - 1.5 - ($l - 0.16) / 2.0 - 2.2}]
set order {dummy}
set middle [expr {($r1_units + 1) / 2}]
for {set k 1} {$k <= $middle} {incr k} { lappend order P$k; if {$k < $middle} { lappend order N$k } }
lappend order R2P R2N
for {set k $middle} {$k <= $r1_units} {incr k} { if {$k > $middle} { lappend order P$k }; lappend order N$k }
lappend order dummy
# Inner nodes of the two chains join on metal2 lanes across the heads, the
# P lane above the N lane, so each unit is turned over from the one before
set lanes {}
set links {}
for {set k 1} {$k < $r1_units} {incr k} {
    dict set lanes rp$k 0.65
    dict set lanes rn$k -0.65
}
set x 4
set dummies 0
foreach item $order {
    switch -glob $item {
        dummy { resistor RDUM$dummies rdiv $x $divider_y vss vss; incr dummies }
        R2P   { resistor R2P rdiv $x $divider_y tapp cm }
        R2N   { resistor R2N rdiv $x $divider_y cm tapn }
        P* {
            set k [string range $item 1 end]
            set a [expr {$k == 1 ? "outp" : "rp[expr {$k - 1}]"}]
            set b [expr {$k == $r1_units ? "tapp" : "rp$k"}]
            if {$k % 2} { resistor R1P$k rdiv $x $divider_y $a $b } else { resistor R1P$k rdiv $x $divider_y $b $a }
        }
        N* {
            set k [string range $item 1 end]
            set a [expr {$k == 1 ? "outn" : "rn[expr {$k - 1}]"}]
            set b [expr {$k == $r1_units ? "tapn" : "rn$k"}]
            if {$k % 2} { resistor R1N$k rdiv $x $divider_y $a $b } else { resistor R1N$k rdiv $x $divider_y $b $a }
        }
    }
    set x [expr {$x + $wr + 1.8}]
}
foreach {net ends} $links {
    lassign [lindex $ends 0] xa ya
    lassign [lindex $ends 1] xb
    via via1 $xa $ya
    via via1 $xb $ya
    rect metal2 [expr {min($xa, $xb) - 0.2}] [expr {$ya - 0.2}] [expr {max($xa, $xb) + 0.2}] [expr {$ya + 0.2}]
}

# PMOS row next to the channel: fold sources, CM share and cascodes,
# mirrored about the middle
set h [half_height foldp cmshr casp]
set y [expr {$channel_top + 4 + $h + 0.5}]
set x 2
set x [mos MPFP foldp $x $y vbpr vdd foldp]
set x [mos MPCP cmshr [expr {$x + 2}] $y vbcm vdd foldp]
set x [mos MKPP casp [expr {$x + 2}] $y vbpc foldp o1p]
set x [mos MKPN casp [expr {$x + 4}] $y vbpc foldn o1n]
set x [mos MPCN cmshr [expr {$x + 2}] $y vbcm vdd foldn]
set x [mos MPFN foldp [expr {$x + 2}] $y vbpr vdd foldn]
ring n 1 [expr {$y - $h - 1.5}] [expr {$x + 1}] [expr {$y + $h + 2}] vdd -1
set prow_top [expr {$y + $h + 4}]
set prow_end $x

# PMOS row: output stage, bias diodes and CM amplifier loads
set h [half_height outld outcas pdiode pfold pbias cmdio cmload cmcas]
set y [expr {$prow_top + 3 + $h + 0.5}]
set x 2
set x [mos MPOP outld $x $y ib vdd op_c]
set x [mos MPOCP outcas [expr {$x + 2}] $y vbpc op_c outp]
set x [mos MPB0 pdiode [expr {$x + 2}] $y ib vdd ib]
set x [mos MPB1 pbias [expr {$x + 2}] $y ib vdd vbnc]
set x [mos MPB2 pfold [expr {$x + 2}] $y vbpr vdd vbpr]
set x [mos MPB3 pdiode [expr {$x + 2}] $y vbpx vdd vbpx]
set x [mos MPD1 cmdio [expr {$x + 2}] $y vbcm vdd vbcmd]
set x [mos MPD1C cmcas [expr {$x + 2}] $y vbpc vbcmd vbcm]
set x [mos MPD2 cmload [expr {$x + 2}] $y vbcmx vdd vbcmx]
set x [mos MPOCN outcas [expr {$x + 2}] $y vbpc on_c outn]
set x [mos MPON outld [expr {$x + 2}] $y ib vdd on_c]
ring n 1 [expr {$y - $h - 1.5}] [expr {$x + 1}] [expr {$y + $h + 2}] vdd -1
set top [expr {$y + $h + 4}]
set prow_end [expr {max($x, $prow_end)}]

# Bias, degeneration and zero resistors on their sides right of the PMOS
# rows, each 1.5 um right of the one below so that no two heads line up
set x [expr {$prow_end + 6 + [lindex $size(rzero) 2] / 2.0 + 2.2}]
set y [expr {$channel_top + 3}]
foreach {name sz a b} {RBN rbn vbnc vbn RBP rbp vbpx vbpc RDEG rdeg cms1 cms2 \
                      RZN rzero o1n zn RZP rzero o1p zp} {
    lassign $size($sz) model wr l
    set y [expr {$y + $wr / 2.0}]
    resistor_flat $name $sz $x $y $a $b
    set y [expr {$y + $wr / 2.0 + 2.6}]
    set x [expr {$x + 1.5}]
}
set top [expr {max($top, $y)}]

# MIM capacitors above, the Miller pair in the middle
set cy [expr {$top + 2.5 + max([lindex $size(cmill) 2], [lindex $size(cbias) 2]) / 2.0}]
set x 16
foreach {name sz top_net bottom_net} {CDP cbias vdd ib CDPC cbias vdd vbpc CCP cmill outp zp \
                      CCN cmill outn zn CDPR cbias vdd vbpr CDEG cdeg cms1 cms2} {
    lassign $size($sz) model w l
    mim $name $sz [expr {$x + $w / 2.0 + 1}] $cy $top_net $bottom_net
    set x [expr {$x + $w + 6}]
}

# Risers: each pin gets a metal3 riser to its track, at the first free place
# within its pad, narrowest pads first
proc clear {net x1 y1 x2 y2} {
    foreach b $::blocked {
        lassign $b a c d e owner
        if {$owner eq $net} continue
        if {$x1 < $d + 0.3 && $x2 > $a - 0.3 && $y1 < $e + 0.3 && $y2 > $c - 0.3} { return 0 }
    }
    return 1
}
set order {}
foreach p $pins {
    lassign $p net layer x1 x2 y
    lappend order [list [expr {$x2 - $x1}] $p]
}
foreach item [lsort -real -index 0 $order] {
    lassign [lindex $item 1] net layer x1 x2 y
    set ty $track($net)
    set lo [expr {min($y, $ty) - 0.2}]
    set hi [expr {max($y, $ty) + 0.2}]
    set mid [on_grid [expr {($x1 + $x2) / 2.0}]]
    set found ""
    for {set i 0} {$i <= 400} {incr i} {
        foreach x [list [expr {$mid + $i * 0.05}] [expr {$mid - $i * 0.05}]] {
            if {$x < $x1 - 0.001 || $x > $x2 + 0.001} continue
            if {[clear $net [expr {$x - 0.2}] $lo [expr {$x + 0.2}] $hi]} { set found $x; break }
        }
        if {$found ne ""} break
    }
    if {$found eq ""} {
        # name what stands in the way before giving up
        foreach b $blocked {
            lassign $b a c d e owner
            if {$a < $x2 + 0.5 && $d > $x1 - 0.5} { puts "in the way: $b" }
        }
        error "no room for a riser of $net at $x1..$x2, $y"
    }
    set x $found
    if {$layer eq "metal1"} { via via1 $x $y }
    if {$layer ne "metal3"} { via via2 $x $y }
    rect metal3 [expr {$x - 0.2}] $lo [expr {$x + 0.2}] $hi
    via via3 $x $ty
    lappend blocked [list [expr {$x - 0.2}] $lo [expr {$x + 0.2}] $hi $net]
    dict lappend reach $net $x
}
foreach {net xs} $reach {
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {max([lindex $xs end] + 0.2, $x1 + 0.8)}]
    rect metal4 $x1 [expr {$track($net) - 0.2}] $x2 [expr {$track($net) + 0.2}]
}

# Port labels on the tracks
set index 1
foreach net $ports {
    set xs [lsort -real [dict get $reach $net]]
    set x [lindex $xs 0]
    box [on_grid [expr {$x - 0.2}]]um [on_grid [expr {$track($net) - 0.2}]]um \
        [on_grid [expr {$x + 0.2}]]um [on_grid [expr {$track($net) + 0.2}]]um
    label $net c metal4
    port make $index
    incr index
}

# Out
select top cell
file mkdir build/layout
gds write build/layout/dda.gds
quit -noprompt
