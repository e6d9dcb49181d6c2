# Finger merge tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases merge]
set out [file join $root build merged test]
source [file join [file dirname [info script]] check.tcl]
source [file join $root scripts merge_fingers.tcl]

file delete -force $out
file mkdir $out

# Merge one case, returning {exit_code output merged_text}
proc merge {case} {
    global cases out
    set target [file join $out $case]
    lassign [run_script merge_fingers.tcl [list [file join $cases $case] $target]] code output
    set text ""
    if {[file exists $target]} {
        set channel [open $target r]
        set text [read $channel]
        close $channel
    }
    list $code $output $text
}

# Return the card of an element by name, or nothing
proc card {text name} {
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    return ""
}

# Return a parameter of a card as a number, or nothing
proc parameter {line key} {
    foreach word $line {
        if {[regexp "^$key=(\\S+)$" $word -> value]} { return [merge_fingers::number $value $key] }
    }
    return ""
}

proc same {value expected} {
    expr {$value ne "" && abs($value - $expected) <= 1e-6 * abs($expected)}
}

# Compare the named parameters of a card with their expected values
proc holds {line expected} {
    foreach {key value} $expected {
        if {![same [parameter $line $key] $value]} { return 0 }
    }
    return 1
}

puts "testing merge_fingers.tcl"
lassign [merge fingers.spice] code output text
check "the hand-written case merges" [expr {$code == 0}] $output
check "the summary counts 11 MOS cards into 7 and 4 capacitors" \
    [string match "*11 MOS cards into 7, 4 capacitors kept*" $output] $output

# Three fingers, one turned round, and a two-finger device
set merged [card $text X0]
check "the fingers sum to w = 10u and ng = 5" [holds $merged {w 10e-6 ng 5 l 1e-6}] $merged
check "the turned finger's source area goes to the drain" \
    [holds $merged {ad 8e-12 as 11e-12 pd 26e-6 ps 32e-6}] $merged
check "the merged device keeps the first finger's nets" [string match "X0 a g b vss sg13_hv_nmos *" $merged] $merged
check "the merged device keeps pre_layout" [string match "* pre_layout=0*" $merged] $merged
foreach name {X1 X2 X8} {
    check "finger $name is gone" [expr {[card $text $name] eq ""}] [card $text $name]
}

# Shorted dummies
set dummy [card $text X9]
check "the shorted dummies merge" [holds $dummy {w 4e-6 ng 2 ad 2e-12 as 30e-12 pd 8e-6 ps 200e-6}] $dummy
check "dummy X10 is gone" [expr {[card $text X10] eq ""}] [card $text X10]

# Devices that must stay apart
set channel [open [file join $cases fingers.spice] r]
set source [read $channel]
close $channel
foreach {name why} {X3 "its gate differs" X4 "its l differs" X5 "its model differs" X6 "its finger width differs"
                    X7 "it has no source area" X11 "it is an rhigh" X12 "it is an rhigh" X13 "it is a cap_cmim"
                    X14 "it is a cap_cmim" Rfloat0 "it is a resistor"} {
    check "$name stays as it is, because $why" \
        [expr {[card $text $name] ne "" && [card $text $name] eq [card $source $name]}] [card $text $name]
}

# Capacitors
set read [lsearch -all -inline -regexp [split $source "\n"] {^C}]
set written [lsearch -all -inline -regexp [split $text "\n"] {^C}]
check "every capacitor is kept in its order" [expr {[llength $read] == 4 && $read eq $written}] $written
check "the subcircuit is written whole" \
    [expr {[string match "*.subckt pair a b g h vdd vss*" $text] && [string match "*.ends pair*" $text]}] $text

# Inputs that must fail
foreach {case why} {missing.spice "a missing file" garbled_number.spice "a width that is no number"
                    garbled_nodes.spice "a MOS card with three nodes" garbled_parameter.spice "a parameter with no value"
                    no_length.spice "a MOS card with no l" truncated.spice "a netlist with no .ends"} {
    set stale [file join $out $case]
    set channel [open $stale w]
    puts $channel "stale"
    close $channel
    lassign [merge $case] code output text
    check "$why fails and leaves no output" [expr {$code != 0 && ![file exists $stale]}] $output
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
