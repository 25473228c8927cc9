// Model cutoff from tones
`timescale 1ns / 1ps

module model_tones #(
    parameter real gm = 400e-6,
    parameter real go = 1e-6,
    parameter real gm_delay = 0.0,
    parameter real c1 = 1.97e-12,
    parameter real c2 = 5.16e-12,
    parameter real c3 = 6.36e-12,
    parameter real c4 = 10.30e-12,
    parameter real c5 = 0.97e-12,
    parameter real lead1 = 0.0,
    parameter real lead2 = 0.0,
    parameter real lead3 = 0.0,
    parameter real lead4 = 0.0,
    parameter real lead5 = 0.0,
    parameter real r_source = 200.0,
    parameter real c_input = 50e-15,
    parameter real c_load = 1e-12,
    parameter real vcm = 1.7,
    parameter real step = 0.5e-9,
    parameter real reference_hz = 100e3,
    parameter real low_hz = 5e6,
    parameter real high_hz = 60e6
);

    localparam real pi = 3.14159265358979;
    localparam real amplitude = 0.01;    // differential peak (V)
    localparam real settle = 1.5e-6;     // wait after each new tone (s)
    localparam real window = 0.5e-6;     // shortest measuring window (s)

    real inp, inn, outp, outn, atb_p, atb_n, atb_current;
    logic [5:0] sel = 6'b000000;
    real frequency = reference_hz;
    real phase = 0.0;

    ladder_model #(
        .gm(gm), .go(go), .gm_delay(gm_delay), .c1(c1), .c2(c2), .c3(c3), .c4(c4), .c5(c5),
        .lead1(lead1), .lead2(lead2), .lead3(lead3), .lead4(lead4), .lead5(lead5),
        .r_source(r_source), .c_input(c_input), .c_load(c_load), .vcm(vcm), .step(step)
    ) dut (
        .inp(inp), .inn(inn), .sel(sel), .outp(outp), .outn(outn),
        .atb_p(atb_p), .atb_n(atb_n), .atb_current(atb_current)
    );

    // Drive the tone, continuous in phase across changes of frequency
    initial begin
        inp = vcm;
        inn = vcm;
        forever begin
            #(step * 1e9);
            phase = phase + 2.0 * pi * frequency * step;
            if (phase > 2.0 * pi) phase = phase - 2.0 * pi;
            inp = vcm + amplitude / 2.0 * $sin(phase);
            inn = vcm - amplitude / 2.0 * $sin(phase);
        end
    end

    // Gain in dB at one frequency
    // The output is correlated with the tone over whole periods after it has settled.
    task automatic tone(input real hz, output real gain_db);
        real periods, span, real_part, imag_part, output_diff;
        integer samples;
        frequency = hz;
        #(settle * 1e9);
        periods = $ceil(window * hz);
        span = periods / hz;
        samples = $rtoi(span / step + 0.5);
        real_part = 0.0;
        imag_part = 0.0;
        for (integer index = 0; index < samples; index++) begin
            #(step * 1e9);
            output_diff = outp - outn;
            real_part = real_part + output_diff * $sin(phase);
            imag_part = imag_part + output_diff * $cos(phase);
        end
        gain_db = 20.0 * $log10(2.0 * $sqrt(real_part * real_part + imag_part * imag_part) / samples / amplitude);
    endtask

    // Find the -3 dB point by bisection in log frequency
    initial begin
        real passband, target, low, high, middle, gain_low, gain_high, gain;
        tone(reference_hz, passband);
        $display("model_passband_db = %.6g", passband);
        target = passband - 3.0;
        low = low_hz;
        high = high_hz;
        tone(low, gain_low);
        tone(high, gain_high);
        if (!(gain_low > target && gain_high < target)) begin
            $display("error: gains %.3f dB at %.3g Hz and %.3f dB at %.3g Hz do not bracket %.3f dB",
                     gain_low, low, gain_high, high, target);
            $fatal(1);
        end
        while (high / low > 1.0002) begin
            middle = $sqrt(low * high);
            tone(middle, gain);
            if (gain > target) low = middle;
            else high = middle;
        end
        $display("model_f3db = %.6g", $sqrt(low * high));
        $finish;
    end

endmodule
