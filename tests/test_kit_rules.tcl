# Kit rule check tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join [file dirname [info script]] check.tcl]

# A copy of the script and its own case folder can be given instead
set script [file join $root scripts kit_rules.py]
if {[info exists ::env(KIT_RULES_SCRIPT)]} { set script [file normalize $::env(KIT_RULES_SCRIPT)] }
set cases [file join $root build rule_cases]
if {[info exists ::env(KIT_RULES_CASES)]} { set cases [file normalize $::env(KIT_RULES_CASES)] }
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# Write the test layouts
file delete -force $cases
puts "writing the test layouts into $cases"
if {[catch {exec $python [file join $root tests cases make_rule_cases.py] $cases 2>@1} output]} {
    puts "FAIL: the test layouts could not be written ($output)"
    puts "0 passed, 1 failed"
    exit 1
}
puts "checking $script"

# Run the checker on one or more cases, returning {exit_code output}
# A run that is killed or cannot start returns -1.
proc run {args} {
    global python script cases
    set paths [lmap name $args { file join $cases $name }]
    set code 0
    if {[catch {exec nice -n 10 $python $script {*}$paths 2>@1} output options]} {
        set code -1
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} { set code [lindex $status 2] }
    }
    return [list $code $output]
}

proc count {output rule} {
    if {[regexp -line "^summary .*: LU.b (\\d+), wide space (\\d+)$" $output -> latchup wide]} {
        return [expr {$rule eq "LU.b" ? $latchup : $wide}]
    }
    return ""
}

proc violations {output rule} {
    return [llength [regexp -all -inline -line "^violation [string map {. \\.} $rule] .*$" $output]]
}

# Split the output of one run over many cases into each case's part
proc split_cases {output} {
    set parts [dict create]
    set name ""
    foreach line [split $output \n] {
        if {[regexp {^reading (.*)$} $line -> path]} { set name [file rootname [file tail $path]] }
        if {$name ne ""} { dict append parts $name "$line\n" }
    }
    return $parts
}

proc part {name} {
    global parts
    return [expr {[dict exists $parts $name] ? [dict get $parts $name] : ""}]
}

# Check that a case is clean
proc clean {name label} {
    set output [part $name]
    check $label [expr {[count $output LU.b] eq "0" && [count $output wide] eq "0"}] $output
}

# Check that a case holds exactly one violation of one rule
proc caught {name rule group label} {
    set output [part $name]
    set other [expr {$group eq "LU.b" ? "wide" : "LU.b"}]
    check $label [expr {[count $output $group] eq "1" && [count $output $other] eq "0" \
        && [violations $output $rule] == 1}] $output
}

proc um {nanometres} {
    return [format %g [expr {$nanometres / 1000.0}]]
}

# Run every layout case in one call, which keeps the test to a second or two
set names [lmap path [lsort [glob -directory $cases -tails *.gds]] { file rootname $path }]
set names [lsearch -all -inline -not -regexp $names {^(garbled|empty|two_tops|coarse_grid)$}]
puts "running the checker on [llength $names] layouts"
lassign [run {*}[lmap name $names { string cat $name .gds }]] code output
set parts [split_cases $output]
check "a run over many layouts with violations exits 1" [expr {$code == 1}] $output

puts "testing kit_rules.py on LU.b"
clean lu_b_clean "an N+ strip 15 to 19 um from a tie passes"
caught lu_b_far_end LU.b LU.b "a 25 um strip beside its tie fails at its far end"
check "the far end is placed at 22.5 um" [string match "*at (22.500, 0.500) um: N+ of 5.000 x 1.000 um*" [part lu_b_far_end]] [part lu_b_far_end]
caught lu_b_far_corner LU.b LU.b "a corner 21.9 um from a tie fails"
caught lu_b_nwell_tap LU.b LU.b "a P+ inside an N-well is no tie"
clean lu_b_reach_20000 "an N+ strip reaching 20.0 um from its tie passes"
caught lu_b_reach_20010 LU.b LU.b "an N+ strip reaching 20.01 um from its tie fails"
check "the last 10 nm is placed at 20.005 um" [string match "*at (20.005, 0.500) um: N+ of 0.010 x 1.000 um*" [part lu_b_reach_20010]] [part lu_b_reach_20010]
caught lu_b_uncontacted LU.b LU.b "a P+ island without a contact is no tie"
clean lu_b_nplus_in_nwell "N+ inside an N-well 30 um from any tie passes"
check "N+ inside an N-well is not counted" [string match "*LU.b: 0 N+ area(s)*" [part lu_b_nplus_in_nwell]] [part lu_b_nplus_in_nwell]

