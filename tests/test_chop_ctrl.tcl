# chop_ctrl reset table and reset test faults

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join [file dirname [info script]] check.tcl]

set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build test_logic]}]]
set wrapper [file join $root benches chopamp_wrapper.inc]
set time_limit 60

set chop_inputs {chop_rtl rstn mode clk4k clk10k}
set fsel_inputs {fsel_rtl rstn mode}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Join SPICE continuation lines
proc logical_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^\+(.*)$} $line - rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Return {inputs values} of one d_lut model and the instance that uses it
# The inputs come from the instance line, first input first, without the d_ prefix.
proc lut_table {text model expected} {
    set instances {}
    set tables {}
    foreach line [logical_lines $text] {
        if {[regexp -nocase "^a\\S+\\s+\\\[(\[^\]\]*)\\\]\\s+\\S+\\s+$model\\s*$" $line - ports]} {
            lappend instances $ports
        }
        if {[regexp -nocase "^\\.model\\s+$model\\s+(\\S+)(.*)$" $line - kind parameters]} {
            if {$kind ne "d_lut"} { error "$model is a $kind, not a d_lut" }
            if {![regexp {table_values\s*=\s*"([^"]*)"} $parameters - values]} {
                error "$model has no table_values string"
            }
            lappend tables $values
        }
    }
    if {[llength $instances] != 1} { error "$model is used by [llength $instances] instances, not 1" }
    if {[llength $tables] != 1} { error "$model is defined [llength $tables] times, not once" }
    set inputs {}
    foreach port [lindex $instances 0] {
        if {![regexp {^d_(\S+)$} $port - name]} { error "$model input $port is not a d_ node" }
        lappend inputs $name
    }
    if {[lsort $inputs] ne [lsort $expected]} { error "$model reads \[$inputs\], not \[$expected\]" }
    set values [lindex $tables 0]
    if {[string length $values] != (1 << [llength $inputs])} {
        error "$model has [string length $values] table values for [llength $inputs] inputs"
    }
    if {![regexp {^[01]+$} $values]} { error "$model table '$values' holds more than 0 and 1" }
    return [list $inputs $values]
}

# Look up a table for named input levels, first input as the index's least significant bit
proc lut_output {table levels} {
    lassign $table inputs values
    set index 0
    set weight 1
    foreach name $inputs {
        if {[dict get $levels $name]} { incr index $weight }
        set weight [expr {$weight * 2}]
    }
    string index $values $index
}

# Return every row with rstn high whose output is not the RTL output
proc pass_errors {table rtl} {
    set errors {}
    lassign $table inputs
    for {set index 0} {$index < (1 << [llength $inputs])} {incr index} {
        set levels {}
        set bit 0
        foreach name $inputs {
            dict set levels $name [expr {($index >> $bit) & 1}]
            incr bit
        }
        if {[dict get $levels rstn] && [lut_output $table $levels] != [dict get $levels $rtl]} {
            lappend errors $levels
        }
    }
    return $errors
}

# Return the reset rows that chop_ctrl printed as {mode clk4k clk10k} -> {chop fsel}
proc reset_rows {output} {
    set rows {}
    foreach line [split $output "\n"] {
        if {![string match "reset row:*" $line]} { continue }
        if {![regexp {^reset row: mode=([01]) clk4k=([01]) clk10k=([01]) chop=(\S+) fsel=(\S+)$} $line - mode clk4k clk10k chop fsel]} {
            error "unread reset row '$line'"
        }
        dict set rows [list $mode $clk4k $clk10k] [list $chop $fsel]
    }
    if {[dict size $rows] != 8} { error "[dict size $rows] reset rows, not 8" }
    return $rows
}

# Return the rows where the tables differ from chop_ctrl in reset, for either RTL output level
proc table_mismatches {chop_table fsel_table rows} {
    set mismatches {}
    dict for {key outputs} $rows {
        lassign $key mode clk4k clk10k
        lassign $outputs chop fsel
        foreach rtl {0 1} {
            set levels [dict create chop_rtl $rtl fsel_rtl $rtl rstn 0 mode $mode clk4k $clk4k clk10k $clk10k]
            set table_chop [lut_output $chop_table $levels]
            set table_fsel [lut_output $fsel_table $levels]
            if {$table_chop ne $chop || $table_fsel ne $fsel} {
                lappend mismatches "mode=$mode clk4k=$clk4k clk10k=$clk10k rtl=$rtl: chop_ctrl $chop $fsel, table $table_chop $table_fsel"
            }
        }
    }
    return $mismatches
}

