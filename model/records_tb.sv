// Long records on the chopamp model

`timescale 1ns / 1ps

module records_tb #(
    parameter real VDD        = 3.3,
    parameter real VDDD       = 1.2,
    parameter integer MODE    = 0,
    parameter integer KIND    = 0,      // 0 ECG shape, 1 sine, 2 noise with no input, 3 step held for half the record
    parameter real AMPLITUDE  = 1.0e-3,
    parameter real FREQUENCY  = 100.0,
    parameter real STOP_NS    = 10.0e9,
    parameter real SAMPLE_NS  = 100_000.0,
    parameter real INPUT_NS   = 10_000.0
);

    localparam real TWO_PI = 6.283185307179586;
    localparam real PI     = 3.141592653589793;
    localparam real BEAT_S = 60.0 / 72.0;

    real  signal = 0.0;
    logic mode = MODE[0];
    integer file;
    integer sample = 0;

    // Gaussian waves P, Q, R, S and T on the phase of each beat, at 72 beats a minute
    // Angles, widths and weights are typed in from Table 1 of McSharry et al., "A
    // dynamical model for generating synthetic electrocardiogram signals" (IEEE
    // Trans. Biomed. Eng., 2003). They are summed here as static Gaussians, not
    // integrated as in the paper's model, and scaled so that R peaks at AMPLITUDE.
    real angles[5]     = '{-PI / 3.0, -PI / 12.0, 0.0, PI / 12.0, PI / 2.0};
    real heights[5]    = '{1.2, -5.0, 30.0, -7.5, 0.75};
    real widths[5]     = '{0.25, 0.1, 0.1, 0.1, 0.4};

    function automatic real ecg(input real seconds);
        real phase, delta, total;
        phase = TWO_PI * (seconds / BEAT_S - $floor(seconds / BEAT_S)) - PI;
        total = 0.0;
        for (int i = 0; i < 5; i++) begin
            delta = phase - angles[i];
            total += heights[i] * $exp(-delta * delta / (2.0 * widths[i] * widths[i]));
        end
        return AMPLITUDE * total / 30.0;
    endfunction

    `include "testbench.svh"

    // input on the signal electrode
    always begin
        case (KIND)
            0: signal = ecg($realtime * 1.0e-9);
            1: signal = AMPLITUDE * $sin(TWO_PI * FREQUENCY * $realtime * 1.0e-9);
            3: signal = $realtime < STOP_NS / 2.0 ? AMPLITUDE : 0.0;
            default: signal = 0.0;
        endcase
        inp = ref_out + signal;
        #(INPUT_NS);
    end

    always #(0.5e9 / 4.0e3) clk4k = ~clk4k;

    initial begin
        #(13_131.0);
        forever #(0.5e9 / 10.0e3) clk10k = ~clk10k;
    end

    initial #40_000 rstn = 1'b1;

    // write the input, FOUT and AOUT against REF
    initial begin
        file = $fopen("record.txt", "w");
        $fdisplay(file, "time input out amp");
        #(0.001);
        forever begin
            $fdisplay(file, "%.10e %.10e %.10e %.10e", sample * SAMPLE_NS * 1.0e-9, signal,
                      fout - ref_out, aout - ref_out);
            sample = sample + 1;
            #(SAMPLE_NS);
        end
    end

    initial begin
        #(STOP_NS + 1.0);
        $fclose(file);
        $finish;
    end

endmodule
