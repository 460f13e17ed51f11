# SIZES
# Widths and lengths in um, as in cells/*.sch
set pull_down_w 0.64
set pull_down_l 0.15
set pull_up_w 0.42
set pull_up_l 0.18
set access_w 0.42
set access_l 0.15
set stack_w 0.42
set stack_l 2
set precharge_w 0.42
set precharge_l 0.15

set input_w 8
set input_l 1
set input_fingers 2
set tail_w 1
set tail_l 0.5
set reset_w 0.84
set clock_p_w 1.68
set clock_n_w 0.84
set latch_tail_w 2
set latch_p_w 1.5
set latch_n_w 0.84
set stage_switch_w 2

set sr_p_w 1.68
set sr_n_w 0.84
set driver_p_w 1.68
set driver_n_w 0.84
set short_l 0.15

# FLOOR PLAN
set rows 16
set lift_rows {0}
set row_height 3.30
set width 16.0
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# Vertical metal2 lines of a row, x in um
set wblb_x 0.55
set vdd_x 1.75
set wbl_x 2.95
set stack_x 3.60
set stack_pitch 5.60
set lift_x 15.55
set vss_strap_x 15.70
set vdd_strap_x 15.25

# PAINT HELPERS
snap internal

proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer y x1 x2 half} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# li to metal1 at one point
proc mcon {x y} {
    square metal1 $x $y 0.16
    square mcon $x $y 0.085
}

# metal1 to metal2 at one point
proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

