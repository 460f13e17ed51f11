# Reference error before trim, at the design-centre code, from the trim bench's
# run at each corner.
#
# Usage: tclsh scripts/untrimmed.tcl TRIM_DIR CORNER...
#
# TRIM_DIR holds one folder a run of the trim bench, named after its corner
# (tt, or tt_vdd_1.35 where the row sets conditions), each with its run.log.
# Each corner named must have exactly one such folder, and its log exactly one
# line "untrimmed_error_mv = NUMBER". The figure of each corner is printed, then
# the largest with its corner. Anything missing or unreadable is an error.

proc fail {message} {
    puts stderr "untrimmed: $message"
    exit 1
}

source [file join [file dirname [info script]] read_text.tcl]

proc read_figure {log} {
    set text [read_text $log]

    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*untrimmed_error_mv\s*=\s*(.*?)\s*$} $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        fail "$log prints no untrimmed_error_mv"
    }
    if {[llength $found] > 1} {
        fail "$log prints untrimmed_error_mv [llength $found] times"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
        fail "$log: untrimmed_error_mv '$value' is not a number"
    }
    return $value
}

if {[llength $argv] < 2} {
    fail "usage: tclsh scripts/untrimmed.tcl TRIM_DIR CORNER..."
}
set trim_dir [lindex $argv 0]
if {![file isdirectory $trim_dir]} {
    fail "no such folder: $trim_dir"
}

set worst_value ""
set worst_corner ""
foreach corner [lrange $argv 1 end] {
    set runs {}
    foreach folder [glob -nocomplain -types d -directory $trim_dir *] {
        set name [file tail $folder]
        if {$name eq $corner || [string match "${corner}_*" $name]} {
            lappend runs $folder
        }
    }
    if {[llength $runs] != 1} {
        fail "$trim_dir holds [llength $runs] runs of corner $corner, not one"
    }
    set value [read_figure [file join [lindex $runs 0] run.log]]
    puts "untrimmed_error_mv $corner = $value"
    if {$worst_value eq "" || $value > $worst_value} {
        set worst_value $value
        set worst_corner $corner
    }
}
puts "untrimmed_error_mv worst = $worst_value at $worst_corner"
