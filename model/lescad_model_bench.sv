// Lescad model bench

`timescale 1ns / 1ps

module lescad_model_bench;

    localparam real CYCLE_NS = 125.0;
    localparam real RESET_NS = 300.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [9:0] code;
    logic       valid;

    // Sensor current: offset + amplitude * sin(2 pi f t + phase) + slope * t, t from reset release
    real offset_ua = 0.0, amplitude_ua = 0.0, frequency_hz = 0.0, phase_rad = 0.0, slope_ua_per_us = 0.0;
    int  frames = 1, counted = 0;

    lescad_adc_model model (.*);

    function automatic real plusarg_real(string name, real default_value);
        string text, extra;
        real value;
        if (!$value$plusargs({name, "=%s"}, text)) return default_value;
        if ($sscanf(text, "%f%s", value, extra) != 1) $fatal(1, "lescad_model_bench: +%s=%s is not a number", name, text);
        return value;
    endfunction

    function automatic real sensor_ua(real time_ns);
        real t_us = (time_ns - RESET_NS) / 1.0e3;
        return offset_ua + amplitude_ua * $sin(2.0 * 3.14159265358979 * frequency_hz * t_us * 1.0e-6 + phase_rad)
             + slope_ua_per_us * t_us;
    endfunction

    // Read the stimulus
    initial begin
        offset_ua = plusarg_real("offset_ua", 0.0);
        amplitude_ua = plusarg_real("amplitude_ua", 0.0);
        frequency_hz = plusarg_real("frequency_hz", 0.0);
        phase_rad = plusarg_real("phase_rad", 0.0);
        slope_ua_per_us = plusarg_real("slope_ua_per_us", 0.0);
        if (!$value$plusargs("frames=%d", frames) || frames < 1) $fatal(1, "lescad_model_bench: give +frames=N, N >= 1");
        $display("model: %0d frames, input %g uA + %g uA sin(2 pi %g Hz t + %g) + %g uA/us t",
                 frames, offset_ua, amplitude_ua, frequency_hz, phase_rad, slope_ua_per_us);
        #(RESET_NS) rst_n = 1'b1;
    end

    // Update the input just before every clock edge, where the model reads it
    initial begin
        #(CYCLE_NS);
        forever begin
            model.iin_ua = sensor_ua($realtime);
            clk = ~clk;
            #(CYCLE_NS / 2.0);
        end
    end

    // Print every code while valid
    always @(negedge clk) begin
        if (valid === 1'b1) begin
            $display("code = %0d", code);
            counted++;
            if (counted == frames) $finish;
        end else if (valid !== 1'b0 && rst_n) begin
            $fatal(1, "lescad_model_bench: valid is unknown at %t", $realtime);
        end
    end

endmodule