# metal2 to metal3 at one point
proc via2 {x y} {
    rect metal2 [expr {$x - 0.17}] [expr {$y - 0.23}] [expr {$x + 0.17}] [expr {$y + 0.23}]
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

# Diffusion contact with its li; li runs past the cut along y
proc diffusion_contact {type x y1 y2} {
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    vline locali $x [expr {$low - 0.08}] [expr {$high + 0.08}] 0.085
    vline ${type}diffc $x $low $high 0.085
}

# Poly pad with its contact; li runs past the cut along x or y
proc poly_pad {x y {along x}} {
    square poly $x $y 0.165
    if {$along eq "x"} {
        hline locali $y [expr {$x - 0.165}] [expr {$x + 0.165}] 0.085
    } else {
        vline locali $x [expr {$y - 0.165}] [expr {$y + 0.165}] 0.085
    }
    square polycont $x $y 0.085
}

# Supply rail: metal1 over a tap strip, the whole width
proc rail {net y} {
    global width
    hline metal1 $y 0 $width 0.17
    hline [expr {$net eq "VDD" ? "nsubdiff" : "psubdiff"}] $y 0.2 [expr {$width - 0.2}] 0.085
}

proc tap {net x y} {
    hline locali $y [expr {$x - 0.165}] [expr {$x + 0.165}] 0.085
    square [expr {$net eq "VDD" ? "nsubdiffcont" : "psubdiffcont"}] $x $y 0.085
    mcon $x $y
}

# READ STACK
# The bitcell's read stack and its copies on REFC are this one drawing, so
# both lines carry the same junctions, overlaps and local wiring.
proc read_stack {x0} {
    global stack_w stack_l
    set bottom 0.75
    set top [expr {$bottom + $stack_w}]
    set lower_gate [expr {$x0 + 0.30}]
    set upper_gate [expr {$lower_gate + $stack_l + 0.50}]
    set end [expr {$upper_gate + $stack_l + 0.30}]
    rect ndiff $x0 $bottom $end $top
    foreach gate [list $lower_gate $upper_gate] {
        rect poly $gate [expr {$bottom - 0.13}] [expr {$gate + $stack_l}] [expr {$top + 0.13}]
        set center [expr {$gate + $stack_l / 2.0}]
        vline poly $center $top 2.15 0.165
        poly_pad $center 2.15
    }
    set contact_top [expr {min($top - 0.06, 0.98)}]
    foreach x [list [expr {$x0 + 0.15}] [expr {$lower_gate + $stack_l + 0.25}] [expr {$end - 0.15}]] {
        diffusion_contact n $x 0.81 $contact_top
    }
    set source [expr {$x0 + 0.15}]
    vline locali $source -0.085 0.98 0.085
    tap VSS $source 0
    mcon [expr {$end - 0.15}] 0.895
    via1 [expr {$end - 0.15}] 0.895
    return [list [expr {$lower_gate + $stack_l / 2.0}] [expr {$upper_gate + $stack_l / 2.0}] [expr {$end - 0.15}]]
}

# ROW
# One bitcell with its read stack, one REFC stack, and the row's share of
# the column lines. Odd rows are mirrored about the VDD rail.
proc draw_row {name lift} {
    global pull_down_w pull_up_w access_w row_height width
    global wblb_x vdd_x wbl_x stack_x stack_pitch lift_x
    load $name
    set height $row_height

    # wells and rails
    rect nwell 0 1.75 $width [expr {$height + 0.5}]
    rail VSS 0
    rail VDD $height
    hline metal1 0.45 0 $width 0.115
    hline metal1 2.15 0 $width 0.115

    # storage core, pull-downs and access devices on one strip
    set n_bottom 0.75
    rect ndiff 0.40 $n_bottom 3.10 [expr {$n_bottom + $access_w}]
    rect ndiff 1.10 $n_bottom 2.40 [expr {$n_bottom + $pull_down_w}]
    set p_bottom 2.50
    rect pdiff 0.95 $p_bottom 2.55 [expr {$p_bottom + $pull_up_w}]

    # access gates, pads below the strip on the write wordline
    foreach x {0.775 2.725} {
        vline poly $x 0.45 [expr {$n_bottom + $access_w + 0.13}] 0.075
        poly_pad $x 0.45
        square mcon $x 0.45 0.085
    }

    # inverter gates: QB drives x 2.075, Q drives x 1.425
    foreach x {1.425 2.075} {
        vline poly $x [expr {$n_bottom - 0.13}] $p_bottom 0.075
        vline poly $x 2.315 [expr {$p_bottom + $pull_up_w + 0.13}] 0.09
    }
    poly_pad 1.425 2.15 y
    poly_pad 2.075 1.70 y

    # diffusion contacts
    foreach x {0.55 1.10 1.75 2.40 2.95} {
        diffusion_contact n $x 0.81 0.98
    }
    foreach x {1.10 1.75 2.40} {
        diffusion_contact p $x 2.56 2.73
    }

    # cross coupling in li, the columns kept clear of the gate pads
    vline locali 1.02 0.73 2.81 0.085
    vline locali 2.48 0.73 2.81 0.085
    hline locali 1.70 0.935 2.075 0.085
    set stack_gates [read_stack $stack_x]
    hline locali 2.15 1.425 [lindex $stack_gates 0] 0.085

    # supplies
    vline locali 1.75 -0.085 0.98 0.085
    tap VSS 1.75 0
    vline locali 1.75 2.56 [expr {$height + 0.085}] 0.085
    tap VDD 1.75 $height
    foreach x {6.0 11.5} {
        tap VDD $x $height
    }

    # read wordline onto the upper read device
    square mcon [lindex $stack_gates 1] 2.15 0.085

    # REFC stack, gates on VSS or on LIFT
    set copy_x [expr {$stack_x + $stack_pitch}]
    set copy_gates [read_stack $copy_x]
    set source [expr {$copy_x + 0.15}]
    vline locali $source 0.98 2.235 0.085
    if {$lift} {
        hline locali 2.15 [expr {$source - 0.085}] [lindex $copy_gates 0] 0.085
        hline locali 2.15 [lindex $copy_gates 1] [expr {$lift_x + 0.085}] 0.085
        vline locali $lift_x 1.45 2.235 0.085
        mcon $lift_x 1.45
        via1 $lift_x 1.45
        vline metal2 $lift_x 1.30 $height 0.15
    } else {
        hline locali 2.15 [expr {$source - 0.085}] [lindex $copy_gates 1] 0.085
    }

    # column lines in metal2
    set shields [list [expr {$stack_x + 0.15}] $source [expr {$copy_x + $stack_pitch + 0.15}]]
    foreach x [concat $wblb_x $vdd_x $wbl_x [lindex $stack_gates 2] [lindex $copy_gates 2] $shields] {
        vline metal2 $x 0 $height 0.15
    }
    foreach x [list $wblb_x $wbl_x] {
        mcon $x 0.895
        via1 $x 0.895
    }
    foreach x $shields {
        via1 $x 0
    }
    via1 $vdd_x $height
    save $name
}

# PERIPHERY DEVICES
# A device sits between its rail and a routing channel; every terminal off
# the rails reaches its track in the channel by a metal2 stub.
set stubs {}

proc mos {type xg edge direction w l source gate drain {gap 0.8}} {
    global stubs
    set offset [expr {max(0.5, $l / 2.0 + 0.15)}]
    set far [expr {$edge + $direction * $w}]
    set rail [expr {$edge - $direction * $gap}]
    rect ${type}diff [expr {$xg - $offset - 0.15}] $edge [expr {$xg + $offset + 0.15}] $far
    rect poly [expr {$xg - $l / 2.0}] [expr {$edge - $direction * 0.13}] \
        [expr {$xg + $l / 2.0}] [expr {$far + $direction * 0.13}]

    # gate pad, on the rail side for a dummy
    if {$gate eq "VSS"} {
        set pad [expr {$edge - $direction * 0.32}]
        vline poly $xg $edge $pad [expr {min($l / 2.0, 0.165)}]
        poly_pad $xg $pad
        vline locali $xg $rail $pad 0.085
        tap VSS $xg $rail
    } else {
        set pad [expr {$far + $direction * 0.32}]
        vline poly $xg $far $pad [expr {min($l / 2.0, 0.165)}]
        poly_pad $xg $pad
        mcon $xg $pad
        via1 $xg $pad
        lappend stubs [list $xg $pad $gate]
    }

    # source and drain
    foreach x [list [expr {$xg - $offset}] [expr {$xg + $offset}]] net [list $source $drain] {
        diffusion_contact $type $x [expr {$edge + $direction * 0.06}] [expr {$far - $direction * 0.06}]
        if {$net in {VDD VSS}} {
            vline locali $x [expr {$rail - $direction * 0.165}] $edge 0.085
            tap $net $x $rail
        } else {
            set point [expr {$far - $direction * 0.145}]
            mcon $x $point
            via1 $x $point
            lappend stubs [list $x $point $net]
        }
    }
}

# Input pair on one strip, A B B A, with a dummy at each end. REFC (A)
# leaves on the channel side and RBL (B) on the rail side, so neither
# line's wiring runs beside or across the other's. Returns the height of
# the RBL strap and the x of its gate pads.
proc input_pair {center edge direction gap} {
    global input_w input_l input_fingers stubs
    set w [expr {double($input_w) / $input_fingers}]
    set pitch [expr {$input_l + 0.30}]
    set far [expr {$edge + $direction * $w}]
    set order {}
    for {set finger 0} {$finger < $input_fingers} {incr finger} {
        lappend order [expr {$finger % 2 ? "B" : "A"}]
    }
    set order [concat $order [lreverse $order]]
    set gates [llength $order]
    set first [expr {$center - $gates * $pitch / 2.0}]
    rect ndiff [expr {$first - 0.15}] $edge [expr {$first + $gates * $pitch + 0.15}] $far
    for {set contact 0} {$contact <= $gates} {incr contact} {
        set x [expr {$first + $contact * $pitch}]
        diffusion_contact n $x [expr {$edge + $direction * 0.06}] [expr {$far - $direction * 0.06}]
        set point [expr {$far - $direction * 0.145}]
        if {$contact % 2} {
            set net TAIL
        } else {
            set net [expr {$contact == 0 || $contact == $gates ? "DIP" : \
                [lindex $order $contact] eq "A" ? "DIP" : "DIN"}]
        }
        mcon $x $point
        via1 $x $point
        lappend stubs [list $x $point $net]
    }

    # gates, with pads beyond the strip on the side of their line
    set strap [expr {$edge - $direction * 0.55}]
    set pads {}
    foreach side $order index [lsearch -all $order *] {
        set xg [expr {$first + ($index + 0.5) * $pitch}]
        rect poly [expr {$xg - $input_l / 2.0}] [expr {$edge - $direction * 0.13}] \
            [expr {$xg + $input_l / 2.0}] [expr {$far + $direction * 0.13}]
        if {$side eq "A"} {
            set pad [expr {$far + $direction * 0.32}]
            vline poly $xg $far $pad 0.165
            lappend stubs [list $xg $pad REFC]
        } else {
            set pad $strap
            vline poly $xg $edge $pad 0.165
            lappend pads $xg
        }
        poly_pad $xg $pad
        mcon $xg $pad
        via1 $xg $pad
    }

    # dummies, every terminal on VSS
    set step [expr {0.15 + 0.27 + max(0.5, $input_l / 2.0 + 0.15) + 0.15}]
    foreach xg [list [expr {$first - $step}] [expr {$first + $gates * $pitch + $step}]] {
        mos n $xg $edge $direction $w $input_l VSS VSS VSS $gap
    }
    return [list $strap $pads]
}

# Channel: metal1 tracks, metal2 stubs from the terminals; a net named
# twice, such as VSS, gets a track at each place
proc channel {top tracks extra} {
    global stubs
    set result {}
    set rows {}
    set spans {}
    foreach net $tracks index [lsearch -all $tracks *] {
        set y [expr {$top - 0.25 - 0.5 * $index}]
        if {![dict exists $result $net]} {
            dict set result $net $y
        }
        dict lappend rows $net $y
        set xs [expr {[dict exists $extra $net] ? [dict get $extra $net] : {}}]
        foreach stub $stubs {
            if {[lindex $stub 2] eq $net} {
                lappend xs [lindex $stub 0]
            }
        }
        if {$xs eq {}} {
            error "no connection on track $net"
        }
        dict set spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    foreach stub $stubs {
        if {[lindex $stub 2] ni $tracks} {
            error "no track for [lindex $stub 2]"
        }
    }

    # stubs on different nets must not share metal2
    set segments {}
    foreach stub $stubs {
        lassign $stub x point net
        set y [dict get $result $net]
        lappend segments [list $x [expr {min($point, $y) - 0.16}] [expr {max($point, $y) + 0.16}] $net]
    }
    foreach one $segments {
        foreach other $segments {
            lassign $one x1 low1 high1 net1
            lassign $other x2 low2 high2 net2
            if {$net1 ne $net2 && abs($x1 - $x2) < 0.40 && $low1 < $high2 + 0.14 && $low2 < $high1 + 0.14} {
                error "stubs of $net1 and $net2 collide at x $x1"
            }
        }
    }

    foreach segment $segments {
        lassign $segment x low high net
        vline metal2 $x $low $high 0.13
        via1 $x [dict get $result $net]
    }
    dict for {net span} $spans {
        lassign $span left right
        foreach y [dict get $rows $net] {
            hline metal1 $y [expr {$left - 0.16}] [expr {$right + 0.16}] 0.13
        }
    }
    set stubs {}
    return $result
}

proc trunk {x y1 y2} {
    via1 $x $y1
    via1 $x $y2
    via2 $x $y1
    via2 $x $y2
    vline metal3 $x $y1 $y2 0.2
}

proc port_label {name layer x y {port 1}} {
    square $layer $x $y 0.07
    label $name c $layer
    if {$port} {
        port make
    }
}

# PLACEMENT
# getcell puts the lower left corner of the cell's bounding box on the box
proc place {cell x y flip} {
    global bounds
    lassign $bounds($cell) x1 y1 x2 y2
    set left [expr {[grid $x] + $x1}]
    if {$flip} {
        set base [expr {[grid $y] - $y2}]
        box $left $base $left $base
        getcell $cell v
    } else {
        set base [expr {[grid $y] + $y1}]
        box $left $base $left $base
        getcell $cell
    }
}

proc measure {cell} {
    global bounds
    load $cell
    select top cell
    set bounds($cell) [box values]
}

# BUILD ROWS
file mkdir $out_dir
cd $out_dir
file delete {*}[glob -nocomplain *.mag *.ext]
draw_row eggbit_row 0
draw_row eggbit_row_lift 1
measure eggbit_row
measure eggbit_row_lift

# ARRAY
load eggbit_column
for {set row 0} {$row < $rows} {incr row} {
    set cell [expr {$row in $lift_rows ? "eggbit_row_lift" : "eggbit_row"}]
    if {$row % 2} {
        place $cell 0 [expr {($row + 1) * $row_height}] 1
    } else {
        place $cell 0 [expr {$row * $row_height}] 0
    }
}
set rbl_x [expr {$stack_x + 2 * $stack_l + 0.95}]
set refc_x [expr {$rbl_x + $stack_pitch}]
set trunk_x {DIP 0.6 DIN 1.4 SAE 2.2 OUTP 3.0 OUTN 3.8}
set exit_x {PRE_B 15.78 VREF 15.08 Q 14.0} ;# port lines down to the bottom edge
set exit_via_x 14.7
set rbl_drop_x 5.85
set rbl_strap_end 3.6 ;# RBL's load against REFC's, which also sees the next column

# PRECHARGE, REFC SWITCH AND FIRST STAGE
set vdd_first -1.6
rail VDD $vdd_first
set edge [expr {$vdd_first - 0.8}]
set widest [expr {max($precharge_w, $reset_w)}]
rect nwell 0 [expr {$edge - $widest - 0.6}] $width [expr {$vdd_first + 0.5}]
mos p 4.5 $edge -1 $reset_w $short_l VDD SAE DIP
mos p [expr {$rbl_x - 0.5}] $edge -1 $precharge_w $precharge_l VDD PRE_B RBL
mos p 11.5 $edge -1 $reset_w $short_l DIN SAE VDD
mos p [expr {$refc_x - 0.5}] $edge -1 $precharge_w $precharge_l VREF PRE_B REFC
foreach x [list $rbl_x $refc_x] {
    vline metal2 $x [expr {$edge - $precharge_w + 0.145}] 0 0.15
}
vline metal2 $vdd_x $vdd_first 0 0.15
via1 $vdd_x $vdd_first

set top [expr {$edge - $widest - 0.8}]
set tracks {PRE_B SAE VREF VSS RBL VSS REFC VSS DIP DIN TAIL}
set pair_gap 1.3
set bottom [expr {$top - 0.5 * [llength $tracks]}]
set widest [expr {max(double($input_w) / $input_fingers, $tail_w)}]
set vss_first [expr {$bottom - 0.8 - $widest - $pair_gap}]
set edge [expr {$vss_first + $pair_gap}]
rail VSS $vss_first
mos n 4.5 $edge 1 $tail_w $tail_l VSS SAE TAIL $pair_gap
lassign [input_pair 11.0 $edge 1 $pair_gap] strap pads
set first [channel $top $tracks [list VSS [list 4.0 $vss_strap_x] PRE_B $exit_via_x \
    VREF [list 12.4 $exit_via_x] DIP [dict get $trunk_x DIP] DIN [dict get $trunk_x DIN] \
    SAE [dict get $trunk_x SAE] RBL $rbl_drop_x]]

# RBL drops past the pair's left end to its strap on the rail side
via1 $rbl_drop_x [dict get $first RBL]
vline metal2 $rbl_drop_x $strap [dict get $first RBL] 0.14
hline metal2 $strap $rbl_strap_end [expr {[tcl::mathfunc::max {*}$pads] + 0.16}] 0.14
foreach net $tracks index [lsearch -all $tracks *] {
    if {$net eq "VSS"} {
        via1 $vss_strap_x [expr {$top - 0.25 - 0.5 * $index}]
    }
}

# SECOND STAGE
set edge [expr {$vss_first - 0.8}]
set widest [expr {max($stage_switch_w, $latch_n_w, $clock_n_w)}]
mos n 5.1 $edge -1 $stage_switch_w $short_l VSS DIP OUTP
mos n 7.0 $edge -1 $latch_n_w $short_l VSS OUTN OUTP
mos n 9.0 $edge -1 $latch_n_w $short_l OUTN OUTP VSS
mos n 10.9 $edge -1 $stage_switch_w $short_l OUTN DIN VSS
mos n 13.1 $edge -1 $clock_n_w $short_l VSS SAE SAEB
set top [expr {$edge - $widest - 0.8}]
set tracks {DIP DIN SAE SAEB OUTP OUTN TOP}
set bottom [expr {$top - 0.5 * [llength $tracks]}]
set widest [expr {max($latch_tail_w, $latch_p_w, $clock_p_w)}]
set edge [expr {$bottom - 0.8 - $widest}]
set vdd_second [expr {$edge - 0.8}]
rail VDD $vdd_second
mos p 4.5 $edge 1 $latch_tail_w $short_l VDD SAEB TOP
mos p 7.0 $edge 1 $latch_p_w $short_l TOP OUTN OUTP
mos p 9.0 $edge 1 $latch_p_w $short_l OUTN OUTP TOP
mos p 13.1 $edge 1 $clock_p_w $short_l VDD SAE SAEB
set second [channel $top $tracks [list DIP [dict get $trunk_x DIP] DIN [dict get $trunk_x DIN] \
    SAE [dict get $trunk_x SAE] OUTP [dict get $trunk_x OUTP] OUTN [dict get $trunk_x OUTN]]]
set well_top [expr {$edge + $widest + 0.6}]

# OUTPUT LATCH AND Q DRIVER
set edge [expr {$vdd_second - 0.8}]
set widest [expr {max($sr_p_w, $driver_p_w)}]
mos p 4.5 $edge -1 $sr_p_w $short_l VDD OUTN Q1
mos p 6.1 $edge -1 $sr_p_w $short_l Q1 QN QT
mos p 8.5 $edge -1 $sr_p_w $short_l VDD OUTP Q2
mos p 10.1 $edge -1 $sr_p_w $short_l Q2 QT QN
mos p 12.5 $edge -1 $driver_p_w $short_l VDD QN Q
rect nwell 0 [expr {$edge - $widest - 0.6}] $width $well_top
set top [expr {$edge - $widest - 0.8}]
set tracks {OUTN OUTP Q1 Q2 QT QN Q}
set bottom [expr {$top - 0.5 * [llength $tracks]}]
set widest [expr {max($sr_n_w, $driver_n_w)}]
set edge [expr {$bottom - 0.8 - $widest}]
set vss_last [expr {$edge - 0.8}]
rail VSS $vss_last
mos n 4.5 $edge 1 $sr_n_w $short_l VSS OUTN QT
mos n 6.1 $edge 1 $sr_n_w $short_l QT QN VSS
mos n 8.5 $edge 1 $sr_n_w $short_l VSS OUTP QN
mos n 10.1 $edge 1 $sr_n_w $short_l QN QT VSS
mos n 12.5 $edge 1 $driver_n_w $short_l VSS QN Q
set third [channel $top $tracks [list Q [list 12.2 [dict get $exit_x Q]] OUTP [dict get $trunk_x OUTP] OUTN [dict get $trunk_x OUTN]]]

# TRUNKS AND STRAPS
foreach net {DIP DIN SAE} {
    trunk [dict get $trunk_x $net] [dict get $first $net] [dict get $second $net]
}
foreach net {OUTP OUTN} {
    trunk [dict get $trunk_x $net] [dict get $second $net] [dict get $third $net]
}
vline metal2 $vdd_strap_x $vdd_second $vdd_first 0.14
via1 $vdd_strap_x $vdd_first
via1 $vdd_strap_x $vdd_second
vline metal2 $vss_strap_x $vss_last 0 0.14
foreach y [list 0 $vss_first $vss_last] {
    via1 $vss_strap_x $y
}

# PORT LINES
# Every port but the row lines is labelled where the cell ends, at the
# top for the write bitlines and LIFT and at the bottom for the rest.
set ceiling [expr {$rows * $row_height + 0.17}]
set floor [expr {$vss_last - 0.17}]
foreach x [list $wbl_x $wblb_x] {
    vline metal2 $x [expr {$rows * $row_height}] $ceiling 0.15
}
vline metal2 $lift_x $row_height $ceiling 0.15
foreach net {PRE_B VREF} {
    set x [dict get $exit_x $net]
    set y [dict get $first $net]
    via1 $exit_via_x $y
    via2 $exit_via_x $y
    hline metal3 $y $exit_via_x [expr {$x + 0.2}] 0.2
    vline metal3 $x $floor [expr {$y + 0.2}] 0.2
}
vline metal3 [dict get $trunk_x SAE] $floor [dict get $second SAE] 0.2
via1 [dict get $exit_x Q] [dict get $third Q]
vline metal2 [dict get $exit_x Q] $floor [dict get $third Q] 0.14
vline metal2 $vdd_strap_x $floor $vdd_second 0.14

# PORTS
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row * $row_height}]
    set sign [expr {$row % 2 ? -1 : 1}]
    if {$row % 2} {
        set base [expr {$base + $row_height}]
    }
    port_label RWL$row metal1 0.2 [expr {$base + $sign * 2.15}]
    port_label WWL$row metal1 0.2 [expr {$base + $sign * 0.45}]
}
set top_label [expr {$ceiling - 0.07}]
set bottom_label [expr {$floor + 0.07}]
port_label WBL metal2 $wbl_x $top_label
port_label WBLB metal2 $wblb_x $top_label
port_label LIFT metal2 $lift_x $top_label
port_label PRE_B metal3 [dict get $exit_x PRE_B] $bottom_label
port_label VREF metal3 [dict get $exit_x VREF] $bottom_label
port_label SAE metal3 [dict get $trunk_x SAE] $bottom_label
port_label Q metal2 [dict get $exit_x Q] $bottom_label
port_label VDD metal2 $vdd_strap_x $bottom_label
port_label VSS metal1 0.2 $bottom_label
port_label RBL metal2 $rbl_x 1.6 0
port_label REFC metal2 $refc_x 1.6 0

select top cell
set size [box size]
puts "column [expr {[lindex $size 0] / 200.0}] x [expr {[lindex $size 1] / 200.0}] um"
save eggbit_column
gds write eggbit_column.gds

# COUPLING
# Two columns at the macro's pitch, capacitance only, for scripts/coupling.tcl
if {![info exists env(COLUMN_PAIR)]} {
    quit -noprompt
}
load eggbit_column_pair
measure eggbit_column
load eggbit_column_pair
place eggbit_column 0 0 0
place eggbit_column $width 0 0
save eggbit_column_pair
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice merge none
ext2spice -o eggbit_column_pair.spice
quit -noprompt