# Return {text chop_model fsel_model} of the bench-side wrapper, or fail if it is missing
proc table_source {wrapper} {
    if {![file exists $wrapper]} { error "$wrapper is missing" }
    puts "reading the tables from [file tail $wrapper]"
    list [read_text $wrapper] ctrl_chop_lut ctrl_fsel_lut
}

proc reset_tables {source} {
    global chop_inputs fsel_inputs
    lassign $source text chop_model fsel_model
    list [lut_table $text $chop_model $chop_inputs] [lut_table $text $fsel_model $fsel_inputs]
}

# Compile and run the reset test on one RTL file, returning {exit_code output}
proc run_reset_test {name rtl {testbench ""}} {
    global root work time_limit
    if {$testbench eq ""} { set testbench [file join $root tests chop_ctrl_reset_tb.sv] }
    set dir [file join $work $name]
    file mkdir $dir
    set image [file join $dir chop_ctrl_reset_tb.vvp]
    if {[catch {exec iverilog -g2012 -s chop_ctrl_reset_tb -o $image $rtl $testbench 2>@1} message]} {
        return [list 1 "iverilog failed: $message"]
    }
    set start [clock milliseconds]
    set code [catch {exec timeout $time_limit vvp -n $image 2>@1} output]
    if {$code} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 1}]
    }
    set channel [open [file join $dir chop_ctrl_reset_tb.log] w]
    puts $channel $output
    close $channel
    puts "$name: exit $code after [expr {[clock milliseconds] - $start}] ms,\
        summary '[summary $output]', [unknown_samples $output] unknown samples"
    return [list $code $output]
}

# Copy one product file into the work folder and apply one planted fault
proc patched_copy {name file patch} {
    global root work
    set dir [file join $work $name]
    file mkdir [file dirname [file join $dir $file]]
    file copy -force [file join $root $file] [file join $dir $file]
    exec patch -p1 --quiet -d $dir -i [file join $root tests faults $patch]
    file join $dir $file
}

proc patched_rtl {name patch} {
    patched_copy $name rtl/chop_ctrl.sv $patch
}

proc summary {output} {
    if {[regexp -line {^([0-9]+) passed, ([0-9]+) failed$} $output - passed failed]} {
        return [list $passed $failed]
    }
    return {}
}

# Return the count of unknown samples that the test printed, or nothing
proc unknown_samples {output} {
    if {[regexp -line {^([0-9]+) unknown samples$} $output - count]} { return $count }
    return ""
}

# Return 1 if the watchdog's failing line is followed by the summary
proc watchdog_ended {output} {
    regexp {\] FAIL  watchdog: the test is still running\n[0-9]+ unknown samples\n[0-9]+ passed, [0-9]+ failed\s*$} $output
}

file delete -force $work
file mkdir $work
puts "running the reset tests in $work"

# Read the bench-side tables
set source_ok [expr {![catch {table_source $wrapper} source]}]
set read_ok [expr {$source_ok && ![catch {reset_tables $source} tables]}]
check "the reset tables are read" $read_ok [expr {$source_ok ? $tables : $source}]
if {$read_ok} {
    lassign $tables chop_table fsel_table
} else {
    set source {"" ctrl_chop_lut ctrl_fsel_lut}
    set chop_table [list $chop_inputs [string repeat x 32]]
    set fsel_table [list $fsel_inputs [string repeat x 8]]
}
lassign $source text chop_model fsel_model
set errors [pass_errors $chop_table chop_rtl]
check "$chop_model passes the RTL output with rstn high" [expr {$read_ok && $errors eq ""}] $errors
set errors [pass_errors $fsel_table fsel_rtl]
check "$fsel_model passes the RTL output with rstn high" [expr {$read_ok && $errors eq ""}] $errors

# Compare the tables with chop_ctrl in reset
puts "running the reset test on rtl/chop_ctrl.sv"
lassign [run_reset_test product [file join $root rtl chop_ctrl.sv]] code output
set counts [summary $output]
check "the reset test passes" [expr {$code == 0 && [llength $counts] == 2 && [lindex $counts 1] == 0}] \
    "exit $code, summary '$counts'"
