# chop_ctrl through the stock OpenROAD flow

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {slow fast}
    variable stages {synth synthesis floorplan floorplan place placement cts "clock tree" route routing
        finish finish}
}

# Return a file's text, failing when it is missing
proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Split an ORFS report into a dict of section title and lines
proc flow::sections {text} {
    set found {}
    set title ""
    set lines [split $text "\n"]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [string trim [lindex $lines $i]]
        if {[string match "=====*" $line]} {
            set title [string trim [lindex $lines $i+1]]
            if {![string match "-----*" [string trim [lindex $lines $i+2]]]} {
                error "the banner of '$title' is broken"
            }
            if {[dict exists $found $title]} {
                error "'$title' appears twice"
            }
            dict set found $title {}
            incr i 2
        } elseif {$line ne ""} {
            if {$title eq ""} {
                error "can't read '$line' outside a section"
            }
            dict lappend found $title $line
        }
    }
    return $found
}

# Return the number after label in one section, of the given pattern
proc flow::number {sections title label pattern} {
    if {![dict exists $sections $title]} {
        error "section '$title' is missing"
    }
    foreach line [dict get $sections $title] {
        if {[string first "$label " $line] == 0} {
            set value [string range $line [string length $label]+1 end]
            if {![regexp "^$pattern\$" $value]} {
                error "can't read '$line' in '$title'"
            }
            return $value
        }
    }
    error "'$title' has no line '$label'"
}

# Return the count that a section of the same name holds
proc flow::count {sections name} {
    number $sections "finish $name" $name {[0-9]+}
}

# Return one corner's worst slack, max for setup and min for hold
proc flow::slack {sections corner side} {
    set value [number $sections "finish worst slack $corner" "worst slack $side" {-?[0-9]+\.[0-9]+}]
    # OpenSTA gives 1e30 where nothing is constrained, which must not pass as a large slack.
    if {abs($value) >= 1e20} {
        error "no path is constrained at $corner"
    }
    return $value
}

# Return the three figures from the closure report
proc flow::figures {text} {
    variable corners
    set sections [sections $text]
    set violations 0
    foreach name {"drc violations" "antenna violations" "unrouted nets"} {
        incr violations [count $sections $name]
    }
    set setup {}
    set hold {}
    foreach corner $corners {
        lappend setup [slack $sections $corner max]
        lappend hold [slack $sections $corner min]
    }
    dict create violations $violations \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns [tcl::mathfunc::min {*}$hold]
}

# Fail unless the final SDC carries the 5% early and late derates
proc flow::check_derates {text} {
    foreach {side factor} {early 0.9500 late 1.0500} {
        if {![regexp -line "^set_timing_derate -$side $factor\$" $text]} {
            error "the final SDC has no $side derate of $factor"
        }
    }
}

proc flow::main {} {
    variable root
    variable stages
    cd $root

    # Check the tools and the flow
    foreach tool {make yosys openroad klayout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not hold the ORFS Makefile"
    }

    # Run every stage from an empty work folder
    file delete -force build/flow
    file mkdir build/flow
    set log build/flow/flow.log
    foreach {target stage} $stages {
        puts "flow: $stage"
        flush stdout
        if {[catch {exec make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=flow/config.mk \
                $target >>& $log}]} {
            error "the flow stopped in $stage, see $log"
        }
    }

    # Read the final reports, then print
    puts "flow: reading the final reports"
    set design build/flow/%s/ihp-sg13g2/chop_ctrl/base
    check_derates [read_text [file join [format $design results] 6_final.sdc]]
    set figures [figures [read_text [file join [format $design reports] 6_closure.rpt]]]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
