proc fail {message} {
    puts stderr "shmoo: $message"
    exit 1
}

source [file join [file dirname [info script]] read_text.tcl]

set benches {access macro}
set devices {ss tt ff}
set supplies {1v35 1v95}
set temperatures {0c 85c}
array set corner_of {ss ss_cold tt tt ff ff_hot}
array set figure_of {access t_access_ns macro errors}

proc is_number {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {inf|nan} $text]}]
}

# READ ONE PRINTOUT
# A printout without signoff's exit status line must be whole, so that a run
# cut short is never read as done. Once the status line is there the rest may
# be a traceback or a fault, and the figure is taken only from a summary line
# that still holds it.
proc read_printout {path bench device supply temperature} {
    global corner_of figure_of
    set lines {}
    foreach line [split [string trimright [read_text $path]] "\n"] {
        lappend lines [string trimright $line]
    }

    set status ""
    set last [lindex $lines end]
    if {[regexp {^signoff sim exited with status (\d+)$} $last -> status]} {
        set lines [lrange $lines 0 end-1]
    }
    set result [dict create state done figure "" status $status why ""]
    if {$status ne ""} {
        dict set result state failed
    }

    if {[llength $lines] == 0 && $status eq ""} {
        dict set result state garbled
        dict set result why "empty (a run still going, or one that was stopped)"
        return $result
    }

    set summaries {}
    set missed {}
    set closed 0
    set stray {}
    foreach line $lines {
        if {[regexp "^$bench \\S+( \\w+=\\S+)*: " $line]} {
            lappend summaries $line
        } elseif {[regexp {^Not a sign-off\. } $line]} {
            incr closed
        } elseif {[regexp {^signoff sim exited with status } $line]} {
            lappend stray "an exit status line before the end"
        } elseif {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row state text]} {
            if {![string match "met*" $state] && ![string match "measured*" $state]} {
                lappend missed "row $row $state: [lindex [split $text ";"] 0]"
            }
        } elseif {$line ne ""} {
            lappend stray "unknown line '[string range $line 0 59]'"
        }
    }

    # Summary line
    if {[llength $summaries] != 1} {
        if {$status ne "" && [llength $summaries] == 0} {
            dict set result why "no summary line"
            return $result
        }
        dict set result state garbled
        dict set result why "[llength $summaries] summary lines of the $bench bench, not one"
        return $result
    }
    set summary [lindex $summaries 0]
    regexp {^(\S+) (\S+)((?: \w+=\S+)*): (.*)$} $summary -> - corner conditions words
    set at [dict create temp "" vdd ""]
    foreach condition [split [string trim $conditions]] {
        lassign [split $condition =] name value
        dict set at $name $value
    }
    set temp [dict get $at temp]
    set vdd [dict get $at vdd]
    set wanted_vdd [string map {v .} $supply]
    set wanted_temp [string trimright $temperature c]
    if {$corner ne $corner_of($device) || ![is_number $vdd] || ![is_number $temp]
        || $vdd != $wanted_vdd || $temp != $wanted_temp} {
        dict set result state garbled
        dict set result why "the run is at '$corner$conditions', not $corner_of($device) temp=$wanted_temp vdd=$wanted_vdd"
        return $result
    }

    # Figures
    # A run that broke prints its fault in place of the name=value list.
    set values [dict create]
    set fault ""
    foreach word [split [string map [list ", " \x01] $words] \x01] {
        if {[regexp {^(\w+)=(\S+)$} $word -> name value]} {
            dict set values $name $value
        } else {
            set fault $words
            break
        }
    }
    set name $figure_of($bench)
    if {$fault eq "" && [dict exists $values $name]} {
        set value [dict get $values $name]
        if {[is_number $value] && ($bench ne "macro" || ([string is integer -strict $value] && $value >= 0))} {
            dict set result figure $value
        } elseif {$status eq ""} {
            dict set result state garbled
            dict set result why "$bench.$name '$value' is not a [expr {$bench eq "macro" ? "count" : "number"}]"
            return $result
        }
    }
    if {$status ne ""} {
        if {[llength $missed] > 0} {
            dict set result why [join $missed "; "]
        } elseif {$fault ne ""} {
            dict set result why $fault
        } else {
            dict set result why "exit status $status"
        }
        return $result
    }

    # Whole printout
    if {$fault ne ""} {
        lappend stray "a fault with no exit status line"
    } elseif {[dict get $result figure] eq ""} {
        lappend stray "no $bench.$name"
    }
    if {$closed != 1} {
        lappend stray "$closed closing lines, not one"
    }
    if {[llength $stray] > 0} {
        dict set result state garbled
        dict set result why [join $stray "; "]
    }
    return $result
}

# CELL TEXT
proc cell_text {bench run} {
    set parts {}
    set figure [dict get $run figure]
    if {$figure ne ""} {
        if {$bench eq "access"} {
            lappend parts "$figure ns"
        } elseif {$figure == 0} {
            lappend parts pass
        } else {
            lappend parts "fail, $figure wrong bits"
        }
    }
    switch [dict get $run state] {
        failed { lappend parts "run failed (exit [dict get $run status])" }
        garbled { set parts [list "garbled printout"] }
    }
    return [join $parts ", "]
}

# PRINTOUTS
if {[llength $argv] != 1} {
    fail "usage: tclsh scripts/shmoo.tcl CORNERS_DIR"
}
set folder [lindex $argv 0]
if {![file isdirectory $folder]} {
    fail "no such folder: $folder"
}

set problems {}
set names {}
foreach bench $benches {
    foreach device $devices {
        foreach supply $supplies {
            foreach temperature $temperatures {
                lappend names "${bench}_${device}_${supply}_${temperature}"
            }
        }
    }
}
foreach path [lsort [glob -nocomplain -types f -directory $folder *.txt]] {
    set name [file rootname [file tail $path]]
    if {$name ni $names} {
        lappend problems "$path is not a printout of the shmoo"
    }
}

set cells [dict create]
set not_run 0
foreach bench $benches {
    foreach device $devices {
        foreach supply $supplies {
            foreach temperature $temperatures {
                set name "${bench}_${device}_${supply}_${temperature}"
                set path [file join $folder $name.txt]
                if {![file exists $path]} {
                    dict set cells $name "not run"
                    incr not_run
                    continue
                }
                set run [read_printout $path $bench $device $supply $temperature]
                dict set cells $name [cell_text $bench $run]
                switch [dict get $run state] {
                    failed { lappend problems "$path: run failed: [dict get $run why]" }
                    garbled { lappend problems "$path: garbled printout: [dict get $run why]" }
                    done {
                        if {$bench eq "macro" && [dict get $run figure] != 0} {
                            lappend problems "$path: [dict get $run figure] wrong bits"
                        }
                    }
                }
            }
        }
    }
}

# TABLE
set header "| devices | supply |"
set rule "|---|---|"
foreach temperature $temperatures {
    set degrees [string trimright $temperature c]
    append header " access at $degrees C | macro at $degrees C |"
    append rule "---|---|"
}
puts $header
puts $rule
foreach device $devices {
    foreach supply $supplies {
        set row "| $device | [string map {v .} $supply] V |"
        foreach temperature $temperatures {
            foreach bench $benches {
                append row " [dict get $cells ${bench}_${device}_${supply}_${temperature}] |"
            }
        }
        puts $row
    }
}

foreach problem $problems {
    puts stderr "shmoo: $problem"
}
if {$not_run > 0} {
    puts stderr "shmoo: $not_run of [llength $names] runs not run"
}
if {[llength $problems] > 0} {
    exit 1
}
