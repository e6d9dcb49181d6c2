# Test tally

set check_root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0

# Count one check and print its result
proc check {label ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass: $label"
    } else {
        incr failed
        puts "FAIL: $label ($detail)"
    }
}

# Run one of the project's scripts with SIGNOFF_MODE set or cleared, returning {exit_code output}
proc run_script {script arguments {mode ""}} {
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_MODE)
    if {$mode ne ""} { set ::env(SIGNOFF_MODE) $mode }
    set code [catch {exec tclsh [file join $::check_root scripts $script] {*}$arguments 2>@1} output]
    unset -nocomplain ::env(SIGNOFF_MODE)
    return [list $code $output]
}

# Return the value printed as "name = value", or nothing
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} { return $value }
    return ""
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}
