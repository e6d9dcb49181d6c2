// chop_ctrl and model logic testbench

`timescale 1ns / 1ps

module logic_tb #(
    parameter real VDD  = 3.3,
    parameter real VDDD = 1.2
);

    localparam real PERIOD_4K  = 250_000.0;
    localparam real PERIOD_10K = 100_000.0;
    localparam real SHORTEST   = 0.99 * PERIOD_10K / 2.0;
    localparam real SIGNAL     = 5.0e-3;
    localparam real FILTER_HZ  = 600.0;
    localparam real PAIR_TEST  = 1.0e-3;
    localparam real MEAN_LIMIT = 0.1e-3;
    localparam real TONE_NS    = 10.0e6;
    localparam real SAMPLE_NS  = 10_000.0;
    localparam real TWO_PI     = 6.283185307179586;

    logic mode = 1'b0;

    logic run4k = 1'b1;
    logic run10k = 1'b1;
    int   passed = 0;
    int   failed = 0;
    int   pair_failed = 0;
    int   unknown = 0;
    real  last_chop_edge = 0.0;
    bit   last_edge_running = 1'b0;
    int   periods = 0;
    real  amplitudes[$];
    real  filter_amplitudes[$];
    real  means[$];
    real  period_ends[$];

    `include "testbench.svh"

    // 5 mV at 100 Hz and 5 mV at 600 Hz on the signal electrode
    // 600 Hz lies between the two filter corners, where the modes' gains differ about threefold.
    always begin
        inp = ref_out + SIGNAL * $sin(TWO_PI * 100.0 * $realtime * 1.0e-9)
            + SIGNAL * $sin(TWO_PI * FILTER_HZ * $realtime * 1.0e-9);
        #(1000.0);
    end

    // clocks that can be stopped low, edges apart
    always begin
        #(PERIOD_4K / 2.0);
        clk4k = run4k ? ~clk4k : 1'b0;
    end

    initial begin
        #(31_313.0);
        forever begin
            #(PERIOD_10K / 2.0);
            clk10k = run10k ? ~clk10k : 1'b0;
        end
    end

    task automatic check(input string name, input bit condition);
        if (condition) begin
            passed++;
            $display("[%0.3f ms] pass: %s", $realtime * 1.0e-6, name);
        end else begin
            failed++;
            $display("[%0.3f ms] FAIL: %s (chop=%b fsel=%b)", $realtime * 1.0e-6, name, dut.chop, dut.fsel);
        end
    endtask

    // count unknown logic outputs and analog outputs that are not numbers
    always begin
        #(1000.0);
        if ($isunknown(dut.chop) || $isunknown(dut.fsel) || aout != aout || fout != fout) begin
            unknown++;
            if (unknown <= 5)
                $display("[%0.3f ms] FAIL: unknown output (chop=%b fsel=%b)", $realtime * 1.0e-6, dut.chop, dut.fsel);
        end
    end

    // flag any CHOP pulse shorter than half the faster clock's period
    // A pulse that starts while RSTN is low is left out, because CHOP follows the selected
    // clock from the moment RSTN falls and may cut that clock's phase short there.
    always @(dut.chop) begin
        if (rstn === 1'b1 && last_edge_running && $realtime - last_chop_edge < SHORTEST) begin
            failed++;
            $display("[%0.3f ms] FAIL: CHOP pulse of %0.3f us", $realtime * 1.0e-6,
                     ($realtime - last_chop_edge) * 1.0e-3);
        end
        last_chop_edge = $realtime;
        last_edge_running = (rstn === 1'b1);
    end

    // FSEL must change with a rising edge of the clock that it selects
    always @(dut.fsel) begin
        if (rstn === 1'b1 && !$isunknown(dut.fsel))
            check($sformatf("FSEL=%b arrives with a rising edge of its clock", dut.fsel),
                  (dut.fsel ? clk10k : clk4k) === 1'b1 && dut.chop === 1'b1);
    end

    // Mean and 100 Hz and 600 Hz amplitudes of FOUT - REF over each whole tone period
    initial begin
        real in_phase, quadrature, filter_in_phase, filter_quadrature, sum, value, phase;
        forever begin
            in_phase = 0.0;
            quadrature = 0.0;
            filter_in_phase = 0.0;
            filter_quadrature = 0.0;
            sum = 0.0;
            repeat (int'(TONE_NS / SAMPLE_NS)) begin
                value = fout - ref_out;
                phase = TWO_PI * $realtime * 1.0e-9;
                sum += value;
                in_phase += value * $sin(100.0 * phase);
                quadrature += value * $cos(100.0 * phase);
                filter_in_phase += value * $sin(FILTER_HZ * phase);
                filter_quadrature += value * $cos(FILTER_HZ * phase);
                #(SAMPLE_NS);
            end
            amplitudes.push_back(2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / (TONE_NS / SAMPLE_NS));
            filter_amplitudes.push_back(2.0 * $sqrt(filter_in_phase ** 2 + filter_quadrature ** 2) / (TONE_NS / SAMPLE_NS));
            means.push_back(sum / (TONE_NS / SAMPLE_NS));
            period_ends.push_back($realtime);
            periods++;
        end
    end

    // Check that CHOP runs at one clock's rate and FSEL names that clock
    task automatic check_chopping(input string name, input logic expected);
        real start, period, target;
        target = expected ? PERIOD_10K : PERIOD_4K;
        fork
            begin
                @(posedge dut.chop);
                start = $realtime;
                repeat (8) @(posedge dut.chop);
                period = ($realtime - start) / 8.0;
            end
            begin
                #(20 * PERIOD_4K);
                period = -1.0;
            end
        join_any
        disable fork;
        $display("[%0.3f ms] %s: CHOP period %0.3f us", $realtime * 1.0e-6, name, period * 1.0e-3);
        check({name, ": CHOP runs at the selected clock"}, period > 0.999 * target && period < 1.001 * target);
        check({name, ": FSEL names the selected clock"}, dut.fsel === expected);
    endtask

    // Check that every tone period from settle_ms after event on is within
    // 1 % of the last one, which must hold 10 x 5 mV within 3 %
    task automatic check_amplitude(input string name, input real event_ns, input real settle_ms);
        real steady;
        bit settled;
        steady = amplitudes[$];
        settled = 1'b1;
        foreach (amplitudes[k]) begin
            if (period_ends[k] - TONE_NS >= event_ns + settle_ms * 1.0e6 && abs(amplitudes[k] / steady - 1.0) > 0.01)
                settled = 1'b0;
        end
        $display("[%0.3f ms] %s: FOUT - REF at 100 Hz is %0.4f mV", $realtime * 1.0e-6, name, steady * 1.0e3);
        check({name, ": FOUT holds its 100 Hz amplitude"}, abs(steady / (10.0 * SIGNAL) - 1.0) < 0.03);
        check($sformatf("%s: FOUT steady within %0.0f ms", name, settle_ms), settled);
    endtask

    // Return the fitted filter's gain at FILTER_HZ in one mode
    // Only the biquad and the mirror pole are taken. The feedthrough and the loop's own
    // roll-off are left out, which the 5 % window of the check allows.
    function automatic real filter_gain(input bit emg);
        real corner, q, gain, pole, ratio;
        corner = emg ? dut.FILTER_HZ_1 : dut.FILTER_HZ_0;
        q      = emg ? dut.FILTER_Q_1 : dut.FILTER_Q_0;
        gain   = emg ? dut.FILTER_GAIN_1 : dut.FILTER_GAIN_0;
        pole   = emg ? dut.FILTER_POLE_HZ_1 : dut.FILTER_POLE_HZ_0;
        ratio  = FILTER_HZ / corner;
        return gain / $sqrt((1.0 - ratio ** 2) ** 2 + (ratio / q) ** 2) / $sqrt(1.0 + (FILTER_HZ / pole) ** 2);
    endfunction

    // Check that the last tone period's 600 Hz gain is the selected filter's
    task automatic check_filter(input string name, input bit emg);
        real measured, expected;
        measured = filter_amplitudes[$] * dut.BETA / SIGNAL;
        expected = filter_gain(emg);
        $display("[%0.3f ms] %s: filter gain at %0.0f Hz is %0.4f (fit: %0.4f ECG, %0.4f EMG)", $realtime * 1.0e-6,
                 name, FILTER_HZ, measured, filter_gain(1'b0), filter_gain(1'b1));
        check($sformatf("%s: FOUT gain at %0.0f Hz is the %s filter's", name, FILTER_HZ, emg ? "EMG" : "ECG"),
              abs(measured / expected - 1.0) < 0.05);
    endtask

    // Check that 1 mV at the pair leaves FOUT's mean where it was
    // The source is switched on at a tone period's boundary and the next period is left to
    // settle, because the filter's response to the first chop periods shifts the mean of the
    // window it falls in. A CHOP that stops passes the source on as 10 mV.
    task automatic check_pair_source(input string name);
        real undisturbed, shift;
        bit chopped;
        int start;
        start = periods;
        wait (periods > start);
        undisturbed = means[$];
        dut.pair_test = PAIR_TEST;
        start = periods;
        wait (periods >= start + 2);
        shift = means[$] - undisturbed;
        dut.pair_test = 0.0;
        $display("[%0.3f ms] %s: FOUT - REF mean %0.4f mV, %0.4f mV with 1 mV at the pair", $realtime * 1.0e-6,
                 name, undisturbed * 1.0e3, means[$] * 1.0e3);
        chopped = abs(shift) < MEAN_LIMIT;
        check({name, ": 1 mV at the pair is chopped away from FOUT's mean"}, chopped);
        if (!chopped)
            pair_failed++;
    endtask

    function automatic real abs(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    initial begin
        real change;
        $display("logic testbench: chop_ctrl with the chopamp model");

        // Pass the selected clock through in reset
        #(20_000.0);
        check("reset: CHOP follows clk4k in ECG", dut.chop === clk4k && dut.fsel === 1'b0);
        #(40_000.0) rstn = 1'b1;
        check_chopping("ECG after reset", 1'b0);
        #(40.0e6);
        check_amplitude("ECG after reset", 40_000.0, 20.0);
        check_filter("ECG after reset", 1'b0);
        check_pair_source("ECG after reset");

        // Change MODE with both clocks running, each way
        change = $realtime + 12_345.0;
        #(12_345.0) mode = 1'b1;
        #(6 * PERIOD_4K);
        check_chopping("MODE 0 to 1", 1'b1);
        #(40.0e6);
        check_amplitude("MODE 0 to 1", change, 20.0);
        check_filter("MODE 0 to 1", 1'b1);
        check_pair_source("MODE 0 to 1");

        change = $realtime + 7_777.0;
        #(7_777.0) mode = 1'b0;
        #(6 * PERIOD_4K);
        check_chopping("MODE 1 to 0", 1'b0);
        #(40.0e6);
        check_amplitude("MODE 1 to 0", change, 20.0);
        check_filter("MODE 1 to 0", 1'b0);
        check_pair_source("MODE 1 to 0");

        // Change MODE as the old clock stops, then pulse RSTN
        // The old clock never clears its own enable, so CHOP stays put until the reset.
        #(3_333.0);
        mode = 1'b1;
        run4k = 1'b0;
        #(10 * PERIOD_4K);
        rstn = 1'b0;
        #(10_000.0);
        rstn = 1'b1;
        change = $realtime;
        check_chopping("old clock stopped, RSTN pulsed", 1'b1);
        #(40.0e6);
        check_amplitude("old clock stopped, RSTN pulsed", change, 20.0);
        check_filter("old clock stopped, RSTN pulsed", 1'b1);
        check_pair_source("old clock stopped, RSTN pulsed");

        check("no unknown output", unknown == 0);
        $display("failures = %0d", failed);
        $display("pair_failures = %0d", pair_failed);
        $display("unknown_outputs = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
