// chopamp real-number model

`timescale 1ns / 1ps

module chopamp #(
    // first stage and class-AB output, as one two-pole amplifier
    parameter real STAGE_GAIN    = 100.0,
    parameter real OUTPUT_GAIN   = 100.0,
    parameter real POLE1_HZ      = 10.0,
    parameter real POLE2_HZ      = 500.0e3,

    // feedback network
    parameter real BETA          = 0.1,

    // offsets at the pair (chopped) and after the output chopper
    // VOS_PAIR sits at the test source's gate, so PAIR_SIGN applies to both.
    parameter real PAIR_SIGN     = 1.0,
    parameter real VOS_PAIR      = 0.0,
    parameter real VOS_OUT       = 0.0,

    // reference buffer
    parameter real REF_RATIO     = 0.5,

    // biquad for FSEL low (ECG) and high (EMG)
    parameter real FILTER_GAIN_0 = 1.0,
    parameter real FILTER_HZ_0   = 350.0,
    parameter real FILTER_Q_0    = 0.707,
    parameter real FILTER_GAIN_1 = 1.0,
    parameter real FILTER_HZ_1   = 1000.0,
    parameter real FILTER_Q_1    = 0.707,
    parameter real FILTER_OFFSET = 0.0,

    // third pole of the OTA mirrors, and the OTA inputs' feedthrough to FOUT
    parameter real FILTER_POLE_HZ_0 = 1.0e6,
    parameter real FILTER_POLE_HZ_1 = 1.0e6,
    parameter real FEED_HZ_0     = 1.0e5,
    parameter real FEED_HZ_1     = 1.0e5,
    parameter real FEED_0        = 0.0,
    parameter real FEED_1        = 0.0,

    // white input noise of the amplifier and of the filter, referred to INP
    parameter real NOISE_INPUT   = 0.0,
    parameter real NOISE_FILTER  = 0.0,
    parameter integer NOISE_SEED = 1,

    // solver step in ns
    parameter real STEP_NS       = 20.0
) (
    input  real  vdd,
    input  real  vss,
    input  real  vddd,
    input  real  inp,
    output real  ref_out,
    output real  aout,
    output real  fout,
    input  logic clk4k,
    input  logic clk10k,
    input  logic mode,
    input  logic rstn
);

    localparam real TWO_PI = 6.283185307179586;

    // test source in series with one gate of the pair
    // Testbenches write it through the hierarchy, as the transistor benches
    // place theirs in a copy of the first stage. It stays 0 in use.
    real pair_test = 0.0;

    logic chop;
    logic fsel;
    logic chop_held = 1'b0;
    logic fsel_held = 1'b0;
    logic started = 1'b0;
    real  error_chopped;
    real  pair_input;
    real  demodulated;
    real  stage_out = 0.0;
    real  amp_out = 0.0;
    real  band = 0.0;
    real  low = 0.0;
    real  mirror = 0.0;
    real  feed_low = 0.0;
    real  last_ns = 0.0;
    integer seed = NOISE_SEED;

    // clock selection, exactly the product logic
    chop_ctrl control (
        .clk4k (clk4k),
        .clk10k(clk10k),
        .mode  (mode),
        .rstn  (rstn),
        .chop  (chop),
        .fsel  (fsel)
    );

    assign ref_out = vss + REF_RATIO * (vdd - vss);

    // Return a unit normal sample (Box-Muller on the seeded generator)
    function automatic real normal();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);
    endfunction

    // Advance every state by step seconds, CHOP and FSEL held
    // Both poles and the biquad are solved by backward Euler, so any step is
    // stable, the loop needs no step delay and a step of 1 s gives the DC state.
    task automatic advance(input real step);
        real chop_sign, a, b, drive, w, filter_hz, filter_q, filter_gain, filter_in, wp, wf;

        chop_sign = chop_held ? 1.0 : -1.0;

        // input chopper, then the pair with its offset and test source at one gate
        error_chopped = chop_sign * (inp - ref_out - BETA * amp_out);
        pair_input = error_chopped + PAIR_SIGN * (VOS_PAIR + pair_test);

        // output chopper at the folding nodes, then the unchopped offset
        demodulated = chop_sign * pair_input + VOS_OUT + NOISE_INPUT * $sqrt(0.5 / step) * normal();

        // first stage pole, class-AB pole and feedback, solved together
        // The drive excludes the feedback, which is taken at the new step.
        a = TWO_PI * POLE1_HZ * step;
        b = TWO_PI * POLE2_HZ * step;
        drive = demodulated + BETA * amp_out;
        amp_out = (amp_out + b * OUTPUT_GAIN * (stage_out + a * STAGE_GAIN * drive) / (1.0 + a))
                / (1.0 + b + a * b * STAGE_GAIN * OUTPUT_GAIN * BETA / (1.0 + a));

        // class-AB output within the supplies
        if (ref_out + amp_out > vdd) amp_out = vdd - ref_out;
        if (ref_out + amp_out < vss) amp_out = vss - ref_out;

        // first stage, limited to the level that drives AOUT to a supply
        // Without the limit the stage integrates the error while AOUT is
        // clipped and holds AOUT at the supply after the overload has gone.
        stage_out = (stage_out + a * STAGE_GAIN * (drive - BETA * amp_out)) / (1.0 + a);
        if (OUTPUT_GAIN * stage_out > vdd - ref_out) stage_out = (vdd - ref_out) / OUTPUT_GAIN;
        if (OUTPUT_GAIN * stage_out < vss - ref_out) stage_out = (vss - ref_out) / OUTPUT_GAIN;

        // biquad on AOUT - REF with its noise referred to INP
        filter_hz   = fsel_held ? FILTER_HZ_1 : FILTER_HZ_0;
        filter_q    = fsel_held ? FILTER_Q_1 : FILTER_Q_0;
        filter_gain = fsel_held ? FILTER_GAIN_1 : FILTER_GAIN_0;
        w = TWO_PI * filter_hz * step;
        filter_in = amp_out + NOISE_FILTER * $sqrt(0.5 / step) * normal() / BETA;
        band = (band + w * (filter_gain * filter_in - low)) / (1.0 + w / filter_q + w * w);
        low = low + w * band;

        // mirror pole after the biquad, and the high-passed feedthrough of AOUT
        wp = TWO_PI * (fsel_held ? FILTER_POLE_HZ_1 : FILTER_POLE_HZ_0) * step;
        mirror = (mirror + wp * low) / (1.0 + wp);
        wf = TWO_PI * (fsel_held ? FEED_HZ_1 : FEED_HZ_0) * step;
        feed_low = (feed_low + wf * amp_out) / (1.0 + wf);
    endtask

    // Bring the states up to now, then hold the new CHOP and FSEL
    task automatic step_to_now();
        real now_ns;
        now_ns = $realtime;
        if (!started) begin
            chop_held = (chop === 1'b1);
            fsel_held = (fsel === 1'b1);
            advance(1.0);
            started = 1'b1;
        end else if (now_ns > last_ns) begin
            advance((now_ns - last_ns) * 1.0e-9);
        end
        last_ns = now_ns;
        chop_held = (chop === 1'b1);
        fsel_held = (fsel === 1'b1);
        aout = ref_out + amp_out;
        fout = ref_out + mirror + (fsel_held ? FEED_1 : FEED_0) * (amp_out - feed_low) + FILTER_OFFSET;
    endtask

    // Step at a fixed rate and at every CHOP or FSEL edge
    // The first step waits for the inputs' own time-zero assignments.
    initial begin
        #0;
        forever begin
            step_to_now();
            #(STEP_NS);
        end
    end

    always @(chop or fsel) if (started) step_to_now();

endmodule
