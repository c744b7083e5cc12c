# Layout of the sampler cell, drawn in Magic with the kit's device generators

source build/sampler/sizes.tcl

proc size {key} {
    if {![info exists ::size($key)]} { error "build/sampler/sizes.tcl gives no $key" }
    return $::size($key)
}

# Rules and pitches (um)
array set ::rule {
    tap        0.26
    dev_gap    0.34
    side       0.34
    group_gap  0.6
    well_gap   1.3
    pitch      0.50
    track      0.32
    cap_gap    1.2
    stack_drop 2.3
}

proc iu {um} { expr {round($um * $::unit)} }
proc snap5 {um} { expr {round($um * 200.0) / 200.0} }

# Deferred geometry
# Shapes, cells and pins are kept per frame (N row, P row, cap array, absolute)
# and painted once the channel is routed and the heights of the rows are known.
set ::shapes {}
set ::insts {}
set ::pins {}
set ::xform {1 0}

proc tx {x} {
    lassign $::xform scale offset
    expr {$scale * $x + $offset}
}

proc shape {frame layer x1 y1 x2 y2} {
    set a [tx $x1]
    set b [tx $x2]
    lappend ::shapes [list $frame $layer [expr {min($a, $b)}] [expr {min($y1, $y2)}] \
            [expr {max($a, $b)}] [expr {max($y1, $y2)}]]
}

