// Lescad reset test

`timescale 1ns / 1ps

module lescad_reset_tb;

    localparam real CYCLE_NS = 125.0;
    localparam int HELD_CYCLES = 4;
    localparam int RUN_CYCLES = 120;
    localparam real LSB_UA = 20.0 / 1024;

    logic clk = 1'b0;
    logic rst_n;
    logic cmp;
    logic [15:0] pattern = 16'hace1;
    logic watching = 1'b0;
    int checks = 0;
    int unknowns = 0;

    logic n1_s1, n1_s2, n1_s3, n1_s4, n1_s6;
    logic n2_s1, n2_s2, n2_s3, n2_s4, n2_s6;
    logic p1_s1, p1_s2, p1_s3, p1_s4, p1_s6;
    logic p2_s1, p2_s2, p2_s3, p2_s4, p2_s6;
    logic snk0_a, snk1_a, snk2_a;
    logic src0_a, src0_b, src1_b, src2_b;
    logic in_a;
    logic cmp_sel_a, cmp_sel_b, cmp_rst, cmp_lat;
    logic [9:0] code;
    logic valid;

    logic [9:0] model_code;
    logic model_valid;

    // Sequencer alone, its compare input from a fixed pattern
    lescad_seq sequencer (.*);

    // Model, which runs its own copy of the sequencer
    lescad_adc_model adc (.clk(clk), .rst_n(rst_n), .code(model_code), .valid(model_valid));

    always #(CYCLE_NS / 2) clk = ~clk;

    // Step the compare pattern at mid-cycle
    always @(negedge clk) pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
    assign cmp = pattern[0];

    task automatic check(input logic value, input string name);
        if ($isunknown(value)) begin
            unknowns++;
            $display("UNKNOWN %t: %s is %b", $realtime, name, value);
        end
    endtask

    task automatic check_code(input logic [9:0] value, input logic flag, input string scope);
        for (int k = 0; k < 10; k++) check(value[k], $sformatf("%scode[%0d]", scope, k));
        check(flag, {scope, "valid"});
    endtask

    // Check every output of the lone sequencer, of the model's own sequencer, and of the model
    `define CHECK_SEQUENCER(scope, label) \
        check(scope``n1_s1, {label, "n1_s1"}); check(scope``n1_s2, {label, "n1_s2"}); check(scope``n1_s3, {label, "n1_s3"}); \
        check(scope``n1_s4, {label, "n1_s4"}); check(scope``n1_s6, {label, "n1_s6"}); \
        check(scope``n2_s1, {label, "n2_s1"}); check(scope``n2_s2, {label, "n2_s2"}); check(scope``n2_s3, {label, "n2_s3"}); \
        check(scope``n2_s4, {label, "n2_s4"}); check(scope``n2_s6, {label, "n2_s6"}); \
        check(scope``p1_s1, {label, "p1_s1"}); check(scope``p1_s2, {label, "p1_s2"}); check(scope``p1_s3, {label, "p1_s3"}); \
        check(scope``p1_s4, {label, "p1_s4"}); check(scope``p1_s6, {label, "p1_s6"}); \
        check(scope``p2_s1, {label, "p2_s1"}); check(scope``p2_s2, {label, "p2_s2"}); check(scope``p2_s3, {label, "p2_s3"}); \
        check(scope``p2_s4, {label, "p2_s4"}); check(scope``p2_s6, {label, "p2_s6"}); \
        check(scope``snk0_a, {label, "snk0_a"}); check(scope``snk1_a, {label, "snk1_a"}); check(scope``snk2_a, {label, "snk2_a"}); \
        check(scope``src0_a, {label, "src0_a"}); check(scope``src0_b, {label, "src0_b"}); \
        check(scope``src1_b, {label, "src1_b"}); check(scope``src2_b, {label, "src2_b"}); \
        check(scope``in_a, {label, "in_a"}); \
        check(scope``cmp_sel_a, {label, "cmp_sel_a"}); check(scope``cmp_sel_b, {label, "cmp_sel_b"}); \
        check(scope``cmp_rst, {label, "cmp_rst"}); check(scope``cmp_lat, {label, "cmp_lat"}); \
        check_code(scope``code, scope``valid, label);

    task automatic check_outputs();
        checks++;
        `CHECK_SEQUENCER(, "")
        `CHECK_SEQUENCER(adc.sequencer., "model's sequencer ")
        check_code(model_code, model_valid, "model ");
        check(adc.cmp, "model cmp");
    endtask

    // Check a quarter cycle after every clock edge, once the first edge has come
    always @(clk) begin
        #(CYCLE_NS / 4);
        if (watching) check_outputs();
    end

    initial begin
        $timeformat(-9, 2, " ns", 12);
        adc.iin_ua = (409 + 0.5) * LSB_UA;

        // Power-on reset, from unknown to asserted before the first clock edge.
        // Held low from time zero it would make no edge, and Icarus would then
        // leave the falling-edge register unknown until the first falling edge.
        #1 rst_n = 1'b0;
        @(posedge clk);
        watching = 1'b1;
        repeat (HELD_CYCLES) @(posedge clk);
        #(CYCLE_NS / 4) rst_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);

        // Reset again in mid-run, asserted in the low half of a cycle
        #(CYCLE_NS * 0.7) rst_n = 1'b0;
        repeat (HELD_CYCLES) @(posedge clk);
        #(CYCLE_NS / 4) rst_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);

        #(CYCLE_NS / 2);
        $display("RESET TEST: %0d checks, %0d unknown bits", checks, unknowns);
        $finish;
    end

endmodule
