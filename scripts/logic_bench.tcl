# chop_ctrl and the model in Icarus

source [file join [file dirname [info script]] model_bench.tcl]

namespace eval logic_bench {}

proc logic_bench::main {} {
    set dir [file normalize [model_bench::setting SIGNOFF_DIR]]

    # Fit the model at this corner, both filter modes from one run
    model_bench::spice $dir blocks "chopamp logic bench: block runs for the model" \
        benches/model_blocks.sp ".param mode=0"
    set parameters [model_fit::parameters $dir]
    dict for {name value} $parameters {
        puts [format "note: %s = %.6g (block runs at %s)" $name $value [model_bench::setting SIGNOFF_CORNER]]
    }

    # Build the testbench on the product RTL and the fitted model
    set generated [file join $dir model_parameters.sv]
    model_bench::defparams $generated logic_tb.dut [dict merge $parameters {STEP_NS 100.0}]
    puts "logic: iverilog and vvp"
    model_bench::icarus $dir logic_tb $generated \
        [list -Plogic_tb.VDD=[model_bench::setting SIGNOFF_VDD] -Plogic_tb.VDDD=[model_bench::setting SIGNOFF_VDDD]] \
        logic.log
    lassign [read_log [file join $dir logic.log]] figures notes
    foreach note $notes { puts "note: $note" }
    dict for {name value} $figures { puts "$name = $value" }
}

# Return the figures and timed lines of a testbench log
# Every figure must be there, and the summary line too, because a run that
# stops early prints neither.
proc logic_bench::read_log {log} {
    if {![file readable $log]} { error "testbench log $log is missing" }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set found {}
    set notes {}
    foreach line [split [string trim $text] "\n"] {
        if {[regexp {^(failures|pair_failures|unknown_outputs) = ([0-9]+)$} $line - name value]} {
            dict set found $name $value
        } elseif {[regexp {^\[} $line]} {
            lappend notes $line
        }
    }
    if {![regexp -line {^[0-9]+ passed, [0-9]+ failed$} $text]} {
        error "the testbench stopped before its summary (see $log)"
    }
    set figures {}
    foreach name {failures pair_failures unknown_outputs} {
        if {![dict exists $found $name]} { error "the testbench printed no $name (see $log)" }
        dict set figures $name [dict get $found $name]
    }
    list $figures $notes
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {logic_bench::main} message]} {
        puts stderr "logic_bench: $message"
        exit 1
    }
}
