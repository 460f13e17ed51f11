# Largest square in each lobe of the butterfly, after E. Seevinck, F. J. List and
# J. Lohstroh, "Static-Noise Margin Analysis of MOS SRAM Cells", IEEE Journal of
# Solid-State Circuits, vol. 22, no. 5, 1987.
#
# Input is two blocks, each a header line and rows of two numbers in volts. The
# first block sweeps node A and reads node B, and the second sweeps B and reads A.

proc fail {message} {
    puts stderr "butterfly: $message"
    exit 1
}

source [file join [file dirname [info script]] read_text.tcl]

proc read_blocks {path} {
    set lines [split [read_text $path] "\n"]

    set blocks {}
    set points {}
    set started 0
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {![string is double -strict [lindex $fields 0]]} {
            if {$started} {
                lappend blocks $points
            }
            set points {}
            set started 1
            continue
        }
        if {!$started} {
            fail "$path line $number: data before the first header line"
        }
        if {[llength $fields] != 2} {
            fail "$path line $number: expected two numbers, found '[string trim $line]'"
        }
        foreach value $fields {
            if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
                fail "$path line $number: '$value' is not a number"
            }
        }
        lappend points $fields
    }
    if {$started} {
        lappend blocks $points
    }

    if {[llength $blocks] != 2} {
        fail "$path: expected two transfer curves, found [llength $blocks]"
    }
    foreach points $blocks index {1 2} {
        if {[llength $points] < 3} {
            fail "$path: curve $index has [llength $points] points, at least 3 are needed"
        }
        set previous {}
        foreach point $points {
            set sweep [lindex $point 0]
            if {$previous ne {} && $sweep <= $previous} {
                fail "$path: curve $index is not a rising sweep at $sweep V"
            }
            set previous $sweep
        }
    }
    return $blocks
}

# ROTATED FRAME
# u runs along the falling diagonal and v along the rising one, so the diagonal of
# a square between the curves is a vertical segment in v at one u.
proc rotate {points swap} {
    set root [expr {sqrt(2.0)}]
    set rotated {}
    foreach point $points {
        lassign $point sweep response
        if {$swap} {
            set x $response
            set y $sweep
        } else {
            set x $sweep
            set y $response
        }
        lappend rotated [list [expr {($x - $y) / $root}] [expr {($x + $y) / $root}]]
    }
    return [lsort -real -index 0 $rotated]
}

proc interpolate {curve u} {
    set low 0
    set high [expr {[llength $curve] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $curve $middle 0] <= $u} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $curve $low] u0 v0
    lassign [lindex $curve $high] u1 v1
    if {$u1 == $u0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
}

proc lobes {blocks} {
    set curve_a [rotate [lindex $blocks 0] 0]
    set curve_b [rotate [lindex $blocks 1] 1]

    set start [expr {max([lindex $curve_a 0 0], [lindex $curve_b 0 0])}]
    set stop [expr {min([lindex $curve_a end 0], [lindex $curve_b end 0])}]
    if {$start >= $stop} {
        fail "the two curves do not overlap"
    }

    # Both curves are piecewise linear, so the extremes of their distance lie on
    # the breakpoints of one or the other.
    set grid [list $start $stop]
    foreach point [concat $curve_a $curve_b] {
        set u [lindex $point 0]
        if {$u > $start && $u < $stop} {
            lappend grid $u
        }
    }

    set highest -Inf
    set lowest Inf
    foreach u $grid {
        set distance [expr {[interpolate $curve_a $u] - [interpolate $curve_b $u]}]
        set highest [expr {max($highest, $distance)}]
        set lowest [expr {min($lowest, $distance)}]
    }
    set root [expr {sqrt(2.0)}]
    return [list [expr {1000.0 * $highest / $root}] [expr {-1000.0 * $lowest / $root}]]
}

if {[llength $argv] != 1} {
    fail "usage: tclsh scripts/butterfly.tcl FILE"
}
lassign [lobes [read_blocks [lindex $argv 0]]] first second
puts [format "lobes %.1f mV and %.1f mV" $first $second]
puts [format "hnm_mv = %.1f" [expr {min($first, $second)}]]
