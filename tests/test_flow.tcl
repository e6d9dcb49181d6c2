# Flow script tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases flow]
source [file join [file dirname [info script]] check.tcl]
source [file join $root scripts flow.tcl]

# Return the figures of one case, or the error it raised
proc figures_of {name} {
    global cases
    if {[catch {flow::figures [flow::read_text [file join $cases $name]]} result]} {
        return [list error $result]
    }
    return $result
}

proc fails {name} {
    expr {[lindex [figures_of $name] 0] eq "error"}
}

proc same {figures name value} {
    expr {[dict exists $figures $name] && abs([dict get $figures $name] - $value) < 1e-9}
}

# Run a copy of the script under fake tools, returning {exit_code output}
proc run_copy {tools make_body} {
    global root cases
    set scratch [file join $root build test_flow]
    file delete -force $scratch
    file mkdir [file join $scratch scripts] [file join $scratch bin] [file join $scratch orfs]
    file copy [file join $root scripts flow.tcl] [file join $scratch scripts]
    close [open [file join $scratch orfs Makefile] w]
    foreach tool $tools {
        set channel [open [file join $scratch bin $tool] w]
        puts $channel "#!/bin/sh\n[expr {$tool eq "make" ? $make_body : "exit 0"}]"
        close $channel
        file attributes [file join $scratch bin $tool] -permissions 0755
    }
    set saved [array get ::env]
    set ::env(PATH) [file join $scratch bin]
    set ::env(FLOW_HOME) [file join $scratch orfs]
    set ::env(CASES) $cases
    set code [catch {exec [info nameofexecutable] [file join $scratch scripts flow.tcl] 2>@1} output]
    array unset ::env
    array set ::env $saved
    return [list $code $output]
}

proc printed_figures {output} {
    regexp -all -line {^\S+ = \S+$} $output
}

puts "testing the closure report"
set figures [figures_of slow_first.rpt]
check "3 DRC, 2 antenna and 1 unrouted read as 6 violations" [same $figures violations 6] $figures
check "setup reads 2.5 ns, the slow corner's" [same $figures setup_slack_ns 2.5] $figures
check "hold reads 0.15 ns, the fast corner's" [same $figures hold_slack_ns 0.15] $figures
set figures [figures_of fast_first.rpt]
check "with fast first, setup reads 1.25 ns, the fast corner's" [same $figures setup_slack_ns 1.25] $figures
check "with fast first, hold reads 0.08 ns, the slow corner's" [same $figures hold_slack_ns 0.08] $figures
check "a clean route reads 0 violations" [same $figures violations 0] $figures
set figures [figures_of negative.rpt]
check "a setup miss reads -1.25 ns" [same $figures setup_slack_ns -1.25] $figures
check "a hold miss reads -0.042 ns" [same $figures hold_slack_ns -0.042] $figures
foreach {name what} {nowhere.rpt "a missing report" no_fast.rpt "a missing corner" no_antenna.rpt "a missing antenna section"
                     garbled.rpt "a garbled slack" unconstrained.rpt "a corner with no constrained path"} {
    check "$what fails" [fails $name] [figures_of $name]
}

puts "testing the derate check"
check "5% early and late derates pass" [expr {![catch {flow::check_derates [flow::read_text [file join $cases derated.sdc]]}]}] derated.sdc
check "a late derate of 1.0 fails" [catch {flow::check_derates [flow::read_text [file join $cases underated.sdc]]}] underated.sdc

puts "testing the script under fake tools"
set results {build/flow/results/ihp-sg13g2/chop_ctrl/base build/flow/reports/ihp-sg13g2/chop_ctrl/base}
set finish [format {case "$*" in *finish) /bin/mkdir -p %s %s
  /bin/cp "$CASES/derated.sdc" %s/6_final.sdc
  /bin/cp "$CASES/slow_first.rpt" %s/6_closure.rpt;;
esac
exit 0} {*}$results {*}$results]
lassign [run_copy {make yosys openroad klayout} $finish] code output
check "a finished flow prints its three figures" [expr {$code == 0
    && [string match "*\nviolations = 6\nsetup_slack_ns = 2.5000\nhold_slack_ns = 0.1500*" $output]}] $output
check "the stages are reported as they run" [string match "flow: synthesis\n*flow: finish\n*" $output] $output
lassign [run_copy {make yosys openroad klayout} {case "$*" in *route) exit 2;; esac
exit 0}] code output
check "a flow that stops in routing fails and prints no figure" [expr {$code != 0 && [printed_figures $output] == 0
    && [string match "*stopped in routing*" $output]}] $output
lassign [run_copy {make yosys openroad} "exit 0"] code output
check "a missing klayout fails and prints no figure" [expr {$code != 0 && [printed_figures $output] == 0
    && [string match "*klayout*" $output]}] $output
lassign [run_copy {make yosys openroad klayout} "exit 0"] code output
check "a flow that leaves no report fails and prints no figure" [expr {$code != 0 && [printed_figures $output] == 0}] $output
file delete -force [file join $root build test_flow]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
