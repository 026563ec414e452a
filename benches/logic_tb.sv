// Lescad logic bench

`timescale 1ns / 1ps

module lescad_logic_tb;

    localparam real CYCLE_NS = 125.0;
    localparam int FRAME_CYCLES = 40;
    localparam int LOAD_CYCLE = 28;
    localparam int BITS = 10;
    localparam int TOP_CODE = 2**BITS - 1;
    localparam real FULL_SCALE_UA = 20.0;
    localparam real LSB_UA = FULL_SCALE_UA / 2**BITS;
    localparam int RANDOM_CONVERSIONS = 2000;
    localparam int DEFAULT_SEED = 409;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic started = 1'b0;
    logic [BITS-1:0] code;
    logic valid;
    int failures = 0;
    int conversions = 0;
    int seed;

    lescad_adc_model adc (.clk(clk), .rst_n(rst_n), .code(code), .valid(valid));

    always #(CYCLE_NS / 2) clk = ~clk;

    task automatic fail(input string text);
        failures++;
        $display("FAIL %t: %s", $realtime, text);
    endtask

    // Code that an ideal converter gives for a current
    function automatic int ideal_code(input real iin_ua);
        int level;
        if (iin_ua < 0.0) $fatal(1, "negative input %f uA", iin_ua);
        level = $rtoi(iin_ua / LSB_UA);
        return level > TOP_CODE ? TOP_CODE : level;
    endfunction

    // Input half an LSB above the lower edge of a code
    function automatic real middle_of(input int target);
        return (target + 0.5) * LSB_UA;
    endfunction

    // Check for unknowns a quarter cycle after every edge, and valid in reset
    always @(clk) begin
        #(CYCLE_NS / 4);
        if (started) begin
            if ($isunknown(code) || $isunknown(valid)) fail($sformatf("unknown output, code %b valid %b", code, valid));
            if (!rst_n && valid !== 1'b0) fail("valid asserted in reset");
        end
    end

    // Wait the given rising edges for valid, and judge the code loaded with it.
    // Every wait ends a quarter cycle into the load cycle c28, where the next
    // input is applied, well ahead of the b1 compare in c0.
    task automatic judge_frame(input int edges, input real iin_ua, input string what);
        int expected;
        expected = ideal_code(iin_ua);
        conversions++;
        for (int count = 1; count <= edges; count++) begin
            @(posedge clk);
            #(CYCLE_NS / 4);
            if (count < edges && valid !== 1'b0) fail($sformatf("%s: valid %b %0d cycles early", what, valid, edges - count));
        end
        if (valid !== 1'b1) begin
            fail($sformatf("%s: valid %b, not asserted in the load cycle", what, valid));
        end else if (code !== expected) begin
            fail($sformatf("%s: %.6f uA read %0d, ideal %0d", what, iin_ua, code, expected));
        end
    endtask

    task automatic convert(input real iin_ua, input string what);
        adc.iin_ua = iin_ua;
        judge_frame(FRAME_CYCLES, iin_ua, what);
    endtask

    // Assert reset in a given cycle of the frame, change the input with it, and
    // judge the first frame after release. Reset is asserted in the high half
    // of even cycles and the low half of odd ones, held over 0 to 2 rising
    // edges, and released away from any edge.
    task automatic reset_in_cycle(input int cycle, input real iin_ua);
        int steps;
        int held;
        steps = (cycle - LOAD_CYCLE + FRAME_CYCLES) % FRAME_CYCLES;
        if (steps == 0) steps = FRAME_CYCLES;
        held = cycle % 3;
        repeat (steps) @(posedge clk);
        #(cycle % 2 == 0 ? 20.0 : 90.0);
        rst_n = 1'b0;
        adc.iin_ua = iin_ua;
        if (held == 0) begin
            #20.0;
        end else begin
            repeat (held) @(posedge clk);
            #30.0;
        end
        rst_n = 1'b1;
        // the sequencer leaves reset into the load cycle, so valid comes with the 40th rising edge
        judge_frame(FRAME_CYCLES, iin_ua, $sformatf("reset in c%0d", cycle));
    endtask

    initial begin
        int picked;
        $timeformat(-9, 2, " ns", 12);
        if (!$value$plusargs("seed=%d", seed)) seed = DEFAULT_SEED;

        // Leave the power-on reset with the first input applied
        adc.iin_ua = middle_of(0);
        @(posedge clk);
        started = 1'b1;
        repeat (2) @(posedge clk);
        #30.0 rst_n = 1'b1;
        judge_frame(FRAME_CYCLES, middle_of(0), "first frame after power-on reset");

        // Ends of the range, the mid-scale step and over-range
        convert(middle_of(1), "1.5 LSB");
        convert(middle_of(511), "U - 0.5 LSB");
        convert(middle_of(512), "U + 0.5 LSB");
        convert(middle_of(TOP_CODE), "full scale - 0.5 LSB");
        convert(0.0, "open sensor, 0 A");
        convert(FULL_SCALE_UA + 0.5 * LSB_UA, "full scale + 0.5 LSB");
        convert(30.0, "over-range, 30 uA");
        convert(middle_of(0), "0.5 LSB after over-range");
        convert(25.0, "over-range, 25 uA");
        convert(middle_of(TOP_CODE), "full scale - 0.5 LSB after over-range");

        // Codes either side of every bit's step, and alternating bits
        for (int k = 1; k < BITS; k++) begin
            convert(middle_of(2**k - 1), $sformatf("code %0d", 2**k - 1));
            convert(middle_of(2**k), $sformatf("code %0d", 2**k));
        end
        convert(middle_of(341), "code 341");
        convert(middle_of(682), "code 682");

        // Random codes from a fixed seed
        for (int k = 0; k < RANDOM_CONVERSIONS; k++) begin
            picked = $unsigned($random(seed)) % (TOP_CODE + 1);
            convert(middle_of(picked), $sformatf("random %0d, code %0d", k, picked));
        end

        // Reset in every cycle of a frame, each time with a new input
        for (int cycle = 0; cycle < FRAME_CYCLES; cycle++) begin
            picked = $unsigned($random(seed)) % (TOP_CODE + 1);
            reset_in_cycle(cycle, middle_of(picked));
        end

        $display("LOGIC BENCH: %0d conversions, %0d failures", conversions, failures);
        $finish;
    end

endmodule
