# Margin bench: one mismatch sample of the one-column slice, in two ngspice
# runs that share nothing with any other sample. The first runs the trim
# search with mismatch switched off; the second searches the comparator's
# offset and reads every row at the code found.

set root [pwd]
source [file join $root scripts read_margin.tcl]

proc fail {message} {
    puts stderr "margin: $message"
    exit 1
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this through signoff"
    }
    return $::env($name)
}

set folder [need SIGNOFF_DIR]
set vdd [need SIGNOFF_VDD]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set half [expr {$vdd / 2.0}]
foreach path [list $header $netlist] {
    if {![file exists $path]} {
        fail "no such file: $path"
    }
}

# SPICE LEVELS
# The column's own SPICE is left out once signoff supplies the column, drawn
# and extracted, among the cells.
set levels [list [file join $root spice eggbit_control.sp]]
set drawn [regexp -nocase -line {^\s*\.subckt\s+eggbit_column\s} [read_text $netlist]]
if {!$drawn} {
    lappend levels [file join $root spice eggbit_column.sp]
}
lappend levels [file join $root benches margin_slice.sp]

# BUS LOAD OF THE OTHER 15 COLUMNS
# The other columns only load and kick VREF, so the slice carries one column
# reference and one comparator whose every device is 15 wide, one mismatch
# draw each as one wider device. They are copied here from signoff's own cells
# with mult and m at 15, so they follow the leaf cells.
set cells [read_text $netlist]
set wide {}
foreach cell {eggbit_refc eggbit_sense} {
    if {![regexp -nocase -indices -line "^\\.subckt\\s+$cell\\s" $cells start]} {
        fail "$netlist holds no .subckt $cell"
    }
    set first [lindex $start 0]
    set last [string first "\n.ends" [string tolower $cells] $first]
    if {$last < 0} {
        fail "$cell in $netlist has no .ends"
    }
    set body [string range $cells $first [expr {$last + 5}]]
    set devices [regexp -all -nocase -line {^x\S+\s} $body]
    set scaled [regsub -all -line {\mmult=1 m=1$} $body {mult=15 m=15} body]
    if {$devices == 0 || $scaled != $devices} {
        fail "$cell in $netlist has $devices devices but $scaled carry mult=1 m=1"
    }
    regsub -nocase "^\\.subckt\\s+$cell\\M" $body ".subckt ${cell}_x15" body
    append wide $body "\n"
}
set channel [open [file join $folder wide_cells.spice] w]
puts -nonewline $channel $wide
close $channel
lappend levels [file join $folder wide_cells.spice]

set includes {}
foreach path $levels {
    append includes ".include $path\n"
}

proc template {name substitutions} {
    set text [read_text [file join $::root benches $name]]
    return [string map [concat [list @ROOT@ $::root @HEADER@ $::header @NETLIST@ $::netlist \
                                     @LEVELS@ $::includes] $substitutions] $text]
}

proc simulate {deck text} {
    set path [file join $::folder $deck]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set log [file rootname $path].log
    if {[catch {exec -ignorestderr ngspice -b $deck >& $log}]} {
        fail "ngspice failed on $deck: see $log"
    }
    # Long runs print their progress without line ends, so a progress figure
    # is cut out before the lines are read.
    regsub -all {\s*Reference value :\s+[-+0-9.]+e[-+]\d+} [read_text $log] "\n" output
    if {[regexp -line -nocase {^\s*(error|fatal)\M.*$|^.*(failed!|aborted|timestep too small).*$} $output problem]} {
        fail "ngspice reported '[string trim $problem]' in $log"
    }
    return $output
}

# The extracted column is flat, and its cell nodes keep the schematic's path
# joined by underscores.
proc cell_node {row node} {
    if {$::drawn} {
        return "v(xslice.xcolumn0.xcell${row}_$node)"
    }
    return "v(xslice.xcolumn0.xcell$row.$node)"
}

cd $folder
# The kit's own ngspice settings (ngbehavior=hsa, ng_nomodcheck) keep one
# model card for each device in place of every bin, which takes the set-up of
# the slice from about 50 s to 5 s. Nominal runs agree with the default mode
# to within the step control's own scatter (3 mV on a falling bitline), and
# the mismatch draws of a seed differ between the two modes.
set channel [open .spiceinit w]
puts $channel "set num_threads=1"
puts $channel "set xtrtol=7"
puts $channel "set ngbehavior=hsa"
puts $channel "set ng_nomodcheck"
close $channel