check "the reset test samples no unknown output" [expr {[unknown_samples $output] eq "0"}] \
    "'[unknown_samples $output]' unknown samples"
check "the reset test ends before its watchdog" [expr {![string match "*watchdog*" $output]}] $output
set rows_ok [expr {![catch {reset_rows $output} rows]}]
check "the reset test prints 8 reset rows" $rows_ok $rows
set mismatches [expr {$rows_ok && $read_ok ? [table_mismatches $chop_table $fsel_table $rows] : "not compared"}]
check "the reset tables match chop_ctrl in reset" [expr {$mismatches eq ""}] $mismatches

# Break the pass-through in a copy
puts "running the reset test on a copy with CHOP following clk4k in reset"
lassign [run_reset_test reset_clk4k [patched_rtl reset_clk4k reset_chop_follows_clk4k.patch]] code output
set rows_ok [expr {![catch {reset_rows $output} rows]}]
set mismatches [expr {$rows_ok && $read_ok ? [table_mismatches $chop_table $fsel_table $rows] : ""}]
check "a pass-through that ignores MODE differs from the tables" [expr {[llength $mismatches] == 4}] \
    "[llength $mismatches] rows differ: $mismatches"

# Leave an output unknown in a copy
puts "running the reset test on a copy with CHOP and FSEL unknown from 1 ms"
set start [clock milliseconds]
lassign [run_reset_test unknown [patched_rtl unknown chop_unknown_after_1ms.patch]] code output
set counts [summary $output]
check "an unknown output ends the reset test by itself" \
    [expr {$code == 0 && [llength $counts] == 2 && ![string match "*watchdog*" $output]}] \
    "exit $code after [expr {[clock milliseconds] - $start}] ms"
check "an unknown output fails the reset test" [expr {[llength $counts] == 2 && [lindex $counts 1] > 0}] \
    "summary '$counts'"
set unknown [unknown_samples $output]
check "the unknown output is counted in unknown samples" [expr {[string is integer -strict $unknown] && $unknown > 0}] \
    "'$unknown' unknown samples"

# Never start the clocks in a copy of the test
puts "running a copy of the reset test whose clocks never start"
set testbench [patched_copy no_clocks tests/chop_ctrl_reset_tb.sv reset_clocks_never_start.patch]
lassign [run_reset_test no_clocks [file join $root rtl chop_ctrl.sv] $testbench] code output
set counts [summary $output]
check "a test whose clocks never start ends on the watchdog's failing line" \
    [expr {$code == 0 && [watchdog_ended $output]}] "exit $code, output ends '[string range $output end-200 end]'"
check "the watchdog counts a failure" [expr {[llength $counts] == 2 && [lindex $counts 1] > 0}] \
    "summary '$counts'"

# Feed the table reader broken copies of its deck
puts "reading broken copies of the tables"
set short [regsub "($chop_model d_lut table_values=\")0" $text {\1}]
check "a table one value short fails" [catch {lut_table $short $chop_model $chop_inputs}] ""
set garbled [regsub "($chop_model d_lut table_values=\")0" $text {\1x}]
check "a table with an x fails" [catch {lut_table $garbled $chop_model $chop_inputs}] ""
set missing [regsub -line "^\\.model $fsel_model .*$" $text ""]
check "a missing model fails" [catch {lut_table $missing $fsel_model $fsel_inputs}] ""
set renamed [string map {d_clk10k d_clk20k} $text]
check "an unknown input fails" [catch {lut_table $renamed $chop_model $chop_inputs}] ""
check "a missing wrapper fails" [catch {reset_tables [table_source [file join $work nothing.inc]]}] ""

set swapped [string map {{[d_chop_rtl d_rstn d_mode} {[d_rstn d_chop_rtl d_mode}} $text]
set swapped_ok [expr {![catch {lut_table $swapped $chop_model $chop_inputs} table]}]
check "inputs in another order read the table another way" \
    [expr {$swapped_ok && [pass_errors $table chop_rtl] ne ""}] $table
set flipped [regsub "($fsel_model d_lut table_values=\"0001110)1" $text {\10}]
set flipped_ok [expr {![catch {lut_table $flipped $fsel_model $fsel_inputs} table]}]
check "a flipped bit with rstn high fails the pass-through" \
    [expr {$flipped_ok && [pass_errors $table fsel_rtl] eq {{fsel_rtl 1 rstn 1 mode 1}}}] $table

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
