# Usage: tclsh scripts/trim_rtl.tcl ?-rtl FILE? ?-testbench FILE?

proc fail {message} {
    puts stderr "trim_rtl: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts read_text.tcl]

set sources [dict create -rtl [file join $root rtl eggbit_trim.sv] \
                         -testbench [file join $root tb eggbit_trim_tb.sv]]
foreach {option value} $argv {
    if {![dict exists $sources $option] || $value eq ""} {
        fail "usage: tclsh scripts/trim_rtl.tcl ?-rtl FILE? ?-testbench FILE?"
    }
    dict set sources $option [file normalize $value]
}

# CASES
# Base model at 1.35 V: REFC(k) = 1.35 (0.835 + 0.0115 k) + 0.01
# = 1.13725 + 0.015525 k, stored 1 at 1.35 - 0.06 (4.5 - 1.5) = 1.17 V,
# stored 0 at 1.35 + 0.018 = 1.368 V. Code k passes when
# 1.17 + vos < REFC(k) <= 1.368 + vos.
set base {
    vdd 1.35 t_wl_ns 1.5 slew_v_per_ns 0.06 t_sae_ns 4.5 lift0_v 0.018 liftr_v 0.01
    r0 0.835 t0_ns 0.3 tau_ns 0.1 v1_v 0.5 vos_v 0 t_q_ns 0.5
}

# name, sequence, model plusargs over the base, lowest, highest, trim_out, flags
set cases {
    {middle search {} 3 14 8 {}}
    {edge_low search {slew_v_per_ns 0.08} 0 14 7 {EDGE}}
    {edge_high search {vos_v 0.005} 3 15 9 {EDGE}}
    {empty search {r0 0.60} - - 9 {EMPTY}}
    {broken search {tap5_v -0.05} 3 14 8 {BROKEN}}
    {single search {t_sae_ns 1.6} 14 14 14 {}}
    {column_offset search {vos3_v 0.02} 4 14 9 {}}
    {offset_low search {vos_v -0.03} 1 12 6 {}}
    {reset reset {} 3 14 8 {}}
    {programmed program {} 3 14 8 {}}
}
# middle: 2.11 < k <= 14.86, so 3 to 14 and (3 + 14) >> 1 = 8
# edge_low: stored 1 at 1.35 - 0.08 * 3 = 1.11 V, below REFC(0) = 1.137 V; (0 + 14) >> 1 = 7
# edge_high: 1.175 < REFC(k) <= 1.373, 2.43 < k and REFC(15) = 1.3701; (3 + 15) >> 1 = 9
# empty: REFC(15) = 1.35 (0.60 + 0.1725) + 0.01 = 1.0529 V, below 1.17 V; centre code 9
# broken: REFC(5) = 1.2149 - 0.05 = 1.1649 V, below 1.17 V, so 3, 4 and 6 to 14 pass; 8
# single: stored 1 at 1.35 - 0.06 * 0.1 = 1.344 V, so of REFC(13, 14, 15) = 1.3391, 1.3546, 1.3701 only 14
# column_offset: column 3 needs 1.19 < REFC(k), 3.40 < k; (4 + 14) >> 1 = 9
# offset_low: 1.14 < REFC(k) <= 1.338, 0.18 < k <= 12.93; (1 + 12) >> 1 = 6
# reset: the middle window, searched again after a reset part-way through
# programmed: the middle window, then 32 reads at code 8 with no wrong bit

# COMPILE
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set; run this through signoff"
}
set folder $env(SIGNOFF_DIR)
if {![file isdirectory $folder]} {
    fail "no such folder: $folder"
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set files [list [dict get $sources -rtl] [file join $root model eggbit_model.sv] [dict get $sources -testbench]]
foreach path $files {
    if {![file exists $path]} {
        fail "no such file: $path"
    }
}
set image [file join $folder eggbit_trim_tb.vvp]
set log [file join $folder iverilog.log]
if {[catch {exec iverilog -g2012 -o $image {*}$files >& $log}]} {
    fail "iverilog failed: see $log"
}

# RUNS
set names {trim_lowest trim_highest trim_code trim_empty trim_edge trim_broken data_errors errors}

# Each figure must stand once on a line of its own, as a whole number.
proc read_result {log} {
    set text [read_text $log]
    set result {}
    foreach name $::names {
        set values [regexp -all -inline -line "^$name = (\[^\n\]*)\$" $text]
        if {[llength $values] != 2} {
            return -code error "$log prints $name [expr {[llength $values] / 2}] times, not once"
        }
        set value [lindex $values 1]
        if {![regexp {^\d+$} $value]} {
            return -code error "$log: $name '$value' is not a whole number"
        }
        dict set result $name [scan $value %d]
    }
    return $result
}

set failures 0
set missing {}
foreach case $cases {
    lassign $case name sequence overrides lowest highest code flags
    set plusargs [list +sequence=$sequence]
    dict for {parameter value} [dict merge $base $overrides] {
        lappend plusargs +$parameter=$value
    }
    if {$lowest ne "-"} {
        lappend plusargs +expect_lowest=$lowest +expect_highest=$highest
    }
    lappend plusargs +expect_code=$code
    foreach flag {EMPTY EDGE BROKEN} {
        lappend plusargs +expect_[string tolower $flag]=[expr {$flag in $flags}]
    }

    set case_log [file join $folder $name.log]
    if {[catch {exec vvp -n $image {*}$plusargs >& $case_log}]} {
        puts "$name: no result, vvp failed (see $case_log)"
        lappend missing $name
        continue
    }
    if {[catch {read_result $case_log} result]} {
        puts "$name: no result, $result"
        lappend missing $name
        continue
    }

    set seen_flags {}
    foreach flag {EMPTY EDGE BROKEN} {
        if {[dict get $result trim_[string tolower $flag]]} {
            lappend seen_flags $flag
        }
    }
    set passed [expr {[dict get $result errors] == 0 && [dict get $result trim_code] == $code
                      && $seen_flags eq $flags}]
    if {$lowest ne "-" && ([dict get $result trim_lowest] != $lowest
                           || [dict get $result trim_highest] != $highest)} {
        set passed 0
    }
    if {!$passed} {
        incr failures
    }
    puts [format "%-14s lowest %2d  highest %2d  trim_out %2d  flags %-7s  %s" $name \
              [dict get $result trim_lowest] [dict get $result trim_highest] [dict get $result trim_code] \
              [expr {$seen_flags eq "" ? "none" : [join $seen_flags ,]}] [expr {$passed ? "pass" : "FAIL"}]]
    if {!$passed} {
        puts "    expected $lowest to $highest, trim_out $code, flags [expr {$flags eq "" ? "none" : [join $flags ,]}];\
              [dict get $result errors] testbench errors (see $case_log)"
    }
}

if {[llength $missing] > 0} {
    fail "no result from [join $missing {, }]"
}
puts "failures = $failures"