proc box_shape {frame layer x y w h} {
    shape $frame $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
            [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc place {frame cell x y {flip 0}} {
    if {[lindex $::xform 0] < 0} { set flip [expr {!$flip}] }
    lappend ::insts [list $frame $cell [expr {$flip ? "h" : "0"}] [tx $x] $y]
}

proc pin {frame net x y layer side} {
    lappend ::pins [dict create frame $frame net $net x [snap5 [tx $x]] y $y layer $layer side $side]
}

proc mirrored {scale body} {
    set saved $::xform
    set ::xform [list $scale 0]
    uplevel 1 $body
    set ::xform $saved
}

proc frame_extent {frame} {
    set x1 1e9
    set y1 1e9
    set x2 -1e9
    set y2 -1e9
    foreach s $::shapes {
        lassign $s f layer a b c d
        if {$f ne $frame} continue
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

# Via stacks
set ::layers {li m1 m2 m3 m4 m5}
set ::vias {mcon via1 via2 via3 via4}
set ::via_size {0.17 0.26 0.28 0.32 1.18}
set ::pad_below {{0.17 0.33} {0.32 0.32} {0.38 0.38} {0.5 0.5} {1.3 1.3}}
set ::pad_above {{0.32 0.32} {0.32 0.32} {0.5 0.5} {0.42 0.42} {1.6 1.6}}

proc stack {frame x y from to} {
    set a [lsearch $::layers $from]
    set b [lsearch $::layers $to]
    if {$a > $b} { lassign [list $a $b] b a }
    for {set k $a} {$k < $b} {incr k} {
        set size [lindex $::via_size $k]
        box_shape $frame [lindex $::vias $k] $x $y $size $size
        box_shape $frame [lindex $::layers $k] $x $y {*}[lindex $::pad_below $k]
        box_shape $frame [lindex $::layers [expr {$k + 1}]] $x $y {*}[lindex $::pad_above $k]
    }
}

# Transistors
# The kit's generator centres a device's whole bounding box, one-sided gate
# contact included, so the diffusion's own centre is measured on each new cell.
proc mos_cell {kind w l nf gate_metal} {
    set key "$kind $w $l $nf $gate_metal"
    if {![info exists ::mos_cells($key)]} {
        if {$kind eq "n"} {
            set device sky130_fd_pr__nfet_01v8_lvt
            set contacts {topc 1 botc 0}
            set diff ndiffusion
        } else {
            set device sky130_fd_pr__pfet_01v8_lvt
            set contacts {topc 0 botc 1}
            set diff pdiffusion
        }
        set cell [magic::gencell_makecell sky130::$device w $w l $l nf $nf m 1 guard 0 \
                viagate [expr {$gate_metal ? 100 : 0}] {*}$contacts]
        set current [cellname list self]
        load $cell
        box values -10000000 -10000000 10000000 10000000
        select clear
        select area $diff
        lassign [lmap v [select bbox] { expr {$v / $::unit} }] x1 y1 x2 y2
        select clear
        load $current
        set ::mos_cells($key) [list $cell [snap5 [expr {($x1 + $x2) / 2.0}]] [snap5 [expr {($y1 + $y2) / 2.0}]]]
    }
    return $::mos_cells($key)
}

# Finger width, length and count of a device {kind W L nf drain gate source main}
proc mos_shape {device} {
    lassign $device kind W L nf
    set L [expr {round($L * 100.0) / 100.0}]
    if {$nf eq "auto"} {
        set nf [expr {max(1, int(ceil(double($W) / [size finger_w_max] - 1e-9)))}]
    }
    set w [expr {round(double($W) / $nf * 100.0) / 100.0}]
    if {$w < 0.42} { error "device $device: finger width $w um is under 0.42 um" }
    list $w $L $nf
}

proc mos_width {device} {
    lassign [mos_shape $device] w L nf
    set main [lindex $device 7]
    expr {$nf * ($L + 0.29) + 0.29 + ($main ? 2 * ($L + 0.1) : 0)}
}

# One transistor with its diffusion's lower edge at yb and its left edge at xl.
# N devices are contacted at the upper end of their gates and P devices at the
# lower end, so both rows face the channel; every contact leaves a pin there.
# A main switch gets dummy poly at both ends.  Its gate contacts keep their
# metal1, 0.16 um above the source strips, where a fault patch can short a gate
# to its input with one rectangle; elsewhere gates are reached on li alone.
proc mos {frame device xl yb} {
    lassign $device kind W L nf d g s main
    lassign [mos_shape $device] w L nf
    set p [expr {$L + 0.29}]
    set half [expr {$nf * $p / 2.0 + 0.145}]
    set pad [expr {$main ? $L + 0.1 : 0}]
    set xc [expr {$xl + $pad + $half}]
    lassign [mos_cell $kind $w $L $nf $main] cell dx dy
    place $frame $cell [expr {$xc - $dx}] [expr {$yb + $w / 2.0 - $dy}]
    if {$kind eq "n"} {
        set yvia [expr {$yb + $w - 0.16}]
        set ygate [expr {$yb + $w + 0.275}]
        set side below
        set bottom [expr {$yb - 0.13}]
        set top [expr {$yb + $w + 0.44}]
    } else {
        set yvia [expr {$yb + 0.16}]
        set ygate [expr {$yb - 0.32}]
        set side above
        set bottom [expr {$yb - 0.485}]
        set top [expr {$yb + $w + 0.13}]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$xc + ($j - $nf / 2.0) * $p}]
        stack $frame $x $yvia m1 m2
        pin $frame [expr {$j % 2 ? $s : $d}] $x $yvia m2 $side
    }
    for {set k 0} {$k < $nf} {incr k} {
        pin $frame $g [expr {$xc + ($k - ($nf - 1) / 2.0) * $p}] $ygate li $side
    }
    if {$main} {
        # The kit's gate contact metal is under the minimum area at this length
        set hm [expr {($L - 0.04) / 2.0}]
        for {set k 0} {$k < $nf} {incr k} {
            set x [expr {$xc + ($k - ($nf - 1) / 2.0) * $p}]
            shape $frame m1 [expr {$x - $hm}] [expr {$ygate - 0.115}] [expr {$x + $hm}] [expr {$ygate + 0.185}]
        }
        foreach x0 [list $xl [expr {$xc + $half + 0.1}]] {
            shape $frame poly $x0 [expr {$yb - 0.13}] [expr {$x0 + $L}] [expr {$yb + $w + 0.13}]
        }
    }
    list [expr {$xc + $half + $pad}] $bottom $top
}

# Tap rings
# The side facing the channel keeps bare diffusion, so that gate lines on local
# interconnect can cross it; the other three sides carry contacts.
proc tapring {frame x1 y1 x2 y2 diff contact near net} {
    set t $::rule(tap)
    shape $frame $diff [expr {$x1 - $t}] [expr {$y1 - $t}] $x1 [expr {$y2 + $t}]
    shape $frame $diff $x2 [expr {$y1 - $t}] [expr {$x2 + $t}] [expr {$y2 + $t}]
    shape $frame $diff $x1 [expr {$y1 - $t}] $x2 $y1
    shape $frame $diff $x1 $y2 $x2 [expr {$y2 + $t}]
    set xl [expr {$x1 - $t / 2.0}]
    set xr [expr {$x2 + $t / 2.0}]
    if {$near eq "top"} {
        set yfar [expr {$y1 - $t / 2.0}]
        set ynear [expr {$y2 + $t / 2.0}]
        set side below
    } else {
        set yfar [expr {$y2 + $t / 2.0}]
        set ynear [expr {$y1 - $t / 2.0}]
        set side above
    }
    set ylo [expr {min($yfar, $ynear) - 0.085}]
    set yhi [expr {max($yfar, $ynear) + 0.085}]
    foreach x [list $xl $xr] {
        shape $frame li [expr {$x - 0.085}] $ylo [expr {$x + 0.085}] $yhi
        shape $frame $contact [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
    }
    shape $frame li [expr {$xl - 0.085}] [expr {$yfar - 0.085}] [expr {$xr + 0.085}] [expr {$yfar + 0.085}]
    shape $frame $contact [expr {$x1 + 0.1}] [expr {$yfar - 0.085}] [expr {$x2 - 0.1}] [expr {$yfar + 0.085}]
    stack $frame $xr $ynear li m2
    pin $frame $net $xr $ynear m2 $side
}

# Device groups
# A group is a row of devices inside its own ring: "sub" (substrate taps on VSS),
# "iso" (isolated p-well on its body net, inside deep n-well and a VDD n-well ring)
# or "well" (an n-well tapped to its own net).
proc ring_margin {type} {
    switch $type {
        sub  { expr {$::rule(side) + $::rule(tap)} }
        iso  { expr {$::rule(side) + $::rule(tap) + 0.3 + 1.5} }
        well { expr {$::rule(side) + $::rule(tap) + 0.18} }
    }
}

proc group_width {type devices} {
    set width [expr {2 * [ring_margin $type] - $::rule(dev_gap)}]
    foreach device $devices {
        set width [expr {$width + [mos_width $device] + $::rule(dev_gap)}]
    }
    return $width
}

proc group {frame type x0 devices net} {
    set t $::rule(tap)
    set x [expr {$x0 + [ring_margin $type]}]
    set bottom 1e9
    set top -1e9
    foreach device $devices {
        lassign [mos $frame $device $x 0] right lo hi
        set x [expr {$right + $::rule(dev_gap)}]
        set bottom [expr {min($bottom, $lo)}]
        set top [expr {max($top, $hi)}]
    }
    set x1 [expr {$x0 + [ring_margin $type] - $::rule(side)}]
    set x2 [expr {$x - $::rule(dev_gap) + $::rule(side)}]
    if {$type eq "well"} {
        set y1 [expr {$bottom - 0.2}]
        set y2 [expr {$top + 0.3}]
        tapring $frame $x1 $y1 $x2 $y2 nsd nsc bottom $net
        set grow [expr {$t + 0.18}]
        shape $frame nwell [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
        return
    }
    set y1 [expr {$bottom - 0.3}]
    set y2 [expr {$top + 0.2}]
    tapring $frame $x1 $y1 $x2 $y2 psd psc top $net
    if {$type eq "sub"} return

    # n-well ring over the edge of the deep n-well, tapped to VDD
    set inner [expr {$t + 0.3}]
    set x1w [expr {$x1 - $inner}]
    set y1w [expr {$y1 - $inner}]
    set x2w [expr {$x2 + $inner}]
    set y2w [expr {$y2 + $inner}]
    set band 1.5
    shape $frame nwell [expr {$x1w - $band}] [expr {$y1w - $band}] $x1w [expr {$y2w + $band}]
    shape $frame nwell $x2w [expr {$y1w - $band}] [expr {$x2w + $band}] [expr {$y2w + $band}]
    shape $frame nwell $x1w [expr {$y1w - $band}] $x2w $y1w
    shape $frame nwell $x1w $y2w $x2w [expr {$y2w + $band}]
    set edge 1.05
    shape $frame dnwell [expr {$x1w - $edge}] [expr {$y1w - $edge}] [expr {$x2w + $edge}] [expr {$y2w + $edge}]
    set into [expr {0.62 + $t}]
    tapring $frame [expr {$x1w - $into}] [expr {$y1w - $into}] [expr {$x2w + $into}] [expr {$y2w + $into}] \
            nsd nsc top VDD
}

# MIM units
proc mim_cell {} {
    set w [size unit_w]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w nx 1 ny 1]
    load $cell
    foreach {key layer} {m3 metal3 cc mimcapcontact v3 via3} {
        box values -10000000 -10000000 10000000 10000000
        select clear
        select area $layer
        set ::mim($key) [lmap v [select bbox] { snap5 [expr {$v / $::unit}] }]
    }
    select clear
    lassign $::mim(cc) a b c d
    set ::mim(top) [list [expr {$a - 0.005}] [expr {$b - 0.005}] [expr {$c + 0.005}] [expr {$d + 0.005}]]
    lassign $::mim(v3) a b c d
    set ::mim(strip) [list [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]]
    lassign $::mim(m3) a b c d
    set ::mim(width) [expr {$c - $a}]
    set ::mim(height) [expr {$d - $b}]
    set ::pitch_x [expr {$::mim(width) + $::rule(cap_gap)}]
    set ::pitch_y [expr {$::mim(height) + $::rule(cap_gap)}]
    return $cell
}

# A unit's rectangle (m3, top, strip) for its origin x y, mirrored when flip is 1
proc mim_rect {key x y flip} {
    lassign $::mim($key) a b c d
    if {$flip} { lassign [list [expr {-$c}] [expr {-$a}]] a c }
    list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]
}

proc mim_center {key x y flip} {
    lassign [mim_rect $key $x $y $flip] a b c d
    list [snap5 [expr {($a + $c) / 2.0}]] [snap5 [expr {($b + $d) / 2.0}]]
}

# Plates of a unit brought out beyond its bottom metal to via stacks at ypin:
# the top plate on metal4, the bottom plate on metal3, both ending on metal2
proc mim_pins {frame x y flip ypin top_net bottom_net side} {
    lassign [mim_rect m3 $x $y $flip] m3x1 m3y1 m3x2 m3y2
    lassign [mim_rect top $x $y $flip] tx1 ty1 tx2 ty2
    set xt [lindex [mim_center top $x $y $flip] 0]
    set xs [lindex [mim_center strip $x $y $flip] 0]
    if {$ypin < $m3y1} {
        shape $frame m4 [expr {$xt - 0.3}] $ypin [expr {$xt + 0.3}] $ty1
        shape $frame m3 [expr {$xs - 0.25}] $ypin [expr {$xs + 0.25}] $m3y1
    } else {
        shape $frame m4 [expr {$xt - 0.3}] $ty2 [expr {$xt + 0.3}] $ypin
        shape $frame m3 [expr {$xs - 0.25}] $m3y2 [expr {$xs + 0.25}] $ypin
    }
    stack $frame $xt $ypin m4 m2
    stack $frame $xs $ypin m3 m2
    pin $frame $top_net $xt $ypin m2 $side
    pin $frame $bottom_net $xs $ypin m2 $side
}

# Whole unit covered by metal4, which shorts its plates
proc mim_dummy {frame x y} {
    lassign [mim_rect top $x $y 0] tx1 ty1 tx2 ty2
    lassign [mim_rect strip $x $y 0] sx1 sy1 sx2 sy2
    shape $frame m4 $tx1 [expr {min($ty1, $sy1)}] $sx2 [expr {max($ty2, $sy2)}]
}

# A capacitor of n units in columns of four, grown from the metal3 edge x0 in
# direction dir (-1 or 1); column 0 stands at x0 and alone brings out pins.
# Columns are joined in their lowest row: top plates on metal5, bottom plates on metal3.
proc mim_block {n x0 dir flip top bottom} {
    lassign $::mim(m3) m3x1 m3y1 m3x2 m3y2
    set rel [expr {$flip ? ($dir < 0 ? -$m3x1 : -$m3x2) : ($dir < 0 ? $m3x2 : $m3x1)}]
    for {set k 0} {$k < $n} {incr k} {
        set col [expr {$k / 4}]
        set row [expr {$k % 4}]
        set x [snap5 [expr {$x0 + $dir * $col * $::pitch_x - $rel}]]
        set y [snap5 [expr {$row * $::pitch_y - $m3y1}]]
        lappend ::insts [list C $::mim_cell [expr {$flip ? "h" : "0"}] $x $y]
        if {$row > 0} {
            set below [expr {$y - $::pitch_y}]
            foreach key {top strip} {
                lassign [mim_rect $key $x $below $flip] a1 b1 c1 d1
                lassign [mim_rect $key $x $y $flip] a2 b2 c2 d2
                if {$key eq "top"} {
                    set xc [expr {($a1 + $c1) / 2.0}]
                    set a1 [expr {$xc - 1}]
                    set c1 [expr {$xc + 1}]
                }
                shape C m4 $a1 [expr {$d1 - 0.01}] $c1 [expr {$b2 + 0.01}]
            }
        } elseif {$col == 0} {
            mim_pins C $x $y $flip [expr {-$::rule(stack_drop)}] $top $bottom above
        } else {
            set xp [snap5 [expr {$x - $dir * $::pitch_x}]]
            lassign [mim_center top $x $y $flip] xt yc
            lassign [mim_center top $xp $y $flip] xtp
            stack C $xt $yc m4 m5
            stack C $xtp $yc m4 m5
            shape C m5 [expr {min($xt, $xtp) - 0.8}] [expr {$yc - 0.8}] [expr {max($xt, $xtp) + 0.8}] [expr {$yc + 0.8}]
            lassign [mim_rect m3 $x $y $flip] a1 b1 c1 d1
            lassign [mim_rect m3 $xp $y $flip] a2 b2 c2 d2
            shape C m3 [expr {min($c1, $c2) - 0.01}] [expr {$yc - 0.5}] [expr {max($a1, $a2) + 0.01}] [expr {$yc + 0.5}]
        }
    }
}

# Netlist of the cell
# Half nets carry the suffix P or N.
proc half_devices {h} {
    set iso [list \
        [list n [size main_w] [size main_l] [size main_fingers] S$h G$h IN$h 1] \
        [list n [size plate_w] 0.35 auto CBB$h G$h IN$h 0] \
        [list n [size body_w] 0.35 auto BD$h G$h IN$h 0]]
    set sub [list \
        [list n [size body_w] 0.35 auto BD$h RCH$h VSS 0] \
        [list n [size helper_w] 0.35 auto CBT$h GB G$h 0] \
        [list n [size discharge_w] 0.35 auto G$h PH1DB DIS$h 0] \
        [list n [size discharge_w] 0.35 auto DIS$h P1B2 VSS 0] \
        [list n [size recharge_w] 0.35 auto CBB$h RCH$h VSS 0] \
        [list n [size nor_n_w] 0.35 auto RCH$h PH2B VSS 0] \
        [list n [size nor_n_w] 0.35 auto RCH$h G$h VSS 0]]
    set boot [list \
        [list p [size connect_w] [size connect_l] auto G$h TGC CBT$h 0] \
        [list p [size clamp_w] [size clamp_l] auto CBT$h G$h VDD 0]]
    set nor [list \
        [list p [size nor_p_w] 0.35 auto X$h PH2B VDD 0] \
        [list p [size nor_p_w] 0.35 auto RCH$h G$h X$h 0]]
    list $iso $sub $boot $nor
}

# The bottom-plate switches stand at the two ends, drains outwards, so that they mirror
proc center_n {} {
    list \
        [list n [size bottom_w] 0.35 auto BP GB VCM 0] \
        [list n [size inv4_n_w] 0.35 auto PH1DB GB VSS 0] \
        [list n [size inv3_n_w] 0.35 auto PH2B PH2 VSS 0] \
        [list n [size nand_n_w] 0.35 auto TGC PH1 NX 0] \
        [list n [size nand_n_w] 0.35 auto NX CDB VSS 0] \
        [list n [size inv1_n_w] 0.35 auto P1B PH1 VSS 0] \
        [list n [size inv2_n_w] 0.35 auto CDB P1B VSS 0] \
        [list n [size doubler_down_w] 0.35 auto GB P1B VSS 0] \
        [list n [size inv7_n_w] 0.35 auto P1B2 PH1 VSS 0] \
        [list n [size bottom_w] 0.35 auto VCM GB BN 0]
}

proc center_p {} {
    list \
        [list p [size inv4_p_w] 0.35 auto PH1DB GB VDD 0] \
        [list p [size inv3_p_w] [size inv3_p_l] auto PH2B PH2 VDD 0] \
        [list p [size nand_p_w] [size nand_p_l] auto TGC PH1 VDD 0] \
        [list p [size nand_keeper_w] [size nand_keeper_l] auto TGC CDB VDD 0] \
        [list p [size inv1_p_w] [size inv1_p_l] auto P1B PH1 VDD 0] \
        [list p [size inv2_p_w] [size inv2_p_l] auto CDB P1B VDD 0] \
        [list p [size inv7_p_w] [size inv7_p_l] auto P1B2 PH1 VDD 0]
}

proc doubler_p {} {
    list \
        [list p [size doubler_clamp_w] [size doubler_clamp_l] auto CDT GB VDD 0] \
        [list p [size doubler_up_w] [size doubler_up_l] auto GB P1B CDT 0]
}

# Pairs of half nets, routed on shared tracks so that the halves stay mirror images
set ::pairs {}
foreach net {IN S G CBT CBB BD DIS RCH X B} {
    lappend ::pairs [list ${net}P ${net}N]
}

# N row: shared logic in the middle, each half mirrored outside it
proc n_row {} {
    set gap $::rule(group_gap)
    set width [group_width sub [center_n]]
    group N sub [expr {-$width / 2.0}] [center_n] VSS
    foreach {h scale} {P -1 N 1} {
        lassign [half_devices $h] iso sub boot nor
        mirrored $scale {
            set x [expr {$width / 2.0 + $gap}]
            group N sub $x [lreverse $sub] VSS
            set x [expr {$x + [group_width sub $sub] + $gap}]
            group N iso $x [lreverse $iso] BD$h
        }
    }
}

# P row: logic in the middle, each half mirrored; the doubler's p-well goes beside Cd
proc p_row {} {
    set gap $::rule(well_gap)
    set width [group_width well [center_p]]
    group P well [expr {-$width / 2.0}] [center_p] VDD
    foreach {h scale} {P -1 N 1} {
        lassign [half_devices $h] iso sub boot nor
        mirrored $scale {
            set x [expr {$width / 2.0 + $gap}]
            group P well $x [lreverse $nor] VDD
            set x [expr {$x + [group_width well $nor] + $gap}]
            group P well $x [lreverse $boot] CBT$h
        }
    }
}

# Cap array: Cs of both halves in one common-centroid block inside a ring of dummies,
# Cb of each half beside it, then Cd with the doubler under it.  The array's pins
# come down beside the P row, so they are kept clear of it by clear.
proc unit_origin {left col row} {
    list [snap5 [expr {$left + $col * $::pitch_x - [lindex $::mim(m3) 0]}]] \
         [snap5 [expr {$row * $::pitch_y - [lindex $::mim(m3) 1]}]]
}

# A in the upper core row on columns 0 and 3 of each four, B below it the other way round
proc cs_kind {col row} {
    if {$col == 0 || $row == 0 || $col == $::cols - 1 || $row == 3} { return dummy }
    set a [expr {($col - 1) % 4 == 0 || ($col - 1) % 4 == 3}]
    if {$row == 1} { set a [expr {!$a}] }
    expr {$a ? "A" : "B"}
}

proc caps {clear} {
    set ::cols [expr {[size cs_units] + 2}]
    set left [snap5 [expr {-($::cols * $::pitch_x - $::rule(cap_gap)) / 2.0}]]
    set ystack [expr {-$::rule(stack_drop)}]
    lassign $::mim(top) tx1 ty1 tx2 ty2
    lassign $::mim(strip) sx1 sy1 sx2 sy2
    lassign $::mim(m3) m3x1 m3y1 m3x2 m3y2

    # Pins of the array, from the middle outwards: dummy ring (VSS), Cs bottom, Cs top
    set reach_lo [expr {$left + max($tx1 - $m3x1, $m3x2 - $sx2) + 0.4}]
    set reach_hi [expr {$left + min($sx2 - $m3x1, $m3x2 - $tx1) - 0.4}]
    set x_vss [snap5 [expr {min(-$clear, $reach_hi)}]]
    set x_dummy [expr {max($x_vss, $reach_lo)}]
    set x_s [expr {$x_vss - 1.2}]
    set x_b [expr {$x_s - 1.6}]

    for {set col 0} {$col < $::cols} {incr col} {
        for {set row 0} {$row < 4} {incr row} {
            lassign [unit_origin $left $col $row] x y
            lappend ::insts [list C $::mim_cell 0 $x $y]
            if {[cs_kind $col $row] ne "dummy"} continue
            mim_dummy C $x $y
            if {$col + 1 < $::cols && [cs_kind [expr {$col + 1}] $row] eq "dummy"} {
                lassign [unit_origin $left [expr {$col + 1}] $row] xn yn
                set yc [lindex [mim_center top $x $y 0] 1]
                shape C m4 [expr {$x + $sx2 - 0.01}] [expr {$yc - 1}] [expr {$xn + $tx1 + 0.01}] [expr {$yc + 1}]
            }
            if {$row < 3 && [cs_kind $col [expr {$row + 1}]] eq "dummy"} {
                lassign [unit_origin $left $col [expr {$row + 1}]] xn yn
                set xc [lindex [mim_center top $x $y 0] 0]
                shape C m4 [expr {$xc - 1}] [expr {$y + max($ty2, $sy2) - 0.01}] \
                        [expr {$xc + 1}] [expr {$yn + min($ty1, $sy1) + 0.01}]
            }
        }
    }

    # Dummy ring to VSS on both sides
    foreach scale {1 -1} {
        set col [expr {$scale > 0 ? 0 : $::cols - 1}]
        lassign [unit_origin $left $col 0] ux uy
        set xd [expr {$scale * $x_dummy}]
        set xv [expr {$scale * $x_vss}]
        shape C m4 [expr {$xd - 0.3}] [expr {$ystack - 0.3}] [expr {$xd + 0.3}] [expr {$uy + min($ty1, $sy1) + 0.01}]
        shape C m4 [expr {min($xd, $xv) - 0.3}] [expr {$ystack - 0.3}] [expr {max($xd, $xv) + 0.3}] [expr {$ystack + 0.3}]
        stack C $xv $ystack m4 m2
        pin C VSS $xv $ystack m2 above
    }

    # Core: top plates on metal5 strips, bottom plates on metal2 lines under the units
    foreach row {1 2} {
        array set first {A 1e9 B 1e9}
        array set last {A -1e9 B -1e9}
        array set first_strip {A 1e9 B 1e9}
        array set last_strip {A -1e9 B -1e9}
        for {set col 1} {$col < $::cols - 1} {incr col} {
            lassign [unit_origin $left $col $row] x y
            set kind [cs_kind $col $row]
            lassign [mim_center top $x $y 0] xt yc
            set xs [lindex [mim_center strip $x $y 0] 0]
            set up [expr {$kind eq "A" ? 1 : -1}]
            stack C $xt [expr {$yc + 1.6 * $up}] m4 m5
            stack C $xs [expr {$yc + 1.5 * $up}] m3 m2
            set first($kind) [expr {min($first($kind), $xt)}]
            set last($kind) [expr {max($last($kind), $xt)}]
            set first_strip($kind) [expr {min($first_strip($kind), $xs)}]
            set last_strip($kind) [expr {max($last_strip($kind), $xs)}]
        }
        if {$last(A) > -1e9} {
            shape C m5 [expr {$x_b - 0.8}] [expr {$yc + 0.8}] [expr {$last(A) + 0.8}] [expr {$yc + 2.4}]
            shape C m2 [expr {$x_s - 0.4}] [expr {$yc + 1.1}] [expr {$last_strip(A) + 0.4}] [expr {$yc + 1.9}]
        }
        if {$first(B) < 1e9} {
            shape C m5 [expr {$first(B) - 0.8}] [expr {$yc - 2.4}] [expr {-$x_b + 0.8}] [expr {$yc - 0.8}]
            shape C m2 [expr {$first_strip(B) - 0.4}] [expr {$yc - 1.9}] [expr {-$x_s + 0.4}] [expr {$yc - 1.1}]
        }
        set top_row $yc
    }
    foreach {scale net_b net_s} {1 BP SP -1 BN SN} {
        set xb [expr {$scale * $x_b}]
        set xs [expr {$scale * $x_s}]
        shape C m5 [expr {$xb - 0.8}] [expr {$ystack - 0.8}] [expr {$xb + 0.8}] [expr {$top_row + 2.4}]
        stack C $xb $ystack m5 m2
        pin C $net_b $xb $ystack m2 above
        shape C m2 [expr {$xs - 0.4}] [expr {$ystack - 0.19}] [expr {$xs + 0.4}] [expr {$top_row + 1.9}]
        pin C $net_s $xs $ystack m2 above
    }

    # Cb beside the array, flipped on the N side
    set cb_edge [expr {min($left - $::rule(cap_gap), $x_b - 1.0)}]
    mim_block [size cb_units] $cb_edge -1 0 CBTP CBBP
    mim_block [size cb_units] [expr {-$cb_edge}] 1 1 CBTN CBBN
    set cb_cols [expr {int(ceil([size cb_units] / 4.0))}]
    expr {-$cb_edge + ($cb_cols - 1) * $::pitch_x + $::mim(width)}
}

# Doubler: its p-well in the P row right of every pin that the array brings down,
# Cd in the cap array right of Cb and of the doubler's p-well
proc doubler {cb_right} {
    set right -1e9
    foreach p $::pins {
        if {[dict get $p frame] eq "C"} { set right [expr {max($right, [dict get $p x])}] }
    }
    set x0 [expr {$right + 0.8}]
    group P well $x0 [doubler_p] CDT
    set well_right [expr {$x0 + [group_width well [doubler_p]]}]
    lassign $::mim(m3) m3x1 m3y1 m3x2 m3y2
    set xt [lindex [mim_center top 0 0 0] 0]
    set edge [expr {max($cb_right + $::rule(cap_gap), $well_right + 0.8 - ($xt - $m3x1))}]
    mim_block [size cd_units] [snap5 $edge] 1 0 CDT CDB
}

# Channel router
# The channel has two bands of metal1 tracks: the lower one takes the pins that
# reach up from the N row, the upper one those that reach down from the P row and
# the cap array, so no pin crosses a track of the other band.  A net with pins in
# both bands gets one track in each, joined by a metal3 link where no metal2 stub
# of another net passes.  Half nets share tracks in mirrored pairs.
# In route_band, the nets in the list "last" take fresh tracks above all the others.
proc route_band {pins band last} {
    set nets {}
    foreach p $pins {
        set net [dict get $p net]
        set x [dict get $p x]
        if {![info exists ::lo($band,$net)]} {
            set ::lo($band,$net) $x
            set ::hi($band,$net) $x
            lappend nets $net
        }
        set ::lo($band,$net) [expr {min($::lo($band,$net), $x)}]
        set ::hi($band,$net) [expr {max($::hi($band,$net), $x)}]
    }
    set items {}
    set paired {}
    foreach pair $::pairs {
        lassign $pair p n
        if {$p ni $nets || $n ni $nets} continue
        if {abs($::lo($band,$p) + $::hi($band,$n)) < 0.01 && abs($::hi($band,$p) + $::lo($band,$n)) < 0.01} {
            lappend items [list $::lo($band,$p) $pair]
            lappend paired $p $n
        }
    }
    foreach net $nets {
        if {$net ni $paired} { lappend items [list $::lo($band,$net) [list $net]] }
    }
    set sorted [lmap item [lsort -real -index 0 $items] { lindex $item 1 }]
    set first {}
    set later {}
    foreach item $sorted {
        if {[lindex $item 0] in $last} { lappend later $item } else { lappend first $item }
    }
    pack $band $later [pack $band $first 0]
}

# Left-edge packing of items (a net or a mirrored pair) onto tracks from index on;
# returns the first index left free
proc pack {band items index} {
    while {[llength $items]} {
        set busy {}
        set left {}
        foreach item $items {
            set fits 1
            foreach net $item {
                set a [expr {$::lo($band,$net) - 0.2}]
                set b [expr {$::hi($band,$net) + 0.2}]
                foreach span $busy {
                    lassign $span c d
                    if {$a < $d + 0.16 && $c < $b + 0.16} { set fits 0 }
                }
            }
            if {!$fits} {
                lappend left $item
                continue
            }
            foreach net $item {
                set ::track($band,$net) $index
                lappend busy [list [expr {$::lo($band,$net) - 0.2}] [expr {$::hi($band,$net) + 0.2}]]
            }
        }
        set items $left
        incr index
    }
    return $index
}

proc link_mate {net} {
    foreach pair $::pairs {
        if {[lindex $pair 0] eq $net} { return [lindex $pair 1] }
    }
    return {}
}

# A link is placed first on one of the net's own metal2 pins: no other pin of that
# row comes near it, so only its far end is checked, against every pin of the
# other row.  A net with no such place gets its link once the tracks are known.
proc clear_of {net x side} {
    foreach p $::pins {
        if {[dict get $p layer] ne "m2" || [dict get $p side] ne $side} continue
        set dx [expr {abs([dict get $p x] - $x)}]
        if {[dict get $p net] eq $net && $dx < 0.01} continue
        if {$dx < 0.5} { return 0 }
    }
    foreach l $::links {
        if {abs([lindex $l 1] - $x) < 0.8} { return 0 }
    }
    return 1
}

proc plan_links {} {
    foreach p $::pins {
        dict with p {
            if {![info exists span($side,$net)]} { set span($side,$net) [list $x $x] }
            lassign $span($side,$net) a b
            set span($side,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            if {$layer eq "m2"} { lappend own($net) [list $x $side] }
        }
    }
    set ::links {}
    set ::deferred {}
    foreach key [lsort [array names span below,*]] {
        set net [lindex [split $key ,] 1]
        if {![info exists span(above,$net)]} continue
        foreach pair $::pairs {
            lassign $pair p n
            if {$net eq $n && [info exists span(above,$p)] && [info exists span(below,$p)]} { set net $p }
        }
        if {[lsearch -index 0 $::links $net] >= 0 || $net in $::deferred} continue
        set mate [link_mate $net]
        if {$mate ne "" && !([info exists span(above,$mate)] && [info exists span(below,$mate)])} { set mate {} }
        lassign $span(below,$net) a1 b1
        lassign $span(above,$net) a2 b2
        set mid [expr {(max($a1, $a2) + min($b1, $b2)) / 2.0}]
        set candidates {}
        if {[info exists own($net)]} {
            foreach o $own($net) {
                lassign $o x side
                lappend candidates [list [expr {abs($x - $mid)}] $x [expr {$side eq "below" ? "above" : "below"}]]
            }
        }
        set found {}
        foreach c [lsort -real -index 0 $candidates] {
            lassign $c distance x far
            if {![clear_of $net $x $far]} continue
            if {$mate ne ""} {
                set mirror 0
                foreach o [expr {[info exists own($mate)] ? $own($mate) : {}}] {
                    if {abs([lindex $o 0] + $x) < 0.01} { set mirror 1 }
                }
                if {!$mirror || ![clear_of $mate [expr {-$x}] $far]} continue
            }
            set found $x
            break
        }
        if {$found eq ""} {
            lappend ::deferred $net
            if {$mate ne ""} { lappend ::deferred $mate }
            continue
        }
        lappend ::links [list $net $found]
        if {$mate ne ""} { lappend ::links [list $mate [expr {-$found}]] }
    }
    foreach l $::links {
        lassign $l net x
        foreach side {below above} {
            lappend ::pins [dict create frame A net $net x $x y 0 layer link side $side]
        }
    }

    # The tracks of a deferred net reach over both spans and a little beyond,
    # so that its link may stand anywhere between them
    foreach net $::deferred {
        lassign $span(below,$net) a1 b1
        lassign $span(above,$net) a2 b2
        foreach side {below above} {
            foreach x [list [expr {min($a1, $a2) - 1.0}] [expr {max($b1, $b2) + 1.0}]] {
                lappend ::pins [dict create frame A net $net x $x y 0 layer link side $side]
            }
        }
    }
}

proc track_y {band net} {
    set index $::track($band,$net)
    if {$band eq "upper"} { set index [expr {$index + $::lower_tracks}] }
    expr {$::channel_bottom + 0.3 + $index * $::rule(pitch)}
}

# A stub passes a link's lower end if it reaches up to a higher track of the
# lower band, and its upper end if it reaches down to a lower track of the upper
# band; a stub of the net itself must either meet the link or keep its distance
proc passes {net x band} {
    set side [expr {$band eq "lower" ? "below" : "above"}]
    foreach p $::pins {
        if {[dict get $p layer] ne "m2" || [dict get $p side] ne $side} continue
        set other [dict get $p net]
        set dx [expr {abs([dict get $p x] - $x)}]
        if {$dx >= 0.5} continue
        if {$other eq $net} {
            if {$dx > 0.01} { return 1 }
            continue
        }
        set mine $::track($band,$net)
        set theirs $::track($band,$other)
        if {$band eq "lower" && $theirs >= $mine} { return 1 }
        if {$band eq "upper" && $theirs <= $mine} { return 1 }
    }
    return 0
}

# Whether a track may stretch to x without meeting another net on it
proc stretches {net x band} {
    set a [expr {min($::lo($band,$net), $x) - 0.2}]
    set b [expr {max($::hi($band,$net), $x) + 0.2}]
    foreach key [array names ::track $band,*] {
        if {$key eq "$band,$net" || $::track($key) != $::track($band,$net)} continue
        if {$a < $::hi($key) + 0.36 && $::lo($key) - 0.36 < $b} { return 0 }
    }
    return 1
}

proc link_fits {net x} {
    foreach l $::links {
        if {abs([lindex $l 1] - $x) < 0.8} { return 0 }
    }
    foreach band {lower upper} {
        if {[passes $net $x $band] || ![stretches $net $x $band]} { return 0 }
    }
    return 1
}

proc place_deferred_links {} {
    foreach net $::deferred {
        if {[lsearch -index 0 $::links $net] >= 0} continue
        set mate [link_mate $net]
        if {$mate ni $::deferred} { set mate {} }
        set a [expr {max($::lo(lower,$net), $::lo(upper,$net))}]
        set b [expr {min($::hi(lower,$net), $::hi(upper,$net))}]
        set mid [expr {($a + $b) / 2.0}]
        set found {}
        for {set step 0} {$mid + $step * 0.025 <= $b + 5.0 && $found eq ""} {incr step} {
            foreach x [list [snap5 [expr {$mid + $step * 0.025}]] [snap5 [expr {$mid - $step * 0.025}]]] {
                if {![link_fits $net $x]} continue
                if {$mate ne "" && ![link_fits $mate [expr {-$x}]]} continue
                set found $x
                break
            }
        }
        if {$found eq ""} { error "net $net: no place in the channel for its link" }
        set todo [list $net $found]
        if {$mate ne ""} { lappend todo $mate [expr {-$found}] }
        foreach {n x} $todo {
            lappend ::links [list $n $x]
            foreach band {lower upper} {
                set ::lo($band,$n) [expr {min($::lo($band,$n), $x)}]
                set ::hi($band,$n) [expr {max($::hi($band,$n), $x)}]
            }
        }
    }
}

proc route_channel {} {
    plan_links
    set below {}
    set above {}
    foreach p $::pins {
        if {[dict get $p side] eq "below"} { lappend below $p } else { lappend above $p }
    }
    # Nets whose links wait for the tracks take the tracks next to the other band,
    # where few stubs pass
    set ::lower_tracks [route_band $below lower $::deferred]
    set others {}
    foreach p $above {
        if {[dict get $p net] ni $::deferred} { lappend others [dict get $p net] }
    }
    set upper_tracks [route_band $above upper $others]

    # Heights: channel above the N row, P row above the channel, cap array on top
    set ::offset(N) 0
    set ::offset(A) 0
    set ::channel_bottom [expr {[lindex [frame_extent N] 3] + 0.5}]
    set top [expr {$::channel_bottom + 0.6 + ($::lower_tracks + $upper_tracks - 1) * $::rule(pitch) + 0.5}]
    set ::offset(P) [snap5 [expr {$top - [lindex [frame_extent P] 1]}]]
    set p_top [expr {$::offset(P) + [lindex [frame_extent P] 3]}]
    set ::offset(C) [snap5 [expr {max($p_top, $top) + 0.6 - [lindex [frame_extent C] 1]}]]

    foreach p $::pins {
        dict with p {
            if {$layer eq "link"} continue
            set band [expr {$side eq "below" ? "lower" : "upper"}]
            set y0 [expr {$::offset($frame) + $y}]
            set yt [track_y $band $net]
            if {$layer eq "m2"} {
                shape A m2 [expr {$x - 0.16}] [expr {min($y0, $yt) - 0.16}] [expr {$x + 0.16}] [expr {max($y0, $yt) + 0.16}]
                stack A $x $yt m1 m2
            } else {
                shape A li [expr {$x - 0.085}] [expr {min($y0, $yt) - 0.165}] [expr {$x + 0.085}] [expr {max($y0, $yt) + 0.165}]
                stack A $x $yt li m1
            }
        }
    }

    place_deferred_links
    foreach l $::links {
        lassign $l net x
        set yl [track_y lower $net]
        set yu [track_y upper $net]
        shape A m3 [expr {$x - 0.25}] [expr {$yl - 0.25}] [expr {$x + 0.25}] [expr {$yu + 0.25}]
        stack A $x $yl m1 m3
        stack A $x $yu m1 m3
        # Ends on neighbouring tracks: their metal2 pads would stand too close apart
        if {abs($yu - $yl) < 1.0} {
            shape A m2 [expr {$x - 0.19}] $yl [expr {$x + 0.19}] $yu
        }
    }
    foreach key [array names ::track] {
        lassign [split $key ,] band net
        set y [track_y $band $net]
        shape A m1 [expr {$::lo($key) - 0.2}] [expr {$y - $::rule(track) / 2.0}] \
                [expr {$::hi($key) + 0.2}] [expr {$y + $::rule(track) / 2.0}]
    }
}

proc paint_all {} {
    foreach i $::insts {
        lassign $i frame cell orient x y
        set y [expr {$y + $::offset($frame)}]
        getcell $cell $orient child 0 0 parent [iu $x] [iu $y]
    }
    foreach layer {dnwell nwell psd nsd poly li m1 m2 m3 m4 m5 psc nsc mcon via1 via2 via3 via4} {
        foreach s $::shapes {
            lassign $s frame l x1 y1 x2 y2
            if {$l ne $layer} continue
            set dy $::offset($frame)
            box values [iu $x1] [iu [expr {$y1 + $dy}]] [iu $x2] [iu [expr {$y2 + $dy}]]
            paint $layer
        }
    }
}

# Labels on the channel tracks, clear of any via; ports in the order of the schematic
proc labels {} {
    set ports {VDD VSS INP INN VCM PH1 PH2 SP SN BP BN}
    set probes {GP GN CBTP CBBP CBTN CBBN GB PH1DB TGC RCHP RCHN}
    foreach net [concat $ports $probes] {
        set band [expr {[info exists ::track(lower,$net)] ? "lower" : "upper"}]
        if {![info exists ::track($band,$net)]} { error "net $net has no track" }
        set side [expr {$band eq "lower" ? "below" : "above"}]
        set xs [list [expr {$::lo($band,$net) - 0.2}] [expr {$::hi($band,$net) + 0.2}]]
        foreach p $::pins {
            if {[dict get $p net] eq $net && [dict get $p side] eq $side} { lappend xs [dict get $p x] }
        }
        foreach l $::links {
            if {[lindex $l 0] eq $net} { lappend xs [lindex $l 1] }
        }
        set xs [lsort -real $xs]
        set widest 0
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a > $widest} {
                set widest [expr {$b - $a}]
                set x [snap5 [expr {($a + $b) / 2.0}]]
            }
        }
        set y [track_y $band $net]
        box values [iu [expr {$x - 0.1}]] [iu [expr {$y - 0.1}]] [iu [expr {$x + 0.1}]] [iu [expr {$y + 0.1}]]
        label $net c m1
        set index [lsearch $ports $net]
        if {$index >= 0} { port make [expr {$index + 1}] }
    }
}

proc build {} {
    snap internal
    drc off
    set ::unit [expr {1.0 / [cif scale out]}]
    set ::mim_cell [mim_cell]
    cellname create sampler
    load sampler
    cellname delete (UNNAMED)
    snap internal

    n_row
    p_row
    lassign [frame_extent P] x1 y1 x2 y2
    set cb_right [caps [expr {max(-$x1, $x2) + 0.8}]]
    doubler $cb_right
    route_channel
    paint_all
    labels

    foreach folder {build/layout build/gds build/lef} { file mkdir $folder }
    select top cell
    cd build/layout
    writeall force
    cd ../..
    gds write build/gds/sampler.gds
    lef write build/lef/sampler.lef
}

# A failed run leaves no output behind, and Magic exits with an error
file delete build/gds/sampler.gds build/lef/sampler.lef {*}[glob -nocomplain build/layout/*.mag]
if {[catch build message]} {
    puts stderr "layout/sampler.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
