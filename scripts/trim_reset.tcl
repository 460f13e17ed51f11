# Usage: tclsh scripts/trim_reset.tcl ?-rtl FILE? ?-testbench FILE?

proc fail {message} {
    puts stderr "trim_reset: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts read_text.tcl]

set sources [dict create -rtl [file join $root rtl eggbit_trim.sv] \
                         -testbench [file join $root tb eggbit_trim_reset_tb.sv]]
foreach {option value} $argv {
    if {![dict exists $sources $option] || $value eq ""} {
        fail "usage: tclsh scripts/trim_reset.tcl ?-rtl FILE? ?-testbench FILE?"
    }
    dict set sources $option [file normalize $value]
}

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
set files [list [dict get $sources -rtl] [dict get $sources -testbench]]
foreach path $files {
    if {![file exists $path]} {
        fail "no such file: $path"
    }
}

# COMPILE AND RUN
set image [file join $folder eggbit_trim_reset_tb.vvp]
set log [file join $folder iverilog.log]
if {[catch {exec iverilog -g2012 -o $image {*}$files >& $log}]} {
    fail "iverilog failed: see $log"
}
set log [file join $folder reset.log]
if {[catch {exec vvp -n $image >& $log}]} {
    fail "vvp failed: see $log"
}

# RESULT
# Both figures must stand once on a line of their own, as whole numbers.
set text [read_text $log]
foreach name {output_bits unknown_outputs} {
    set values [regexp -all -inline -line "^$name = (\[^\n\]*)\$" $text]
    if {[llength $values] != 2} {
        fail "$log prints $name [expr {[llength $values] / 2}] times, not once"
    }
    set value [lindex $values 1]
    if {![regexp {^\d+$} $value]} {
        fail "$log: $name '$value' is not a whole number"
    }
    set figure($name) [scan $value %d]
}
if {$figure(output_bits) == 0} {
    fail "$log checked no output bit"
}
foreach line [regexp -all -inline -line {^\d+ unknown output bits .*$} $text] {
    puts $line
}
puts "unknown_outputs = $figure(unknown_outputs)"
