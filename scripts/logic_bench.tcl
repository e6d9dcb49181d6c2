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
    set log [file join $dir logic.log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set figures {}
    foreach line [split [string trim $text] "\n"] {
        if {[regexp {^(failures|unknown_outputs) = ([0-9]+)$} $line - name value]} {
            dict set figures $name $value
        } elseif {[regexp {^\[} $line]} {
            puts "note: $line"
        }
    }
    if {![regexp -line {^[0-9]+ passed, [0-9]+ failed$} $text]} {
        error "the testbench stopped before its summary (see $log)"
    }
    foreach name {failures unknown_outputs} {
        if {![dict exists $figures $name]} { error "the testbench printed no $name (see $log)" }
        puts "$name = [dict get $figures $name]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {logic_bench::main} message]} {
        puts stderr "logic_bench: $message"
        exit 1
    }
}
