// budlna model measurements

`timescale 1ns / 1ps

module measure_tb #(
    parameter PARAMS = ""
);

    localparam real SAMPLE_NS = 1.0;
    localparam real PI = 3.14159265358979;
    localparam real SOURCE_OHM = 50.0;

    real        in_re = 0.0, in_im = 0.0, carrier_hz = 7.0e9, vth = 0.0;
    real        out_re, out_im;
    logic       en = 1'b0, start = 1'b0, rst_n = 1'b0, clk = 1'b0;
    logic       pass, done;
    logic [5:0] count;
    string      run;

    budlna_model #(.PARAMS(PARAMS), .SAMPLE_NS(SAMPLE_NS)) dut (
        .rf_in_re  (in_re),
        .rf_in_im  (in_im),
        .carrier_hz(carrier_hz),
        .rf_out_re (out_re),
        .rf_out_im (out_im),
        .en        (en),
        .start     (start),
        .rst_n     (rst_n),
        .clk       (clk),
        .vth       (vth),
        .pass      (pass),
        .done      (done),
        .count     (count)
    );

    // 100 MHz bench clock
    always #5 clk = ~clk;

    function automatic real emf_v(input real dbm);
        return $sqrt(8.0 * SOURCE_OHM * 1.0e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    // Sample just after the model's own sample
    task automatic next_sample();
        #(SAMPLE_NS);
    endtask

    // One tone at the carrier: settle, then average the output envelope
    task automatic tone(input real hertz, input real dbm, input int settle, input int samples);
        real sum_re, sum_im;
        carrier_hz = hertz;
        in_re = emf_v(dbm);
        in_im = 0.0;
        repeat (settle) next_sample();
        sum_re = 0.0;
        sum_im = 0.0;
        repeat (samples) begin
            next_sample();
            sum_re += out_re;
            sum_im += out_im;
        end
        $display("tone %.6e %.4f %.9e %.9e %.9e", hertz, dbm, in_re, sum_re / samples, sum_im / samples);
    endtask

    // Two tones at carrier -+ offset: fundamentals and third-order products
    task automatic two_tone(input real hertz, input real dbm, input real offset_hz, input int samples);
        real amplitude, time_s, phase;
        real low_re, low_im, high_re, high_im, im_low_re, im_low_im, im_high_re, im_high_im;
        carrier_hz = hertz;
        amplitude = emf_v(dbm);
        low_re = 0.0; low_im = 0.0; high_re = 0.0; high_im = 0.0;
        im_low_re = 0.0; im_low_im = 0.0; im_high_re = 0.0; im_high_im = 0.0;
        for (int n = -1000; n < samples; n++) begin
            time_s = n * SAMPLE_NS * 1.0e-9;
            phase = 2.0 * PI * offset_hz * time_s;
            in_re = amplitude * 2.0 * $cos(phase);
            in_im = 0.0;
            next_sample();
            if (n >= 0) begin
                low_re     += out_re * $cos(phase) - out_im * $sin(phase);
                low_im     += out_im * $cos(phase) + out_re * $sin(phase);
                high_re    += out_re * $cos(phase) + out_im * $sin(phase);
                high_im    += out_im * $cos(phase) - out_re * $sin(phase);
                im_low_re  += out_re * $cos(3.0 * phase) - out_im * $sin(3.0 * phase);
                im_low_im  += out_im * $cos(3.0 * phase) + out_re * $sin(3.0 * phase);
                im_high_re += out_re * $cos(3.0 * phase) + out_im * $sin(3.0 * phase);
                im_high_im += out_im * $cos(3.0 * phase) - out_re * $sin(3.0 * phase);
            end
        end
        $display("twotone %.6e %.4f %.6e %.9e %.9e %.9e %.9e", hertz, dbm, offset_hz,
                 $sqrt(low_re ** 2 + low_im ** 2) / samples, $sqrt(high_re ** 2 + high_im ** 2) / samples,
                 $sqrt(im_low_re ** 2 + im_low_im ** 2) / samples, $sqrt(im_high_re ** 2 + im_high_im ** 2) / samples);
    endtask

    // Output noise with no input
    task automatic quiet(input real hertz, input int samples);
        real power;
        carrier_hz = hertz;
        in_re = 0.0;
        in_im = 0.0;
        repeat (100) next_sample();
        power = 0.0;
        repeat (samples) begin
            next_sample();
            power += out_re * out_re + out_im * out_im;
        end
        $display("noise %.6e %.9e %.6e", hertz, power / samples, 1.0 / (SAMPLE_NS * 1.0e-9));
    endtask

    // Detector shift, LNA enabled against disabled at the same tone
    task automatic detector(input real hertz, input real dbm);
        real enabled_v, disabled_v;
        carrier_hz = hertz;
        in_re = emf_v(dbm);
        in_im = 0.0;
        en = 1'b1;
        repeat (400) next_sample();
        enabled_v = dut.det;
        en = 1'b0;
        repeat (400) next_sample();
        disabled_v = dut.det;
        $display("detector %.6e %.4f %.9e %.9e", hertz, dbm, enabled_v, disabled_v);
    endtask

    initial begin
        if (!$value$plusargs("run=%s", run))
            run = "check";

        // Reset the sequencer, normal mode with en high
        en = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (1000) next_sample();

        if (run == "check") begin
            for (int k = 0; k < 9; k++)
                tone(6.0e9 + k * 0.25e9, -40.0, 200, 4096);
            two_tone(7.0e9, -30.0, 5.0e6, 4000);
            quiet(7.0e9, 20000);
        end else if (run == "linearity") begin
            for (int k = 0; k < 9; k++) begin
                for (int step = 0; step <= 80; step++)
                    tone(6.0e9 + k * 0.25e9, -40.0 + 0.5 * step, 50, 256);
                two_tone(6.0e9 + k * 0.25e9, -30.0, 5.0e6, 4000);
            end
        end else if (run == "detector") begin
            for (int step = 0; step <= 40; step++)
                detector(7.0e9, -45.0 + step);
        end else begin
            $fatal(1, "measure_tb: unknown run %s", run);
        end
        $finish;
    end

endmodule