# SEARCH
set tester [file join $root build rtl eggbit_slice_tb.vvp]
if {![file exists $tester]} {
    fail "$tester is not built; run make rtl"
}
set zeros {}
for {set row 0} {$row < 16} {incr row} {
    append zeros ".ic [cell_node $row q]=0 [cell_node $row qb]={vdd}\n"
}
set output [simulate margin_search.sp [template margin_search.sp \
    [list @IC@ $zeros @STOP@ 1602n @READ@ 1598n]]]
if {![regexp -line {^trim_code = (\d+)$} $output -> code] || $code > 15} {
    fail "the search printed no code; see margin_search.log"
}
foreach flag {lowest highest empty edge broken} {
    if {![regexp -line "^trim_$flag = (\\d+)\$" $output -> search($flag)]} {
        fail "the search printed no trim_$flag; see margin_search.log"
    }
}
if {![regexp -line {^pins (\S+) (\S+) (\S+) (\S+)$} $output -> pin0 pin1 pin2 pin3]} {
    fail "the search deck printed no TRIM pins; see margin_search.log"
}
set pins 0
foreach bit {0 1 2 3} {
    set level [number [set pin$bit] "TRIM$bit at the end of the search"]
    if {$level > $half} {
        incr pins [expr {1 << $bit}]
    }
}
if {$pins != $code} {
    fail "the search printed code $code but the TRIM pins carry $pins"
}
if {$search(empty)} {
    fail "the search found no passing code (trim_empty = 1); see margin_search.log"
}
puts "trim_code = $code"
puts "trim_lowest = $search(lowest)"
puts "trim_highest = $search(highest)"
puts "trim_edge = $search(edge)"
puts "trim_broken = $search(broken)"

# SAMPLE
# Cycles 1 to 7 read row 0, which holds 0, with the bitline forced, and
# search the offset. Cycles 8 to 23 read rows 0 to 15, cycle 24 writes 1 into
# row 0, and cycle 25 reads it back.
set period 40e-9
set first_edge 20e-9
set trials 7
set cycles 25
proc edge {cycle} {
    return [expr {$::first_edge + ($cycle - 1) * $::period}]
}
proc ns {seconds} {
    return [format %.3fn [expr {$seconds * 1e9}]]
}

set pattern {}
for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
    set row [expr {$cycle > $trials && $cycle <= $trials + 16 ? $cycle - $trials - 1 : 0}]
    set write [expr {$cycle == $cycles - 1}]
    set data [expr {$cycle >= $cycles - 1}]
    lappend pattern [list {*}[split [format %04b $row] {}] $write $data]
}
set pins {}
foreach {name index} {a3 0 a2 1 a1 2 a0 3 we 4 d0 5} {
    set previous [lindex $pattern 0 $index]
    set points "0 [expr {$previous * $vdd}]"
    for {set cycle 2} {$cycle <= $cycles} {incr cycle} {
        set value [lindex $pattern [expr {$cycle - 1}] $index]
        if {$value != $previous} {
            set change [expr {($cycle - 1) * $period}]
            append points " [ns $change] [expr {$previous * $vdd}] [ns [expr {$change + 200e-12}]] [expr {$value * $vdd}]"
            set previous $value
        }
    }
    append pins "V$name ${name}_s 0 pwl($points)\nR$name ${name}_s $name 1k\n"
}

set trim "Vlow low 0 0\n"
for {set bit 0} {$bit < 4} {incr bit} {
    set level [expr {($code >> $bit) & 1 ? "high" : "low"}]
    append trim "Rtrim$bit $level trim$bit 1k\n"
}

set states ".ic [cell_node 0 q]=0 [cell_node 0 qb]={vdd}\n"
for {set row 1} {$row < 16} {incr row} {
    append states ".ic [cell_node $row q]={vdd} [cell_node $row qb]=0\n"
}

