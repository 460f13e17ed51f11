# Margin bench: one mismatch sample of the one-column slice.
#
# The trim search runs first on the slice with mismatch switched off, as on the
# nominal macro. The sample then reads each of its 16 cells in both states at
# that code, and its comparator's threshold is found by forcing the bitline.

set root [pwd]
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
set output [simulate margin_search.sp [template margin_search.sp [list @IC@ $zeros]]]
if {![regexp -line {^trim_code = (\d+)$} $output -> code] || $code > 15} {
    fail "the search printed no code; see margin_search.log"
}
puts "trim_code = $code"

# SAMPLE
# Pattern 0 stores 0 in even rows and 1 in odd rows, pattern 1 the complement.
set pattern {}
for {set row 0} {$row < 16} {incr row} {
    set one [expr {$row % 2 ? "pattern" : "(1-pattern)"}]
    set zero [expr {$row % 2 ? "(1-pattern)" : "pattern"}]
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
    append control "tran 50p 680n\n"
    for {set read 1} {$read <= 16} {incr read} {
        set row [expr {$read - 1}]
        set stored [expr {($row + $value) % 2}]
        set sample [expr {20e-9 + $row * 40e-9 + 18e-9}]
        append control "meas tran rbl_$value\_$read find v(xslice.xcolumn0.rbl) when v(xslice.sae)=$half rise=$read\n"
        append control "meas tran vref_$value\_$read find v(xslice.vref) when v(xslice.sae)=$half rise=$read\n"
        append control "meas tran q_$value\_$read find v(q0) at=$sample\n"
        append control "echo \"read $value $row $stored \$&rbl_$value\_$read \$&vref_$value\_$read \$&q_$value\_$read\"\n"
        lappend vrefs "vref_$value\_$read"
    }
}

# Each offset run is one read of row 0, which holds 0 under pattern 0, with
# the bitline forced; a Q of 1 means the forced level lies below the threshold.
append control "alterparam pattern=0 rforce=20k\nreset\n"
append control "let centre = ([join $vrefs +]) / [llength $vrefs]\n"
append control "let low = centre - 0.06\nlet high = centre + 0.06\nlet step = 0\n"
append control "while step < 10\n"
append control "  let level = (low + high) / 2\n  alter vforce dc = \$&level\n  tran 50p 45n\n"
append control "  meas tran q_offset find v(q0) at=38n\n"
append control "  if q_offset > $half\n    let low = level\n  else\n    let high = level\n  end\n"
append control "  let step = step + 1\nend\n"
append control "meas tran vref_offset find v(xslice.vref) when v(xslice.sae)=$half rise=1\n"
append control "let threshold = (low + high) / 2\n"
append control "echo \"offset \$&threshold \$&vref_offset\"\n"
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
