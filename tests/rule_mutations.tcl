# Rule script mutation run

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join [file dirname [info script]] check.tcl]

set out [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build rule_mutations]}]]
set script [file join $root scripts kit_rules.py]
set patches [lsort [glob -nocomplain -directory [file join $root tests rule_faults] *.patch]]
if {[llength $patches] == 0} {
    puts "FAIL: no patches under tests/rule_faults"
    puts "0 passed, 1 failed"
    exit 1
}
file delete -force $out

# Run the rule tests on one copy of the script, returning {tally failed_labels output}
# The copy and its cases stay in their own folder, so the product file is never touched.
proc run_tests {name {patch ""}} {
    global root out script
    set folder [file join $out $name]
    file mkdir $folder
    set copy [file join $folder kit_rules.py]
    if {$patch eq ""} {
        file copy $script $copy
    } elseif {[catch {exec patch --silent --forward --reject-file [file join $folder rejects] \
                          -o $copy $script < $patch 2>@1} output]} {
        return [list "" {} "the patch does not apply: $output"]
    }
    set ::env(KIT_RULES_SCRIPT) $copy
    set ::env(KIT_RULES_CASES) [file join $folder cases]
    catch {exec tclsh [file join $root tests test_kit_rules.tcl] 2>@1} output
    unset ::env(KIT_RULES_SCRIPT) ::env(KIT_RULES_CASES)
    set tally ""
    regexp -line {^(\d+ passed, \d+ failed)$} $output -> tally
    set labels [lmap {line label} [regexp -all -inline -line {^FAIL: ([^(]*[^ (]) \(} $output] { set label }]
    return [list $tally $labels $output]
}

# Check that the unchanged copy passes first
puts "running the rule tests on an unchanged copy of kit_rules.py"
lassign [run_tests unchanged] tally labels output
check "the unchanged copy passes every test" [regexp {^\d+ passed, 0 failed$} $tally] $output

# Check that every planted bug fails at least one test
foreach patch $patches {
    set name [file rootname [file tail $patch]]
    puts "running the rule tests with $name"
    lassign [run_tests $name $patch] tally labels output
    check "$name is caught ($tally)" [expr {$tally ne "" && [llength $labels] > 0}] $output
    foreach label $labels { puts "    caught by: $label" }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
