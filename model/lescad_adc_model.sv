// Lescad real-number model

`timescale 1ns / 1ps

module lescad_adc_model (
    input  logic       clk,
    input  logic       rst_n,
    output logic [9:0] code,
    output logic       valid
);

    // Sensor current in uA, set by the bench
    real iin_ua = 0.0;

    // Copy errors are given at these held currents and interpolated between them
    localparam real COPY_LOW_UA = 10.0;
    localparam real COPY_HIGH_UA = 20.0;
    // b1 is decided at mid-c0, N2 stops sampling at the end of c2: five half cycles later
    localparam int B1_LEAD_HALF_CYCLES = 5;
    localparam int NOISE_SCALE = 1000000;

    // Parameter file keys
    localparam int NUM_KEYS = 23;
    string keys [NUM_KEYS] = '{
        "iref_ua",
        "sensor_r_mohm", "input_drop_v", "input_offset_na",
        "unit_snk0_ratio", "unit_snk1_ratio", "unit_snk2_ratio",
        "unit_src0_a_ratio", "unit_src0_b_ratio", "unit_src1_ratio", "unit_src2_ratio",
        "copy_n_error_10ua_pct", "copy_n_error_20ua_pct",
        "copy_p_error_10ua_pct", "copy_p_error_20ua_pct",
        "comparator_offset_na",
        "noise", "noise_seed",
        "noise_input_copy_na", "noise_n_copy_na", "noise_p_copy_na", "noise_comparator_na",
        "b1_late"
    };
    real values [NUM_KEYS];
    bit  seen [NUM_KEYS];

    // Named parameters
    real iref_ua, unit_ua;
    real sensor_r_mohm, input_drop_v, input_offset_na;
    real snk0_ua, snk1_ua, snk2_ua, src0_a_ua, src0_b_ua, src1_ua, src2_ua;
    real copy_n_error_10ua_pct, copy_n_error_20ua_pct;
    real copy_p_error_10ua_pct, copy_p_error_20ua_pct;
    real comparator_offset_na;
    bit  noise_on, b1_late;
    int  seed;
    real noise_input_copy_na, noise_n_copy_na, noise_p_copy_na, noise_comparator_na;

    // Held currents of the copiers, in uA
    real n1_ua = 0.0, n2_ua = 0.0, p1_ua = 0.0, p2_ua = 0.0;

    // Sensor current at the last B1_LEAD_HALF_CYCLES + 1 clock edges, newest first
    real sensor_history [B1_LEAD_HALF_CYCLES + 1];

    // Sequencer
    logic cmp = 1'b0;
    logic n1_s1, n1_s2, n1_s3, n1_s4, n1_s6;
    logic n2_s1, n2_s2, n2_s3, n2_s4, n2_s6;
    logic p1_s1, p1_s2, p1_s3, p1_s4, p1_s6;
    logic p2_s1, p2_s2, p2_s3, p2_s4, p2_s6;
    logic snk0_a, snk1_a, snk2_a;
    logic src0_a, src0_b, src1_b, src2_b;
    logic in_a;
    logic cmp_sel_a, cmp_sel_b, cmp_rst, cmp_lat;

    lescad_seq sequencer (.*);

    // Read the parameter file
    function automatic int key_index(string name);
        for (int k = 0; k < NUM_KEYS; k++) begin
            if (keys[k] == name) return k;
        end
        return -1;
    endfunction

    function automatic real value_of(string name);
        return values[key_index(name)];
    endfunction

    function automatic bit switch_value(string name);
        real value = value_of(name);
        if (value != 0.0 && value != 1.0) $fatal(1, "lescad_adc_model: %s must be 0 or 1, not %g", name, value);
        return value == 1.0;
    endfunction

    initial begin
        string path, line, name, text, extra;
        int file, count, line_number, index;
        real value;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "lescad_adc_model: no +params=PATH given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "lescad_adc_model: cannot open the parameter file %s", path);
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;

            // drop the comment
            for (int i = 0; i < line.len(); i++) begin
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            end

            name = "";
            text = "";
            count = $sscanf(line, "%s %s %s", name, text, extra);
            if (count <= 0) continue;
            if (count != 2) $fatal(1, "%s:%0d: expected 'name value', got '%s'", path, line_number, line);
            index = key_index(name);
            if (index < 0) $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);
            if (seen[index]) $fatal(1, "%s:%0d: %s is given twice", path, line_number, name);
            if ($sscanf(text, "%f%s", value, extra) != 1 || value != value || value > 1.0e30 || value < -1.0e30)
                $fatal(1, "%s:%0d: %s has no usable value in '%s'", path, line_number, name, text);
            values[index] = value;
            seen[index] = 1'b1;
        end
        $fclose(file);
        for (int k = 0; k < NUM_KEYS; k++) begin
            if (!seen[k]) $fatal(1, "%s: parameter %s is missing", path, keys[k]);
        end

        // reference and units
        iref_ua = value_of("iref_ua");
        if (iref_ua <= 0.0) $fatal(1, "%s: iref_ua must be positive", path);
        unit_ua = iref_ua / 2.0;
        snk0_ua = value_of("unit_snk0_ratio") * unit_ua;
        snk1_ua = value_of("unit_snk1_ratio") * unit_ua;
        snk2_ua = value_of("unit_snk2_ratio") * unit_ua;
        src0_a_ua = value_of("unit_src0_a_ratio") * unit_ua;
        src0_b_ua = value_of("unit_src0_b_ratio") * unit_ua;
        src1_ua = value_of("unit_src1_ratio") * unit_ua;
        src2_ua = value_of("unit_src2_ratio") * unit_ua;

        // sensor and input stage
        sensor_r_mohm = value_of("sensor_r_mohm");
        input_drop_v = value_of("input_drop_v");
        input_offset_na = value_of("input_offset_na");
        if (sensor_r_mohm <= 0.0) $fatal(1, "%s: sensor_r_mohm must be positive", path);

        // copies and comparator
        copy_n_error_10ua_pct = value_of("copy_n_error_10ua_pct");
        copy_n_error_20ua_pct = value_of("copy_n_error_20ua_pct");
        copy_p_error_10ua_pct = value_of("copy_p_error_10ua_pct");
        copy_p_error_20ua_pct = value_of("copy_p_error_20ua_pct");
        comparator_offset_na = value_of("comparator_offset_na");

        // noise
        noise_on = switch_value("noise");
        seed = $rtoi(value_of("noise_seed"));
        if (value_of("noise_seed") != seed) $fatal(1, "%s: noise_seed must be a whole number", path);
        noise_input_copy_na = value_of("noise_input_copy_na");
        noise_n_copy_na = value_of("noise_n_copy_na");
        noise_p_copy_na = value_of("noise_p_copy_na");
        noise_comparator_na = value_of("noise_comparator_na");
        b1_late = switch_value("b1_late");
        if (noise_input_copy_na < 0.0 || noise_n_copy_na < 0.0 || noise_p_copy_na < 0.0 || noise_comparator_na < 0.0)
            $fatal(1, "%s: a noise figure is negative", path);
    end

    // Gaussian draw in uA with the fixed seed
    function automatic real noise_ua(real sigma_na);
        if (!noise_on) return 0.0;
        return sigma_na * 1.0e-3 * $dist_normal(seed, 0, NOISE_SCALE) / NOISE_SCALE;
    endfunction

    // Input stage output: the sensor's own current, what its shunt takes at the input's drop
    // below vdda, and the stage's offset. The 1 pF carries no current because the stage holds
    // the node at a fixed level.
    function automatic real stage_ua(real sensor_ua);
        return sensor_ua + input_drop_v / sensor_r_mohm + input_offset_na * 1.0e-3;
    endfunction

    // Net current into each bus from all but its samplers
    function automatic real bus_a_ua(real sensor_ua);
        return (in_a ? stage_ua(sensor_ua) : 0.0)
             + (src0_a ? src0_a_ua : 0.0)
             + (p1_s2 ? p1_ua : 0.0) + (p2_s2 ? p2_ua : 0.0)
             - (snk0_a ? snk0_ua : 0.0) - (snk1_a ? snk1_ua : 0.0) - (snk2_a ? snk2_ua : 0.0);
    endfunction

    function automatic real bus_b_ua();
        return (src0_b ? src0_b_ua : 0.0) + (src1_b ? src1_ua : 0.0) + (src2_b ? src2_ua : 0.0)
             - (n1_s2 ? n1_ua : 0.0) - (n2_s2 ? n2_ua : 0.0);
    endfunction

    // Copy error in uA, linear in the held current through the copy bench's two points
    function automatic real copy_error_ua(real held_ua, real error_low_pct, real error_high_pct);
        real error_pct = error_low_pct
                       + (error_high_pct - error_low_pct) * (held_ua - COPY_LOW_UA) / (COPY_HIGH_UA - COPY_LOW_UA);
        return error_pct / 100.0 * iref_ua;
    endfunction

    // A copier that is fed a current of the wrong sign turns off and holds none
    function automatic real copy_n(real sampled_ua, real sigma_na);
        real held_ua = sampled_ua + copy_error_ua(sampled_ua, copy_n_error_10ua_pct, copy_n_error_20ua_pct)
                     + noise_ua(sigma_na);
        return held_ua > 0.0 ? held_ua : 0.0;
    endfunction

    function automatic real copy_p(real sampled_ua, real sigma_na);
        real held_ua = sampled_ua + copy_error_ua(sampled_ua, copy_p_error_10ua_pct, copy_p_error_20ua_pct)
                     + noise_ua(sigma_na);
        return held_ua > 0.0 ? held_ua : 0.0;
    endfunction

    // Sample at the rising edge that opens S3, with the switches of the cycle that ends.
    // With b1_late the samplers see the sensor current of five half cycles before, so that
    // b1 is decided on the current that N2 holds.
    always @(clk) begin
        real sampled_sensor_ua, n_sigma_na;

        for (int k = B1_LEAD_HALF_CYCLES; k > 0; k--) sensor_history[k] = sensor_history[k - 1];
        sensor_history[0] = iin_ua;
        sampled_sensor_ua = b1_late ? sensor_history[B1_LEAD_HALF_CYCLES] : iin_ua;

        if (clk === 1'b1) begin
            n_sigma_na = in_a ? noise_input_copy_na : noise_n_copy_na;
            if (n1_s3) n1_ua = copy_n(bus_a_ua(sampled_sensor_ua), n_sigma_na);
            if (n2_s3) n2_ua = copy_n(bus_a_ua(sampled_sensor_ua), n_sigma_na);
            if (p1_s3) p1_ua = copy_p(-bus_b_ua(), noise_p_copy_na);
            if (p2_s3) p2_ua = copy_p(-bus_b_ua(), noise_p_copy_na);
        end
    end

    // Decide when the latch fires at mid-cycle; a rise of the compared bus reads 1
    always @(posedge cmp_lat) begin
        real difference_ua;

        if (cmp_sel_a === cmp_sel_b) $fatal(1, "lescad_adc_model: the latch fired with no single bus selected");
        difference_ua = cmp_sel_a ? bus_a_ua(iin_ua) : bus_b_ua();
        difference_ua += (comparator_offset_na + noise_ua(noise_comparator_na)) * 1.0e-3;
        cmp <= difference_ua > 0.0;
    end

endmodule
