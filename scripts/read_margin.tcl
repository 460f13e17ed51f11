# Read margin of one mismatch sample from the records of the margin bench.
#
# Records, one a line:
#   supply VDD
#   read PATTERN ROW STORED RBL VREF Q     levels at the sense edge, Q after it
#   offset THRESHOLD VREF                  the RBL level at which the decision flips
# A stored 1 must sit below the comparator's threshold and a stored 0 above it,
# where the threshold is this sample's VREF moved by its offset.

proc fail {message} {
    puts stderr "read_margin: $message"
    exit 1
}

proc number {word what} {
    if {![string is double -strict $word]} {
        fail "$what is not a number: $word"
    }
    return $word
}

source [file join [file dirname [info script]] read_text.tcl]

proc read_records {path} {
    set text [read_text $path]

    set records [dict create supply {} reads {} offset {}]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set where "line $number of $path"
        switch -- [lindex $fields 0] {
            supply {
                if {[llength $fields] != 2} { fail "$where: supply takes one value" }
                dict set records supply [number [lindex $fields 1] "$where: the supply"]
            }
            read {
                if {[llength $fields] != 7} { fail "$where: read takes six values" }
                set values {}
                foreach word [lrange $fields 1 end] {
                    lappend values [number $word "$where: a read value"]
                }
                if {[lindex $values 2] ni {0 1}} { fail "$where: a stored bit is 0 or 1" }
                dict lappend records reads $values
            }
            offset {
                if {[llength $fields] != 3} { fail "$where: offset takes two values" }
                dict set records offset [list [number [lindex $fields 1] "$where: the threshold"] \
                                              [number [lindex $fields 2] "$where: the reference"]]
            }
            default {
                fail "$where: unknown record '[lindex $fields 0]'"
            }
        }
    }
    foreach key {supply reads offset} {
        if {[dict get $records $key] eq {}} {
            fail "$path has no $key record"
        }
    }
    return $records
}

proc margin {records} {
    set half [expr {[dict get $records supply] / 2.0}]
    lassign [dict get $records offset] threshold reference
    set offset [expr {$threshold - $reference}]

    set worst {}
    set errors 0
    foreach read [dict get $records reads] {
        lassign $read pattern row stored rbl vref q
        set trip [expr {$vref + $offset}]
        set cell_margin [expr {$stored ? $trip - $rbl : $rbl - $trip}]
        if {$worst eq {} || $cell_margin < $worst} {
            set worst $cell_margin
        }
        if {($q > $half) != $stored} {
            incr errors
        }
    }
    return [list [expr {1000.0 * $worst}] $errors [expr {1000.0 * $offset}]]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        fail "usage: tclsh read_margin.tcl RECORDS"
    }
    lassign [margin [read_records [lindex $argv 0]]] margin_mv errors offset_mv
    puts [format "offset_mv = %.3f" $offset_mv]
    puts [format "margin_mv = %.3f" $margin_mv]
    puts "read_errors = $errors"
}