puts "testing kit_rules.py on the wide-line space"
clean m1_clean "Metal1 at 0.25 um beside 0.5 um passes"
caught m1_close M1.e wide "Metal1 at 0.2 um beside 0.5 um fails M1.e"
clean m2_clean "Metal2 at 0.25 um beside 0.5 um passes"
caught m2_close M2.e wide "Metal2 at 0.23 um beside 0.5 um fails M2.e"
clean m3_wide_clean "Metal3 at 0.65 um beside 12 um passes"
caught m3_wide_close M3.f wide "Metal3 at 0.5 um beside 12 um fails M3.f"
clean tm2_clean "TopMetal2 at 5.5 um beside 6 um passes"
caught tm2_close TM2.bR wide "TopMetal2 at 4.5 um beside 6 um fails TM2.bR"
caught m1_two_wide M1.e wide "two wide Metal1 lines at 0.215 um are one violation"
caught placed M1.e wide "a violation inside a placed cell is found"

puts "testing kit_rules.py on each side of every limit"
foreach {number name width space} {
    1 Metal1 {300 310} {215 220}
    2 Metal2 {390 400} {235 240}
    3 Metal3 {390 400} {235 240}
    4 Metal4 {390 400} {235 240}
    5 Metal5 {390 400} {235 240}
} {
    set prefix m$number
    set close [um [lindex $space 0]]
    lassign $width inside outside
    clean ${prefix}_e_width_$inside "a [um $inside] um $name line at $close um passes"
    caught ${prefix}_e_width_$outside M$number.e wide "a [um $outside] um $name line at $close um fails M$number.e"
    lassign $space inside outside
    caught ${prefix}_e_space_$inside M$number.e wide "$name at [um $inside] um beside 0.5 um fails M$number.e"
    clean ${prefix}_e_space_$outside "$name at [um $outside] um beside 0.5 um passes"
    clean ${prefix}_e_run_1000 "$name at $close um over a 1 um run passes"
    caught ${prefix}_e_run_1010 M$number.e wide "$name at $close um over a 1.01 um run fails M$number.e"
    clean ${prefix}_f_width_10000 "$name at 0.595 um beside 10 um passes"
    caught ${prefix}_f_width_10010 M$number.f wide "$name at 0.595 um beside 10.01 um fails M$number.f"
    caught ${prefix}_f_space_595 M$number.f wide "$name at 0.595 um beside 12 um fails M$number.f"
    clean ${prefix}_f_space_600 "$name at 0.6 um beside 12 um passes"
    clean ${prefix}_f_run_10000 "$name at 0.595 um over a 10 um run passes"
    caught ${prefix}_f_run_10010 M$number.f wide "$name at 0.595 um over a 10.01 um run fails M$number.f"
}
check "the space and run are reported" [string match "*space 0.215 um over a 1.010 um run, needs 0.22 um*" [part m1_e_run_1010]] [part m1_e_run_1010]
clean tm2_width_5000 "a 5 um TopMetal2 line at 4.995 um passes"
caught tm2_width_5010 TM2.bR wide "a 5.01 um TopMetal2 line at 4.995 um fails TM2.bR"
caught tm2_space_4995 TM2.bR wide "TopMetal2 at 4.995 um beside 6 um fails TM2.bR"
clean tm2_space_5000 "TopMetal2 at 5 um beside 6 um passes"
clean tm2_run_50000 "TopMetal2 at 4.995 um over a 50 um run passes"
caught tm2_run_50010 TM2.bR wide "TopMetal2 at 4.995 um over a 50.01 um run fails TM2.bR"
clean tm2_inductor "TopMetal2 at 4.5 um beside 6 um inside IND passes"
caught tm2_inductor_narrow TM2.bR wide "a 6 um TopMetal2 line outside IND beside a line inside it fails TM2.bR"

puts "testing kit_rules.py on unreadable inputs"
lassign [run garbled.gds missing.gds empty.gds two_tops.gds coarse_grid.gds] code output
set parts [split_cases $output]
check "a run over unreadable inputs exits 2" [expr {$code == 2}] $output
foreach {name label} {
    garbled "a garbled file fails"
    missing "a missing file fails"
    empty "an empty layout fails"
    two_tops "a layout with two top cells fails"
    coarse_grid "a 10 nm grid that cannot hold the limits fails"
} {
    set output [part $name]
    check $label [expr {[string match "*ERROR*" $output] && [count $output LU.b] eq ""}] $output
}
check "both top cells are named" [string match "*more than one top cell: *first*" [part two_tops]] [part two_tops]
check "the coarse grid is named as the cause" [string match "*database unit of 0.01 um cannot resolve*" [part coarse_grid]] [part coarse_grid]

puts "testing kit_rules.py exit codes"
lassign [run m1_clean.gds] code output
check "a clean layout exits 0" [expr {$code == 0 && [count $output wide] eq "0"}] $output
lassign [run m1_clean.gds two_tops.gds] code output
check "a clean layout beside one with two top cells exits 2" [expr {$code == 2}] $output

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
