// chop_ctrl reset and switching test

`timescale 1ns / 1ps

module chop_ctrl_reset_tb;

    localparam realtime PERIOD_4K  = 250_000.0;
    localparam realtime PERIOD_10K = 100_000.0;
    localparam realtime MIN_PULSE  = PERIOD_10K / 2.0;
    localparam realtime SAMPLE     = 1_000.0;
    localparam realtime WATCHDOG   = 50.0e6;
    localparam int      EDGE_LIMIT = 4;

    logic clk4k  = 1'b0;
    logic clk10k = 1'b0;
    logic mode   = 1'b0;
    logic rstn   = 1'b0;
    logic chop;
    logic fsel;

    logic    running = 1'b0;
    logic    monitor = 1'b0;
    int      passed  = 0;
    int      failed  = 0;
    int      unknown = 0;
    realtime last_edge;

    chop_ctrl dut (
        .clk4k (clk4k),
        .clk10k(clk10k),
        .mode  (mode),
        .rstn  (rstn),
        .chop  (chop),
        .fsel  (fsel)
    );

    // Run both clocks free when enabled
    // The 10 kHz clock starts with an odd offset so that the edges never coincide.
    always begin
        wait (running);
        #(PERIOD_4K / 2.0) clk4k = ~clk4k;
    end

    initial begin
        wait (running);
        #(37_123.0);
        forever #(PERIOD_10K / 2.0) clk10k = ~clk10k;
    end

    task automatic check(input string name, input logic condition);
        if (condition === 1'b1) begin
            passed++;
            $display("[%t] pass  %s", $realtime, name);
        end else begin
            failed++;
            $display("[%t] FAIL  %s (chop=%b fsel=%b)", $realtime, name, chop, fsel);
        end
    endtask

    // Sample the outputs for unknowns and count each at once
    always begin
        #(SAMPLE);
        if ($isunknown(chop) || $isunknown(fsel)) begin
            unknown++;
            failed++;
            if (unknown <= 5)
                $display("[%t] FAIL  unknown output (chop=%b fsel=%b)", $realtime, chop, fsel);
        end
    end

    // End a run that stalls with a failing summary
    initial begin
        #(WATCHDOG);
        failed++;
        $display("[%t] FAIL  watchdog: the test is still running", $realtime);
        $display("%0d unknown samples", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    // Short pulses
    always @(chop) begin
        if (monitor && !$isunknown(chop) && $realtime - last_edge < MIN_PULSE) begin
            failed++;
            $display("[%t] FAIL  glitch, pulse of %0.3f us on chop", $realtime,
                     ($realtime - last_edge) / 1000.0);
        end
        last_edge = $realtime;
    end

    // Check that fsel moves only with the first edge of the new clock
    always @(fsel) begin
        if (monitor && rstn === 1'b1)
            check($sformatf("fsel=%b arrives with its own clock", fsel),
                  chop === 1'b1 && (fsel ? clk10k : clk4k) === 1'b1);
    end

    // Wait for a rising edge of chop, at most a number of clk4k cycles
    task automatic wait_chop_rise(output bit seen);
        seen = 1'b0;
        fork
            begin
                @(posedge chop);
                seen = 1'b1;
            end
            repeat (EDGE_LIMIT) @(posedge clk4k);
        join_any
        disable fork;
        if (!seen)
            $display("[%t] info  no rising chop edge within %0d clk4k cycles", $realtime, EDGE_LIMIT);
    endtask

    // Measure the mean chop period over a number of rising edges, or return 0 on a time-out
    task automatic measure_period(input int edges, output realtime period);
        realtime start;
        bit seen;
        period = 0.0;
        wait_chop_rise(seen);
        if (!seen) return;
        start = $realtime;
        repeat (edges) begin
            wait_chop_rise(seen);
            if (!seen) return;
        end
        period = ($realtime - start) / edges;
    endtask

    task automatic check_running(input string name, input logic expected_mode);
        realtime period;
        realtime expected;
        expected = expected_mode ? PERIOD_10K : PERIOD_4K;
        measure_period(8, period);
        $display("[%t] info  %s: chop period %0.3f us, fsel=%b", $realtime, name, period / 1000.0, fsel);
        check({name, ": chop period"}, period > 0.99 * expected && period < 1.01 * expected);
        check({name, ": fsel follows mode"}, fsel === expected_mode);
    endtask

    task automatic start_from_reset(input logic start_mode, input realtime hold);
        monitor = 1'b0;
        rstn    = 1'b0;
        mode    = start_mode;
        #(hold);
        check($sformatf("mode %0d: pass-through held in reset", start_mode),
              chop === (start_mode ? clk10k : clk4k) && fsel === start_mode);
        rstn    = 1'b1;
        monitor = 1'b1;
        #1;
        check($sformatf("mode %0d: outputs known after release", start_mode),
              !$isunknown(chop) && !$isunknown(fsel));
    endtask

    initial begin
        $timeformat(-6, 3, " us", 12);
        $display("chop_ctrl reset test");

        // Check the pass-through in reset with static clocks
        // Each row is printed for the comparison with the bench-side reset table.
        $display("checking reset pass-through");
        for (int m = 0; m < 2; m++) begin
            for (int level = 0; level < 4; level++) begin
                mode   = m[0];
                clk4k  = level[0];
                clk10k = level[1];
                #100;
                $display("reset row: mode=%0d clk4k=%0d clk10k=%0d chop=%b fsel=%b", m, level[0], level[1], chop, fsel);
                check($sformatf("reset: mode=%0d clk4k=%0d clk10k=%0d", m, level[0], level[1]),
                      chop === (m[0] ? level[1] : level[0]) && fsel === m[0]);
            end
        end

        // Release the reset held since time zero in ECG mode
        // No clock edge falls inside this reset, so nothing but the reset itself clears the flops.
        $display("checking ECG mode after reset");
        clk4k   = 1'b0;
        clk10k  = 1'b0;
        running = 1'b1;
        start_from_reset(1'b0, 20_000.0);
        check_running("mode 0 after reset", 1'b0);

        // Switch to EMG while running
        $display("checking switch to EMG");
        #(12_345.0) mode = 1'b1;
        #(6 * PERIOD_4K);
        check_running("switch 0 to 1", 1'b1);

        // Switch back to ECG while running
        $display("checking switch to ECG");
        #(7_777.0) mode = 1'b0;
        #(6 * PERIOD_4K);
        check_running("switch 1 to 0", 1'b0);

        // Reset again in EMG mode
        $display("checking EMG mode after reset");
        #(PERIOD_4K / 3.0);
        start_from_reset(1'b1, PERIOD_4K);
        check_running("mode 1 after reset", 1'b1);

        // Change mode right after a reset release
        $display("checking a switch right after release");
        #(PERIOD_4K / 5.0);
        start_from_reset(1'b0, PERIOD_4K);
        #(PERIOD_10K / 4.0) mode = 1'b1;
        #(8 * PERIOD_4K);
        check_running("switch during bypass", 1'b1);

        monitor = 1'b0;
        check("no unknown output sampled", unknown == 0);
        $display("%0d unknown samples", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
