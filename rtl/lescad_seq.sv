// Lescad sequencer

module lescad_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       n1_s1, n1_s2, n1_s3, n1_s4, n1_s6,
    output logic       n2_s1, n2_s2, n2_s3, n2_s4, n2_s6,
    output logic       p1_s1, p1_s2, p1_s3, p1_s4, p1_s6,
    output logic       p2_s1, p2_s2, p2_s3, p2_s4, p2_s6,
    output logic       snk0_a, snk1_a, snk2_a,
    output logic       src0_a, src0_b, src1_b, src2_b,
    output logic       in_a,
    output logic       cmp_sel_a, cmp_sel_b, cmp_rst, cmp_lat,
    output logic [9:0] code,
    output logic       valid
);

    localparam int unsigned LAST_CYCLE = 39;
    localparam int unsigned LAST_COMPARE = 27;
    localparam int unsigned LOAD_CYCLE = 28;
    localparam int unsigned REFRESH_FIRST = 29;
    localparam int unsigned REFRESH_LAST = 38;
    localparam int unsigned REFRESH_P_FIRST = 33;

    // Cycle-level state, all on the rising edge
    typedef struct packed {
        logic samp_n1, samp_n2, samp_p1, samp_p2;
        logic deliver_n, deliver_p;
        logic snk0_a, snk1_a, snk2_a;
        logic src0_a, src0_b, src1_b, src2_b;
        logic in_a;
        logic compare_a, compare_b;
        logic before_a, before_b;
    } frame_t;

    logic [5:0] cycle, cycle_next;
    logic [1:0] phase, phase_next;
    logic [3:0] bit_index, bit_index_next;
    logic [9:0] bits;
    logic       decision;
    logic       current_bit, active, odd_next;
    logic [3:0] refresh_step;
    logic       refresh_p, refresh_second;
    frame_t     now, next;

    // Half-cycle state, on the falling edge
    frame_t     late;

    // Advance the frame counters
    assign cycle_next = (cycle == 6'(LAST_CYCLE)) ? '0 : cycle + 6'd1;

    always_comb begin
        if (cycle == 6'(LAST_CYCLE)) begin
            phase_next = '0;
            bit_index_next = 4'd1;
        end else if (phase == 2'd2) begin
            phase_next = '0;
            bit_index_next = bit_index + 4'd1;
        end else begin
            phase_next = phase + 2'd1;
            bit_index_next = bit_index;
        end
    end

    // Undo the bus polarity: bit 1 and odd bits compare on bus_a, where a rise is a one
    assign decision = bit_index[0] ? cmp : ~cmp;

    // Decode the next cycle
    assign active = cycle_next <= 6'(LAST_COMPARE);
    assign current_bit = (phase_next == 2'd1) ? decision : bits[0];
    assign odd_next = bit_index_next[0];
    assign refresh_step = 4'(cycle_next - 6'(REFRESH_FIRST));
    assign refresh_p = cycle_next >= 6'(REFRESH_P_FIRST);
    assign refresh_second = refresh_step[0];

    always_comb begin
        next = '0;

        if (active && phase_next == 2'd0) begin
            if (bit_index_next == 4'd1) begin
                next.in_a = 1'b1;
                next.snk0_a = 1'b1;
                next.compare_a = 1'b1;
            end else if (!odd_next) begin
                next.deliver_n = 1'b1;
                next.src0_b = 1'b1;
                next.src1_b = 1'b1;
                next.src2_b = 1'b1;
                next.compare_b = 1'b1;
            end else begin
                next.deliver_p = 1'b1;
                next.snk0_a = 1'b1;
                next.snk1_a = 1'b1;
                next.snk2_a = 1'b1;
                next.compare_a = 1'b1;
            end
        end

        if (active && phase_next != 2'd0) begin
            if (bit_index_next == 4'd1) begin
                next.samp_n1 = phase_next == 2'd1;
                next.samp_n2 = phase_next == 2'd2;
                next.in_a = 1'b1;
                next.src0_a = ~current_bit;
            end else if (!odd_next) begin
                next.samp_p1 = phase_next == 2'd1;
                next.samp_p2 = phase_next == 2'd2;
                next.deliver_n = 1'b1;
                next.src0_b = 1'b1;
                next.src1_b = current_bit;
            end else begin
                next.samp_n1 = phase_next == 2'd1;
                next.samp_n2 = phase_next == 2'd2;
                next.deliver_p = 1'b1;
                next.snk0_a = 1'b1;
                next.snk1_a = current_bit;
            end
        end

        // Refresh every copier with U in the idle cycles, never in two cycles running,
        // so that each frame starts from held currents in range whatever the frame
        // before left, a gate at a rail included. N1 and N2 sample twice each, then P1
        // and P2 three times each from what N1 and N2 deliver, because a P copier that
        // overshoots in its first refresh can leave bus_b far from its level.
        if (cycle_next >= 6'(REFRESH_FIRST) && cycle_next <= 6'(REFRESH_LAST)) begin
            if (!refresh_p) begin
                next.samp_n1 = ~refresh_second;
                next.samp_n2 = refresh_second;
                next.src0_a = 1'b1;
            end else begin
                next.samp_p1 = ~refresh_second;
                next.samp_p2 = refresh_second;
                next.deliver_n = 1'b1;
                next.src0_b = 1'b1;
            end
        end

        // The bus under test is reset in the second half of the cycle before its compare
        if (cycle_next == 6'(LAST_CYCLE)) begin
            next.before_a = 1'b1;
        end else if (active && phase_next == 2'd2 && bit_index_next < 4'd10) begin
            next.before_a = ~odd_next;
            next.before_b = odd_next;
        end
    end

    // Register the frame
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            // the first cycles after reset refresh the copiers, so the first frame is valid
            cycle <= 6'(LOAD_CYCLE);
            phase <= '0;
            bit_index <= '0;
            bits <= '0;
            now <= '0;
            code <= '0;
            valid <= 1'b0;
        end else begin
            cycle <= cycle_next;
            phase <= phase_next;
            bit_index <= bit_index_next;
            now <= next;
            if (cycle <= 6'(LAST_COMPARE) && phase == 2'd0) begin
                bits <= {bits[8:0], decision};
            end
            if (cycle_next == 6'(LOAD_CYCLE)) begin
                code <= {bits[8:0], decision};
            end
            valid <= cycle_next == 6'(LOAD_CYCLE);
        end
    end

    // Capture the frame at mid-cycle
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            late <= '0;
        end else begin
            late <= now;
        end
    end

    // Drive the switches; each output changes on one edge only, so no gate can glitch
    assign n1_s1 = now.samp_n1;
    assign n1_s4 = now.samp_n1 & ~late.samp_n1;
    assign n1_s3 = now.samp_n1;
    assign n1_s2 = now.deliver_n;
    assign n1_s6 = ~(now.samp_n1 | now.deliver_n);

    assign n2_s1 = now.samp_n2;
    assign n2_s4 = now.samp_n2 & ~late.samp_n2;
    assign n2_s3 = now.samp_n2;
    assign n2_s2 = now.deliver_n;
    assign n2_s6 = ~(now.samp_n2 | now.deliver_n);

    assign p1_s1 = now.samp_p1;
    assign p1_s4 = now.samp_p1 & ~late.samp_p1;
    assign p1_s3 = now.samp_p1;
    assign p1_s2 = now.deliver_p;
    assign p1_s6 = ~(now.samp_p1 | now.deliver_p);

    assign p2_s1 = now.samp_p2;
    assign p2_s4 = now.samp_p2 & ~late.samp_p2;
    assign p2_s3 = now.samp_p2;
    assign p2_s2 = now.deliver_p;
    assign p2_s6 = ~(now.samp_p2 | now.deliver_p);

    assign snk0_a = now.snk0_a;
    assign snk1_a = now.snk1_a;
    assign snk2_a = now.snk2_a;
    assign src0_a = now.src0_a;
    assign src0_b = now.src0_b;
    assign src1_b = now.src1_b;
    assign src2_b = now.src2_b;
    assign in_a = now.in_a;

    // Select from mid-cycle before the compare to the end of the compare
    assign cmp_sel_a = now.compare_a | late.before_a;
    assign cmp_sel_b = now.compare_b | late.before_b;
    assign cmp_rst = now.before_a & late.before_a | now.before_b & late.before_b;
    assign cmp_lat = (now.compare_a | now.compare_b) & (late.compare_a | late.compare_b);

endmodule
