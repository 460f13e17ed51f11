# Coupling into REFC and the capacitance of RBL and REFC, from a flat SPICE
# netlist of two or more columns extracted side by side. Each column's nets
# are named COLUMN/RBL and COLUMN/REFC.

proc fail {message} {
    puts stderr "coupling: $message"
    exit 1
}

source [file join [file dirname [info script]] read_text.tcl]

proc farads {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 a 1e-18}
    if {[regexp -nocase {^([-+0-9.eE]+?)([fpna]?)$} $text -> number unit]
        && [string is double -strict $number]} {
        set unit [string tolower $unit]
        return [expr {$unit eq "" ? $number : $number * [dict get $scales $unit]}]
    }
    return ""
}

if {[llength $argv] != 1} {
    fail "usage: tclsh scripts/coupling.tcl NETLIST"
}
set path [lindex $argv 0]

proc add {name key value} {
    upvar 1 $name table
    set sum [expr {[dict exists $table $key] ? [dict get $table $key] : 0.0}]
    dict set table $key [expr {$sum + $value}]
}

# CAPACITORS
set total [dict create]
set between [dict create]
set number 0
foreach line [split [read_text $path] "\n"] {
    incr number
    if {![regexp {^[cC]\S*\s} $line]} {
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 4} {
        fail "$path line $number: expected a name, two nodes and a value"
    }
    lassign $fields name first second value
    set farads [farads $value]
    if {$farads eq ""} {
        fail "$path line $number: '$value' is not a capacitance"
    }
    foreach node [list $first $second] {
        add total $node $farads
    }
    add between [lsort [list $first $second]] $farads
}

set columns {}
dict for {node value} $total {
    if {[regexp {^(.+)/REFC$} $node -> column] && [dict exists $total $column/RBL]} {
        lappend columns $column
    }
}
set columns [lsort $columns]
if {[llength $columns] < 2} {
    fail "$path: found [llength $columns] columns with RBL and REFC, at least 2 are needed"
}

proc pair {one two} {
    global between
    set key [lsort [list $one $two]]
    return [expr {[dict exists $between $key] ? [dict get $between $key] : 0.0}]
}

# FIGURES
set worst_own 0.0
set worst_neighbour 0.0
set worst_mismatch 0.0
foreach column $columns {
    set own [pair $column/REFC $column/RBL]
    set neighbour 0.0
    foreach other $columns {
        if {$other ne $column} {
            set neighbour [expr {max($neighbour, [pair $column/REFC $other/RBL])}]
        }
    }
    set rbl [dict get $total $column/RBL]
    set refc [dict get $total $column/REFC]
    if {$rbl <= 0 || $refc <= 0} {
        fail "$path: $column has no capacitance on RBL or REFC"
    }
    set mismatch [expr {100.0 * abs($rbl - $refc) / max($rbl, $refc)}]
    puts [format "%s.refc_from_own_rbl_ff = %.4f" $column [expr {$own * 1e15}]]
    puts [format "%s.refc_from_neighbour_rbl_ff = %.4f" $column [expr {$neighbour * 1e15}]]
    puts [format "%s.rbl_ff = %.3f" $column [expr {$rbl * 1e15}]]
    puts [format "%s.refc_ff = %.3f" $column [expr {$refc * 1e15}]]
    puts [format "%s.mismatch_pct = %.2f" $column $mismatch]
    set worst_own [expr {max($worst_own, $own)}]
    set worst_neighbour [expr {max($worst_neighbour, $neighbour)}]
    set worst_mismatch [expr {max($worst_mismatch, $mismatch)}]
}
puts [format "refc_from_own_rbl_ff = %.4f" [expr {$worst_own * 1e15}]]
puts [format "refc_from_neighbour_rbl_ff = %.4f" [expr {$worst_neighbour * 1e15}]]
puts [format "mismatch_pct = %.2f" $worst_mismatch]
