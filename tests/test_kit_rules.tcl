# Kit rule check tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root build rule_cases]
source [file join [file dirname [info script]] check.tcl]

# Write the test layouts
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
file delete -force $cases
puts "writing the test layouts into $cases"
puts [exec $python [file join $root tests cases make_rule_cases.py] $cases 2>@1]

# Run the checker on one case, returning {exit_code output}
proc run {name} {
    global root cases
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set code [catch {exec nice -n 10 $python [file join $root scripts kit_rules.py] [file join $cases $name] 2>@1} output]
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

# Check that a case is clean
proc clean {name label} {
    lassign [run $name] code output
    check $label [expr {$code == 0 && [count $output LU.b] eq "0" && [count $output wide] eq "0"}] $output
}

# Check that a case holds exactly one violation of one rule
proc caught {name rule group label} {
    lassign [run $name] code output
    set other [expr {$group eq "LU.b" ? "wide" : "LU.b"}]
    check $label [expr {$code != 0 && [count $output $group] eq "1" && [count $output $other] eq "0" \
        && [violations $output $rule] == 1}] $output
}

puts "testing kit_rules.py on LU.b"
clean lu_b_clean.gds "an N+ strip 15 to 19 um from a tie passes"
caught lu_b_far_end.gds LU.b LU.b "a 25 um strip beside its tie fails at its far end"
lassign [run lu_b_far_end.gds] code output
check "the far end is placed at 22.5 um" [string match "*at (22.500, 0.500) um: N+ of 5.000 x 1.000 um*" $output] $output
caught lu_b_far_corner.gds LU.b LU.b "a corner 21.9 um from a tie fails"
caught lu_b_nwell_tap.gds LU.b LU.b "a P+ inside an N-well is no tie"

puts "testing kit_rules.py on the wide-line space"
clean m1_clean.gds "Metal1 at 0.25 um beside 0.5 um passes"
caught m1_close.gds M1.e wide "Metal1 at 0.2 um beside 0.5 um fails M1.e"
clean m2_clean.gds "Metal2 at 0.25 um beside 0.5 um passes"
caught m2_close.gds M2.e wide "Metal2 at 0.23 um beside 0.5 um fails M2.e"
clean m3_wide_clean.gds "Metal3 at 0.65 um beside 12 um passes"
caught m3_wide_close.gds M3.f wide "Metal3 at 0.5 um beside 12 um fails M3.f"
clean tm2_clean.gds "TopMetal2 at 5.5 um beside 6 um passes"
caught tm2_close.gds TM2.bR wide "TopMetal2 at 4.5 um beside 6 um fails TM2.bR"

puts "testing kit_rules.py on unreadable inputs"
foreach {name label} {
    garbled.gds "a garbled file fails"
    missing.gds "a missing file fails"
    empty.gds "an empty layout fails"
} {
    lassign [run $name] code output
    check $label [expr {$code != 0 && [string match "*ERROR*" $output] && [count $output LU.b] eq ""}] $output
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
