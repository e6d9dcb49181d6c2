# chop_ctrl timing constraints

# Source clocks
create_clock -name clk4k -period 250000 -waveform {0 125000} [get_ports clk4k]
create_clock -name clk10k -period 100000 -waveform {0 50000} [get_ports clk10k]
set clocks4k [get_clocks clk4k]
set clocks10k [get_clocks clk10k]

# Walk back from a register's clock pin, through buffers and inverters, to the select
proc select_output {pin} {
    while {1} {
        set driver [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
        set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
        if {[llength $inputs] != 1} {
            return $driver
        }
        set pin $inputs
    }
}

# Return 1 or -1 for the sense of one cell arc
proc arc_sense {from to} {
    set sense [get_property [lindex [get_timing_edges -from $from -to $to] 0] sense]
    if {$sense ni {positive_unate negative_unate}} {
        error "[get_full_name $from] reaches [get_full_name $to] $sense"
    }
    expr {$sense eq "positive_unate" ? 1 : -1}
}

# Return -invert where a select output carries its source port inverted
proc invert_from {port output} {
    foreach input [get_pins -of_objects [get_cells -of_objects $output] -filter "direction == input"] {
        set sense [arc_sense $input $output]
        set pin $input
        while {1} {
            set net [get_nets -of_objects $pin]
            if {[get_ports -quiet -of_objects $net] ne ""} {
                if {[get_full_name [get_ports -of_objects $net]] eq $port} {
                    return [expr {$sense < 0 ? "-invert" : ""}]
                }
                break
            }
            set driver [get_pins -of_objects $net -filter "direction == output"]
            set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
            if {[llength $inputs] != 1} {
                break
            }
            set sense [expr {$sense * [arc_sense $inputs $driver]}]
            set pin $inputs
        }
    }
    error "$port does not reach [get_full_name $output] through buffers and inverters"
}

# Selected clocks
# The tree builder stops on two clocks at one pin, so these are created once the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set mux [select_output [get_pins bypass*/CLK]]
    set gate [select_output [get_pins fsel_state*/CLK]]

    # The held clock while MODE was low at reset release
    create_generated_clock -name held4k -combinational {*}[invert_from clk4k $mux] \
        -source [get_ports clk4k] -master_clock clk4k $mux
    # The held clock while MODE was high at reset release
    create_generated_clock -name held10k -combinational {*}[invert_from clk10k $mux] \
        -source [get_ports clk10k] -master_clock clk10k -add $mux
    # The gated clock while the 4 kHz enable is set
    create_generated_clock -name gated4k -combinational {*}[invert_from clk4k $gate] \
        -source [get_ports clk4k] -master_clock clk4k $gate
    # The gated clock while the 10 kHz enable is set
    create_generated_clock -name gated10k -combinational {*}[invert_from clk10k $gate] \
        -source [get_ports clk10k] -master_clock clk10k -add $gate
    set clocks4k [get_clocks {clk4k held4k gated4k}]
    set clocks10k [get_clocks {clk10k held10k gated10k}]

    # The mux passes one clock, and its select only moves while every register is in reset
    set_clock_groups -name held -physically_exclusive -group held4k -group held10k
    # The gate passes one clock at a time, because each enable waits for the other to fall
    set_clock_groups -name gated -logically_exclusive -group gated4k -group gated10k
    set_propagated_clock [all_clocks]
}

# Kit buffers drive the inputs, and each output sees one sg13g2_buf_1 input (2.26 fF)
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.00226 [all_outputs]

# Port budgets of one edge, because the bench drives every port with 10 ns edges
set bench_edge 10.0
set_input_delay -clock clk4k -max $bench_edge [get_ports {mode rstn}]
set_input_delay -clock clk4k -min 0 [get_ports {mode rstn}]
foreach clock {clk4k clk10k} {
    set_output_delay -clock $clock -max $bench_edge -add_delay [get_ports {chop fsel}]
    set_output_delay -clock $clock -min 0 -add_delay [get_ports {chop fsel}]
}

# Crossings and asynchronous inputs
# Each keeps a bound of three edges, which leaves one edge of logic between an input budget and
# an output budget.
set crossing_bound [expr {3 * $bench_edge}]
# The 4 kHz and 10 kHz sources are asynchronous, so a crossing keeps only a delay bound
set_max_delay $crossing_bound -ignore_clock_latency -from $clocks4k -to $clocks10k
# The same bound in the other direction
set_max_delay $crossing_bound -ignore_clock_latency -from $clocks10k -to $clocks4k
# A crossing has no common edge to hold against
set_false_path -hold -from $clocks4k -to $clocks10k
# A crossing has no common edge to hold against
set_false_path -hold -from $clocks10k -to $clocks4k
# MODE and RSTN are asynchronous, so they keep only a delay bound
set_max_delay $crossing_bound -ignore_clock_latency -from [get_ports {mode rstn}]
# MODE reaches the registers only at a synchroniser's first stage
set_false_path -hold -from [get_ports mode]
# At RSTN's release only a synchroniser's first stage has D unlike its reset value
set_false_path -hold -from [get_ports rstn]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
