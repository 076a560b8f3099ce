// budlna envelope model

`timescale 1ns / 1ps

module budlna_model #(
    parameter        PARAMS    = "",
    parameter real   SAMPLE_NS = 1.0,
    parameter int    SEED      = 1
) (
    input  real        rf_in_re,
    input  real        rf_in_im,
    input  real        carrier_hz,
    output real        rf_out_re,
    output real        rf_out_im,
    input  logic       en,
    input  logic       start,
    input  logic       rst_n,
    input  logic       clk,
    input  real        vth,
    output logic       pass,
    output logic       done,
    output logic [5:0] count
);

    localparam int  BANDS = 9;
    localparam real FIRST_HZ = 6.0e9;
    localparam real STEP_HZ = 0.25e9;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real SOURCE_OHM = 50.0;
    localparam real PI = 3.14159265358979;

    // The defaults are the typical corner's, rounded from model/typical.params

    // Signal path at the band points, 6.0 to 8.0 GHz in 250 MHz steps
    // input_*: source EMF to cgp - cgn and csp - csn, loaded by the gain stage
    // gain_*: cgp - cgn and csp - csn to outp2 - outn2, loaded by buffer and detector
    // buffer: outp2 - outn2 to outp - outn into 100 Ohm
    real input_cg_db  [BANDS] = '{14.484, 15.238, 14.838, 13.593, 12.004, 10.346, 8.742, 7.274, 6.035};
    real input_cg_deg [BANDS] = '{23.94, 1.43, -21.14, -39.68, -53.44, -63.25, -69.90, -73.87, -75.67};
    real input_cs_db  [BANDS] = '{9.488, 10.201, 9.613, 8.062, 6.124, 4.158, 2.326, 0.713, -0.618};
    real input_cs_deg [BANDS] = '{-161.74, -186.74, -211.69, -231.93, -246.43, -256.16, -262.25, -265.58, -266.89};
    real gain_cg_db   [BANDS] = '{-0.366, 0.638, 1.682, 2.765, 3.873, 4.980, 6.031, 6.933, 7.566};
    real gain_cg_deg  [BANDS] = '{54.91, 51.92, 48.29, 43.86, 38.38, 31.59, 23.21, 13.08, 1.38};
    real gain_cs_db   [BANDS] = '{1.147, 2.151, 3.196, 4.278, 5.387, 6.494, 7.545, 8.447, 9.079};
    real gain_cs_deg  [BANDS] = '{-125.05, -128.04, -131.67, -136.11, -141.59, -148.38, -156.76, -166.89, -178.59};
    real buffer_db    [BANDS] = '{-6.621, -6.626, -6.630, -6.634, -6.639, -6.643, -6.648, -6.653, -6.658};
    real buffer_deg   [BANDS] = '{-2.30, -2.41, -2.52, -2.62, -2.73, -2.83, -2.93, -3.04, -3.14};

    // Noise figure with the source at 290 K
    real nf_db [BANDS] = '{4.000, 3.733, 3.552, 3.450, 3.426, 3.475, 3.590, 3.762, 3.980};

    // Enable
    real isolation_db      = 33.03;
    real enable_settle_ns  = 85.2;
    real disable_settle_ns = 8.6;

    // Cubic terms, gain (1 - exp(j deg) |v|^2 / ip3^2), front referred to the source EMF
    // and buffer to outp2 - outn2, both in V peak
    real front_ip3_v    = 0.303;
    real front_ip3_deg  = -79.8;
    real buffer_ip3_v   = 2.19;
    real buffer_ip3_deg = -12.6;

    // Detector, shift = swing x / (1 + x^knee)^(1/knee) with x = slope A^2 / swing,
    // A the peak of outp2 - outn2
    real det_rest_v            = 0.6345;
    real det_slope_v_per_v2    = 4.085;
    real det_swing_v           = 0.5162;
    real det_knee              = 2.75;
    real detref_rest_v         = 0.6804;
    real detref_slope_v_per_v2 = 1.836;
    real detref_swing_v        = 0.5131;
    real detref_knee           = 12.0;
    real det_filter_ns         = 13.96;
    real thr_ratio             = 0.0912;

    // Envelopes and levels
    real  outp2_re, outp2_im;
    real  det, detref, thr;
    real  enable_gain;
    logic dec;
    logic lna_en;

    // Carrier-dependent terms
    real  tuned_hz;
    real  front_re, front_im, buffer_re, buffer_im;
    real  noise_sigma_v;
    int   seed;

    // Sequencer
    sequencer control (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .en     (en),
        .dec    (dec),
        .lna_en (lna_en),
        .running(),
        .drive  (),
        .pass   (pass),
        .done   (done),
        .count  (count)
    );

    // Comparator decides on the rising edge
    initial dec = 1'b0;
    always @(posedge clk) dec <= (det > thr);

    function automatic real lerp(input real low, input real high, input real fraction);
        return low + fraction * (high - low);
    endfunction

    function automatic real saturating_law(input real square, input real slope, input real swing, input real knee);
        real x;
        x = slope * square / swing;
        return swing * x / ((1.0 + x ** knee) ** (1.0 / knee));
    endfunction

    // Read the parameter file, one "name value" a line
    function automatic bit set_band(input string name, input real value);
        int mhz;
        for (int k = 0; k < BANDS; k++) begin
            mhz = int'((FIRST_HZ + k * STEP_HZ) / 1.0e6);
            if (name == $sformatf("input_cg_db_%0d", mhz))  begin input_cg_db[k] = value;  return 1; end
            if (name == $sformatf("input_cg_deg_%0d", mhz)) begin input_cg_deg[k] = value; return 1; end
            if (name == $sformatf("input_cs_db_%0d", mhz))  begin input_cs_db[k] = value;  return 1; end
            if (name == $sformatf("input_cs_deg_%0d", mhz)) begin input_cs_deg[k] = value; return 1; end
            if (name == $sformatf("gain_cg_db_%0d", mhz))   begin gain_cg_db[k] = value;   return 1; end
            if (name == $sformatf("gain_cg_deg_%0d", mhz))  begin gain_cg_deg[k] = value;  return 1; end
            if (name == $sformatf("gain_cs_db_%0d", mhz))   begin gain_cs_db[k] = value;   return 1; end
            if (name == $sformatf("gain_cs_deg_%0d", mhz))  begin gain_cs_deg[k] = value;  return 1; end
            if (name == $sformatf("buffer_db_%0d", mhz))    begin buffer_db[k] = value;    return 1; end
            if (name == $sformatf("buffer_deg_%0d", mhz))   begin buffer_deg[k] = value;   return 1; end
            if (name == $sformatf("nf_db_%0d", mhz))        begin nf_db[k] = value;        return 1; end
        end
        return 0;
    endfunction

    function automatic bit set_scalar(input string name, input real value);
        if (name == "isolation_db") isolation_db = value;
        else if (name == "enable_settle_ns") enable_settle_ns = value;
        else if (name == "disable_settle_ns") disable_settle_ns = value;
        else if (name == "front_ip3_v") front_ip3_v = value;
        else if (name == "front_ip3_deg") front_ip3_deg = value;
        else if (name == "buffer_ip3_v") buffer_ip3_v = value;
        else if (name == "buffer_ip3_deg") buffer_ip3_deg = value;
        else if (name == "det_rest_v") det_rest_v = value;
        else if (name == "det_slope_v_per_v2") det_slope_v_per_v2 = value;
        else if (name == "det_swing_v") det_swing_v = value;
        else if (name == "det_knee") det_knee = value;
        else if (name == "detref_rest_v") detref_rest_v = value;
        else if (name == "detref_slope_v_per_v2") detref_slope_v_per_v2 = value;
        else if (name == "detref_swing_v") detref_swing_v = value;
        else if (name == "detref_knee") detref_knee = value;
        else if (name == "det_filter_ns") det_filter_ns = value;
        else if (name == "thr_ratio") thr_ratio = value;
        else return 0;
        return 1;
    endfunction

    task automatic read_parameters();
        int    file;
        int    fields;
        int    line_number;
        string line;
        string name;
        real   value;
        file = $fopen(PARAMS, "r");
        if (file == 0)
            $fatal(1, "budlna_model: cannot open %s", PARAMS);
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields <= 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "budlna_model: %s line %0d is not a name and a number", PARAMS, line_number);
            if (!set_band(name, value) && !set_scalar(name, value))
                $fatal(1, "budlna_model: %s line %0d: unknown parameter %s", PARAMS, line_number, name);
        end
        $fclose(file);
    endtask

    // Tune the band terms to the carrier
    task automatic tune(input real hertz);
        int  k;
        real fraction, magnitude, angle;
        real cg_re, cg_im, cs_re, cs_im, path_re, path_im, noise_factor;
        if (hertz < FIRST_HZ - 1.0 || hertz > FIRST_HZ + (BANDS - 1) * STEP_HZ + 1.0)
            $fatal(1, "budlna_model: carrier %g Hz lies outside 6.0 to 8.0 GHz", hertz);
        k = int'($floor((hertz - FIRST_HZ) / STEP_HZ));
        if (k > BANDS - 2) k = BANDS - 2;
        if (k < 0) k = 0;
        fraction = (hertz - FIRST_HZ - k * STEP_HZ) / STEP_HZ;

        // CG path
        magnitude = 10.0 ** ((lerp(input_cg_db[k], input_cg_db[k+1], fraction) + lerp(gain_cg_db[k], gain_cg_db[k+1], fraction)) / 20.0);
        angle = (lerp(input_cg_deg[k], input_cg_deg[k+1], fraction) + lerp(gain_cg_deg[k], gain_cg_deg[k+1], fraction)) * PI / 180.0;
        cg_re = magnitude * $cos(angle);
        cg_im = magnitude * $sin(angle);

        // CS path
        magnitude = 10.0 ** ((lerp(input_cs_db[k], input_cs_db[k+1], fraction) + lerp(gain_cs_db[k], gain_cs_db[k+1], fraction)) / 20.0);
        angle = (lerp(input_cs_deg[k], input_cs_deg[k+1], fraction) + lerp(gain_cs_deg[k], gain_cs_deg[k+1], fraction)) * PI / 180.0;
        cs_re = magnitude * $cos(angle);
        cs_im = magnitude * $sin(angle);

        // Sum of the paths at outp2 - outn2
        front_re = cg_re + cs_re;
        front_im = cg_im + cs_im;

        // Buffer
        magnitude = 10.0 ** (lerp(buffer_db[k], buffer_db[k+1], fraction) / 20.0);
        angle = lerp(buffer_deg[k], buffer_deg[k+1], fraction) * PI / 180.0;
        buffer_re = magnitude * $cos(angle);
        buffer_im = magnitude * $sin(angle);

        // Input-referred noise, each quadrature over the sample bandwidth
        noise_factor = 10.0 ** (lerp(nf_db[k], nf_db[k+1], fraction) / 10.0);
        noise_sigma_v = $sqrt((noise_factor - 1.0) * 4.0 * BOLTZMANN * 290.0 * SOURCE_OHM / (SAMPLE_NS * 1.0e-9));
        tuned_hz = hertz;
    endtask

    // Cubic gain held at its peak beyond ip3 / sqrt(3)
    task automatic cubic(input real in_re, input real in_im, input real ip3_v, input real ip3_deg,
                         output real out_re, output real out_im);
        real amplitude, limit, held, scale, term_re, term_im;
        amplitude = $sqrt(in_re * in_re + in_im * in_im);
        limit = ip3_v / $sqrt(3.0);
        held = (amplitude < limit) ? amplitude : limit;
        scale = (amplitude > 0.0) ? held / amplitude : 0.0;
        term_re = 1.0 - $cos(ip3_deg * PI / 180.0) * held * held / (ip3_v * ip3_v);
        term_im = -$sin(ip3_deg * PI / 180.0) * held * held / (ip3_v * ip3_v);
        out_re = scale * (in_re * term_re - in_im * term_im);
        out_im = scale * (in_re * term_im + in_im * term_re);
    endtask

    // Advance one envelope sample
    task automatic step();
        real x_re, x_im, y_re, y_im, target, settle_ns, blend, square, hertz;

        // An undriven carrier (0 Hz) stands for 7 GHz
        hertz = (carrier_hz == 0.0) ? 7.0e9 : carrier_hz;
        if (hertz != tuned_hz)
            tune(hertz);

        // Add the input-referred noise
        x_re = rf_in_re + noise_sigma_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
        x_im = rf_in_im + noise_sigma_v * $dist_normal(seed, 0, 1000000) / 1.0e6;

        // Follow lna_en with the input stage's settling
        target = (lna_en === 1'b1) ? 1.0 : 10.0 ** (-isolation_db / 20.0);
        settle_ns = (target > enable_gain) ? enable_settle_ns : disable_settle_ns;
        blend = 1.0 - $exp(-SAMPLE_NS * $ln(10.0) / settle_ns);
        enable_gain = enable_gain + blend * (target - enable_gain);

        // Input and gain stages
        cubic(x_re, x_im, front_ip3_v, front_ip3_deg, y_re, y_im);
        outp2_re = enable_gain * (front_re * y_re - front_im * y_im);
        outp2_im = enable_gain * (front_re * y_im + front_im * y_re);

        // Buffer
        cubic(outp2_re, outp2_im, buffer_ip3_v, buffer_ip3_deg, y_re, y_im);
        rf_out_re = buffer_re * y_re - buffer_im * y_im;
        rf_out_im = buffer_re * y_im + buffer_im * y_re;

        // Detector and threshold through the det filter
        square = outp2_re * outp2_re + outp2_im * outp2_im;
        blend = 1.0 - $exp(-SAMPLE_NS / det_filter_ns);
        det = det + blend * (det_rest_v + saturating_law(square, det_slope_v_per_v2, det_swing_v, det_knee) - det);
        detref = detref + blend * (detref_rest_v - saturating_law(square, detref_slope_v_per_v2, detref_swing_v, detref_knee) - detref);
        thr = detref + thr_ratio * (vth - detref);
    endtask

    // Start from a disabled LNA and a quiet detector, then run the samples
    initial begin
        seed = SEED;
        if (PARAMS != "")
            read_parameters();
        tuned_hz = 0.0;
        enable_gain = 10.0 ** (-isolation_db / 20.0);
        det = det_rest_v;
        detref = detref_rest_v;
        thr = detref + thr_ratio * (vth - detref);
        rf_out_re = 0.0;
        rf_out_im = 0.0;
        outp2_re = 0.0;
        outp2_im = 0.0;
        forever begin
            step();
            #(SAMPLE_NS);
        end
    end

endmodule
