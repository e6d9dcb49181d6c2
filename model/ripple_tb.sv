// Ripple testbench for the chopamp model

`timescale 1ns / 1ps

module ripple_tb #(
    parameter real VDD     = 3.3,
    parameter real VDDD    = 1.2,
    parameter integer MODE = 0,
    parameter real DUTY    = 0.5,
    parameter real DIST_DC = 1.0e-3,
    parameter real STOP_NS = 8.0e6,
    parameter real SAMPLE_NS = 5000.0,
    parameter integer PHASE = -1        // 0 or 1 holds CHOP there, as the block runs do
);

    logic mode = MODE[0];
    integer file;
    integer sample = 0;

    `include "testbench.svh"

    // signal electrode at rest on REF, test source at the pair
    assign inp = ref_out;
    initial dut.pair_test = DIST_DC;

    // held phase: reset stays low and both clocks sit at the phase's level
    initial if (PHASE >= 0) begin
        #1;
        clk4k = PHASE[0];
        clk10k = PHASE[0];
    end

    // clocks as the transistor fixture starts them, a quarter period late
    initial if (PHASE < 0) begin
        #(0.25e9 / 4.0e3);
        forever begin
            clk4k = 1'b1;
            #(DUTY * 1.0e9 / 4.0e3);
            clk4k = 1'b0;
            #((1.0 - DUTY) * 1.0e9 / 4.0e3);
        end
    end

    initial if (PHASE < 0) begin
        #(0.25e9 / 10.0e3);
        forever begin
            clk10k = 1'b1;
            #(DUTY * 1.0e9 / 10.0e3);
            clk10k = 1'b0;
            #((1.0 - DUTY) * 1.0e9 / 10.0e3);
        end
    end

    // start the filter at REF, where chopping will hold it, as the transistor bench does
    // The model takes its DC state at the first step, with the held phase's
    // 10 mV at AOUT in the biquad.
    initial if (PHASE < 0) begin
        #1;
        dut.band = 0.0;
        dut.low = 0.0;
        dut.mirror = 0.0;
    end

    // release reset at 40 us
    initial if (PHASE < 0) #40000 rstn = 1'b1;

    // write the outputs against REF until the stop time, as the transistor bench does
    initial begin
        file = $fopen("model_ripple.txt", "w");
        $fdisplay(file, "time amp out ref_error");
        #(0.001);
        for (sample = 0; sample * SAMPLE_NS <= STOP_NS; sample++) begin
            $fdisplay(file, "%.10e %.10e %.10e %.10e", sample * SAMPLE_NS * 1.0e-9,
                      aout - ref_out, fout - ref_out, ref_out - vdd / 2.0);
            #(SAMPLE_NS);
        end
        $fclose(file);
        $finish;
    end

endmodule