# The offset search stops the transient twice in each trial. Once the
# precharge has let go and RBL has settled on the forcing source, the source
# is disconnected, so RBL floats behind its own load through the sense edge as
# in a read and takes the comparator's kick as REFC does; a forcing path left
# on would restore RBL after the kick and show a false offset. After the
# decision the source moves and reconnects. The first trial sits at VREF, the
# next ones step outward by 10, 20, 40 mV until both decisions are seen, then
# halve. The levels only steer the search: the offset comes from the levels
# measured at each sense edge.
set sae v(xslice.sae)
set rbl v(xslice.xcolumn0.rbl)
set refc v(xslice.xcolumn0.refc)
set control ".control\n"
append control "stop when time = [ns [expr {$first_edge - 1e-9}]]\n"
for {set cycle 1} {$cycle <= $trials} {incr cycle} {
    append control "stop when time = [ns [expr {[edge $cycle] + 1.5e-9}]]\n"
    append control "stop when time = [ns [expr {[edge $cycle] + 18e-9}]]\n"
}
append control "tran 100p [ns [expr {[edge $cycles] + 19e-9}]] 0 4n\n"
append control "let level = v(xslice.vref)\[length(v(xslice.vref)) - 1\]\n"
append control "alter vforce dc = \$&level\nresume\nalter rforce = 1e12\nresume\n"
append control "let step = 0.01\nlet have_low = 0\nlet have_high = 0\n"
append control "let trial = 1\n"
append control "while trial lt $trials\n"
append control "  let q_last = v(q0)\[length(v(q0)) - 1\]\n"
append control "  if q_last gt $half\n    let low = level\n    let have_low = 1\n"
append control "  else\n    let high = level\n    let have_high = 1\n  end\n"
append control "  if have_low * have_high gt 0\n    let level = (low + high) / 2\n"
append control "  else\n    if have_low gt 0\n      let level = low + step\n    else\n      let level = high - step\n    end\n"
append control "    let step = 2 * step\n  end\n"
append control "  alter vforce dc = \$&level\n  alter rforce = 2k\n  resume\n  alter rforce = 1e12\n  resume\n"
append control "  let trial = trial + 1\nend\n"
append control "resume\n"

# MEASURES
for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
    if {$cycle == $cycles - 1} {
        continue
    }
    set after [ns [edge $cycle]]
    append control "meas tran sense_$cycle when $sae=$half rise=1 td=$after\n"
    append control "meas tran rbl_$cycle find $rbl when $sae=$half rise=1 td=$after\n"
    append control "meas tran refc_$cycle find $refc when $sae=$half rise=1 td=$after\n"
    append control "meas tran q_$cycle find v(q0) at=[ns [expr {[edge $cycle] + 18e-9}]]\n"
    append control "echo \"sense $cycle \$&sense_$cycle\"\n"
    if {$cycle <= $trials} {
        append control "echo \"trial \$&rbl_$cycle \$&refc_$cycle \$&q_$cycle\"\n"
    } else {
        set row [expr {$cycle == $cycles ? 0 : $cycle - $trials - 1}]
        set stored [expr {$row == 0 && $cycle != $cycles ? 0 : 1}]
        append control "echo \"read $cycle $row $stored \$&rbl_$cycle \$&refc_$cycle \$&q_$cycle\"\n"
    }
}
append control ".endc"

set output [simulate margin_sample.sp [template margin_sample.sp \
    [list @PINS@ $pins @TRIM@ $trim @IC@ $states @CONTROL@ $control]]]

# A sense edge that is missing from its cycle would let a measure find the
# next cycle's.
set senses 0
foreach {line cycle time} [regexp -all -line -inline {^sense (\d+) (\S+)$} $output] {
    set delay [expr {[number $time "the sense edge of cycle $cycle"] - [edge $cycle]}]
    if {$delay <= 0 || $delay >= 18e-9} {
        fail [format "cycle %d has no sense edge before its Q is read (%.2f ns after the clock)" $cycle [expr {$delay * 1e9}]]
    }
    incr senses
}
if {$senses != $cycles - 1} {
    fail "margin_sample.log holds $senses sense edges, not [expr {$cycles - 1}]"
}

set records [open records.txt w]
puts $records "supply $vdd"
foreach line [split $output "\n"] {
    if {[regexp {^(read|trial) } $line]} {
        puts $records $line
    }
}
close $records

lassign [margin [read_records records.txt]] margin_mv errors offset_mv
puts [format "offset_mv = %.3f" $offset_mv]
puts [format "margin_mv = %.3f" $margin_mv]
puts "read_errors = $errors"
