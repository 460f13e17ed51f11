# Margin bench: one mismatch sample of the one-column slice.
#
# The trim search runs first on the slice with mismatch switched off, as on the
# nominal macro. The sample then reads each of its 16 cells in both states at
# that code, and its comparator's threshold is found by forcing the bitline.

set root [pwd]
package require md5
source [file join $root scripts read_margin.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this through signoff"
    }
    return $::env($name)
}

set folder [need SIGNOFF_DIR]
set vdd [need SIGNOFF_VDD]
set half [expr {$vdd / 2.0}]
foreach file {header.spice cells.spice} {
    if {![file exists [file join $folder $file]]} {
        fail "$folder has no $file"
    }
}

proc template {name substitutions} {
    set channel [open [file join $::root benches $name] r]
    set text [read $channel]
    close $channel
    return [string map [concat [list @ROOT@ $::root] $substitutions] $text]
}

proc simulate {deck text} {
    set path [file join $::folder $deck]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set log [file rootname $path].log
    if {[catch {exec -ignorestderr ngspice -b $deck >& $log} message options]} {
        fail "ngspice failed on $deck: see $log"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {[regexp -line {^(Error|ERROR|Fatal).*$|simulation\(s\) aborted|Timestep too small} $output problem]} {
        fail "ngspice reported '$problem' in $log"
    }
    return $output
}

proc cell_node {row node} {
    return "v(xslice.xcolumn0.xcell$row.$node)"
}

# SEARCH
set tester [file join $root build rtl eggbit_slice_tb.vvp]
if {![file exists $tester]} {
    fail "$tester is not built; run make rtl"
}
file delete [file join $folder slice_tb.vvp]
file link -symbolic [file join $folder slice_tb.vvp] $tester

set zeros {}
for {set row 0} {$row < 16} {incr row} {
    append zeros ".ic [cell_node $row q]=0 [cell_node $row qb]={vdd}\n"
}
cd $folder
# One thread for each ngspice run; each sample runs on one core.
set channel [open .spiceinit w]
puts $channel "set num_threads=1"
# as in the configuration: the truncation-error tolerance that ngspice drops
# to 1 when a deck holds XSPICE devices goes back to its default of 7
puts $channel "set xtrtol=7"
close $channel
# The search runs with mismatch switched off, so every sample at one corner and
# condition finds the same code. The code is kept under a digest of all that
# the search reads (its deck, the header less its sample line and seed, the
# cell netlists, the spice levels and the tester), and later samples reuse it.
set search_deck [template margin_search.sp [list @IC@ $zeros]]
set key $search_deck
foreach file [list header.spice cells.spice] {
    set channel [open $file r]
    foreach line [split [read $channel] "\n"] {
        if {![regexp {^\* |^\.option seed=} $line]} {
            append key $line "\n"
        }
    }
    close $channel
}
foreach file [concat [lsort [glob [file join $root spice *.sp]]] [list [file join $root benches margin_slice.sp] $tester]] {
    set channel [open $file r]
    fconfigure $channel -translation binary
    append key [read $channel]
    close $channel
}
set cache [file join $root build margin_search [md5::md5 -hex $key].code]
if {[file exists $cache]} {
    set channel [open $cache r]
    set code [string trim [read $channel]]
    close $channel
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        fail "$cache holds no code"
    }
    puts "search_reused = 1"
} else {
    set output [simulate margin_search.sp $search_deck]
    if {![regexp -line {^trim_code = (\d+)$} $output -> code] || $code > 15} {
        fail "the search printed no code; see margin_search.log"
    }
    # written whole under another name first, so that a parallel sample never
    # reads half a file
    file mkdir [file dirname $cache]
    set partial $cache.[pid]
    set channel [open $partial w]
    puts $channel $code
    close $channel
    file rename -force $partial $cache
    puts "search_reused = 0"
}
puts "trim_code = $code"

# SAMPLE
# Pattern 0 stores 0 in even rows and 1 in odd rows, pattern 1 the complement.
set pattern {}
for {set row 0} {$row < 16} {incr row} {
    set one [expr {$row % 2 ? "(1-pattern)" : "pattern"}]
    set zero [expr {$row % 2 ? "pattern" : "(1-pattern)"}]
    append pattern ".ic [cell_node $row q]={vdd*$one} [cell_node $row qb]={vdd*$zero}\n"
}
set trim {}
for {set bit 0} {$bit < 4} {incr bit} {
    set level [expr {($code >> $bit) & 1 ? "high" : "low"}]
    append trim "Rtrim$bit $level trim$bit 1k\n"
}

set control ".control\n"
set vrefs {}
foreach value {0 1} {
    if {$value} {
        append control "alterparam pattern=1\nreset\n"
    }
    append control "tran 50p 680n 0 1n\n"
    for {set read 1} {$read <= 16} {incr read} {
        set row [expr {$read - 1}]
        set stored [expr {($row + $value) % 2}]
        set sample [expr {20e-9 + $row * 40e-9 + 18e-9}]
        append control "meas tran rbl_$value\_$read find v(xslice.xcolumn0.rbl) when v(xslice.sae)=$half rise=$read\n"
        append control "meas tran vref_$value\_$read find v(xslice.vref) when v(xslice.sae)=$half rise=$read\n"
        append control "meas tran q_$value\_$read find v(q0) at=$sample\n"
        append control "echo \"read $value $row $stored \$&rbl_$value\_$read \$&vref_$value\_$read \$&q_$value\_$read\"\n"
        # each pattern runs in its own plot, tran1 and tran2
        lappend vrefs "tran[expr {$value + 1}].vref_$value\_$read"
    }
}

# Each offset run is one read of row 0, which holds 0 under pattern 0, with
# the bitline forced; a Q of 1 means the forced level lies below the threshold.
# Every tran makes a new plot, so the search keeps its own vectors in the
# const plot and carries each run's figures across in control variables.
# Seven halvings of the 120 mV window leave the threshold within 0.5 mV.
append control "alterparam pattern=0\nalterparam rforce=20k\nreset\n"
append control "setplot const\n"
append control "let centre = ([join $vrefs +]) / [llength $vrefs]\n"
append control "let low = centre - 0.06\nlet high = centre + 0.06\nlet level = centre\nlet step = 0\n"
append control "while step < 7\n"
append control "  let level = (low + high) / 2\n  alter vforce dc = \$&level\n  tran 50p 45n 0 1n\n"
append control "  meas tran q_offset find v(q0) at=38n\n"
append control "  meas tran vref_run find v(xslice.vref) when v(xslice.sae)=$half rise=1\n"
append control "  set q_run = \"\$&q_offset\"\n  set vref_offset = \"\$&vref_run\"\n"
append control "  setplot const\n  let q_level = \$q_run\n"
append control "  if q_level > $half\n    let low = level\n  else\n    let high = level\n  end\n"
append control "  let step = step + 1\nend\n"
append control "let threshold = (low + high) / 2\n"
append control "echo \"offset \$&threshold \$vref_offset\"\n"
append control ".endc"

set output [simulate margin_sample.sp [template margin_sample.sp [list @IC@ $pattern @TRIM@ $trim @CONTROL@ $control]]]
set records [open records.txt w]
puts $records "supply $vdd"
foreach line [split $output "\n"] {
    if {[regexp {^(read|offset) } $line]} {
        puts $records $line
    }
}
close $records

lassign [margin [read_records records.txt]] margin_mv errors offset_mv
puts [format "offset_mv = %.3f" $offset_mv]
puts [format "margin_mv = %.3f" $margin_mv]
puts "read_errors = $errors"
