# Read margin of one mismatch sample from the records of the margin bench.
#
# Records, one a line, with levels at the sense edge and Q after it:
#   supply VDD
#   read CYCLE ROW STORED RBL REFC Q
#   trial RBL REFC Q        one cycle of the offset search, RBL forced
# The comparator's offset is the RBL - REFC at which its decision flips,
# halfway between the highest trial that read 1 and the lowest that read 0.
# A stored 1 must sit below REFC plus the offset and a stored 0 above it.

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

    set records [dict create supply {} reads {} trials {}]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set where "line $number of $path"
        set values {}
        foreach word [lrange $fields 1 end] {
            lappend values [number $word "$where: a value"]
        }
        switch -- [lindex $fields 0] {
            supply {
                if {[llength $values] != 1} { fail "$where: supply takes one value" }
                dict set records supply [lindex $values 0]
            }
            read {
                if {[llength $values] != 6} { fail "$where: read takes six values" }
                if {[lindex $values 2] ni {0 1}} { fail "$where: a stored bit is 0 or 1" }
                dict lappend records reads $values
            }
            trial {
                if {[llength $values] != 3} { fail "$where: trial takes three values" }
                dict lappend records trials $values
            }
            default {
                fail "$where: unknown record '[lindex $fields 0]'"
            }
        }
    }
    foreach key {supply reads trials} {
        if {[dict get $records $key] eq {}} {
            fail "$path has no $key record"
        }
    }
    return $records
}

proc offset {records} {
    set half [expr {[dict get $records supply] / 2.0}]
    set ones {}
    set zeros {}
    foreach trial [dict get $records trials] {
        lassign $trial rbl refc q
        if {$q > $half} {
            lappend ones [expr {$rbl - $refc}]
        } else {
            lappend zeros [expr {$rbl - $refc}]
        }
    }
    if {$ones eq {} || $zeros eq {}} {
        fail "the offset trials did not bracket the threshold: [llength $ones] read 1, [llength $zeros] read 0"
    }
    set below [tcl::mathfunc::max {*}$ones]
    set above [tcl::mathfunc::min {*}$zeros]
    if {$below >= $above} {
        fail [format "a trial read 1 at %.2f mV over REFC, above one that read 0 at %.2f mV" \
                  [expr {1000.0 * $below}] [expr {1000.0 * $above}]]
    }
    return [expr {($below + $above) / 2.0}]
}

proc margin {records} {
    set half [expr {[dict get $records supply] / 2.0}]
    set offset [offset $records]

    set worst {}
    set errors 0
    foreach read [dict get $records reads] {
        lassign $read cycle row stored rbl refc q
        set trip [expr {$refc + $offset}]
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
