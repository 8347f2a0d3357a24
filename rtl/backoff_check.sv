// ============================================================================
// backoff_check.sv    Self-checking testbench of the back-off logic
// ============================================================================

`timescale 1ns / 1ps

typedef enum {
    IGNORING,
    COUNTING,
    STEPPING,
    HOLDING
} stage_t;

// ============================================================================
// Reference sequence
// ============================================================================

// Expected segment count, edge by edge. unsure marks an amp_hi sample taken
// while amp_hi changes, and a decision on it allows either outcome.
module backoff_reference #(
    parameter int START_COUNT = 8,
    parameter int STEP_WAIT   = 270,
    parameter int FLOOR       = 7,
    parameter int IGNORE      = 40
) (
    input  logic   clk,
    input  logic   rst_n,
    input  logic   amp_hi,
    input  logic   unsure,
    output int     count,
    output logic   either,
    output stage_t stage
);

    int         edges;
    int         highs;
    int         waited;
    logic [1:0] samples;
    logic [1:0] doubts;

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges   <= 0;
            count   <= 8;
            either  <= 1'b0;
            stage   <= (IGNORE > 0) ? IGNORING : COUNTING;
            highs   <= 0;
            waited  <= 0;
            samples <= '0;
            doubts  <= '0;
        end else begin
            edges   <= edges + 1;
            samples <= {samples[0], amp_hi};
            doubts  <= {doubts[0], unsure};

            // The sequence starts on the third falling edge after release,
            // and each edge acts on amp_hi as sampled two edges before.
            if (edges >= 2) begin
                case (stage)

                    IGNORING: begin
                        if (edges - 1 == IGNORE) begin
                            stage <= COUNTING;
                        end
                    end

                    COUNTING: begin
                        if (!samples[1]) begin
                            highs <= 0;
                        end else if (highs + 1 == START_COUNT) begin
                            count <= count - 1;
                            stage <= STEPPING;
                            highs <= 0;
                        end else begin
                            highs <= highs + 1;
                        end
                    end

                    STEPPING: begin
                        if (waited + 1 < STEP_WAIT) begin
                            waited <= waited + 1;
                        end else begin
                            waited <= 0;
                            if (doubts[1]) begin
                                either <= 1'b1;
                                stage  <= HOLDING;
                            end else if (samples[1] && count > FLOOR) begin
                                count <= count - 1;
                            end else begin
                                stage <= HOLDING;
                            end
                        end
                    end

                    HOLDING: ;

                endcase
            end
        end
    end

endmodule

// ============================================================================
// Checker of one logic instance
// ============================================================================

module backoff_lane #(
    parameter string NAME        = "product",
    parameter int    START_COUNT = 8,
    parameter int    STEP_WAIT   = 270,
    parameter int    FLOOR       = 7,
    parameter int    IGNORE      = 40
) (
    input  logic       clk,
    input  logic       model_amp_hi,
    input  logic [7:0] seg,
    output logic       rst_n,
    output logic       amp_hi
);

    logic   override = 1'b0;
    logic   forced   = 1'b0;
    logic   unsure   = 1'b0;
    logic   watching = 1'b0;
    int     edges    = 0;
    int     checks   = 0;
    int     failures = 0;
    int     count;
    logic   either;
    stage_t stage;

    initial rst_n = 1'b1;

    assign amp_hi = override ? forced : model_amp_hi;

    backoff_reference #(
        .START_COUNT (START_COUNT),
        .STEP_WAIT   (STEP_WAIT),
        .FLOOR       (FLOOR),
        .IGNORE      (IGNORE)
    ) reference (
        .clk    (clk),
        .rst_n  (rst_n),
        .amp_hi (amp_hi),
        .unsure (unsure),
        .count  (count),
        .either (either),
        .stage  (stage)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    function automatic logic [7:0] segments(int on);
        return 8'hFF >> (8 - on);
    endfunction

    function automatic string stage_name(stage_t value);
        return value.name();
    endfunction

    task automatic check(string what, bit passed, string detail);
        checks++;
        if (!passed) begin
            failures++;
            if (failures <= 20) begin
                $display("backoff_check: FAIL %s: %s, %0d clocks after release (%s)",
                         NAME, what, edges, detail);
            end
        end
    endtask

    // Every falling edge, against the reference. Both are read before the
    // edge updates them.
    always @(negedge clk) begin
        if (watching) begin
            check($sformatf("segments while %s", stage_name(stage)),
                  seg === segments(count)
                      || (either && count > FLOOR && seg === segments(count - 1)),
                  $sformatf("seg %b, reference count %0d", seg, count));
        end
    end

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges <= 0;
        end else begin
            edges <= edges + 1;
        end
    end

    // ------------------------------------------------------------------------
    // Script steps
    // ------------------------------------------------------------------------

    // Each step is called on a rising edge and returns on a rising edge.
    // Reset and the forced amp_hi change on rising edges, half a clock away
    // from the falling edges where the logic acts.

    task automatic clocks(int length);
        repeat (length) @(posedge clk);
    endtask

    // seg must be all ones by the next falling edge, before any clocked
    // action. Release is on a rising edge, so the next falling edge is the
    // first after release.
    task automatic reset(string where, int held);
        rst_n    <= 1'b0;
        watching <= 1'b1;
        @(negedge clk);
        check($sformatf("reset in %s: all segments on at once", where),
              seg === 8'hFF, $sformatf("seg %b", seg));
        repeat (held) @(posedge clk);
        rst_n <= 1'b1;
    endtask

    task automatic reset_in(stage_t expected);
        check($sformatf("reset asserted in %s", expected.name()), stage == expected,
              $sformatf("reference in %s", stage_name(stage)));
        reset(expected.name(), 2);
    endtask

    // amp_hi forced to value for every sample up to edge last after release
    task automatic drive(logic value, int last);
        override <= 1'b1;
        forced   <= value;
        while (edges < last) @(posedge clk);
    endtask

    // amp_hi changed exactly on falling edge number due after release. The
    // blocking write races the logic's own sampling on purpose, so either
    // value may be taken.
    task automatic race(logic value, int due);
        override <= 1'b1;
        while (edges < due - 1) @(posedge clk);
        unsure <= 1'b1;
        @(negedge clk);
        forced = value;
        @(posedge clk);
        unsure <= 1'b0;
    endtask

    task automatic expect_after(int due, logic [7:0] expected, string what);
        while (edges < due) @(posedge clk);
        check(what, edges == due && seg === expected,
              $sformatf("seg %b, expected %b", seg, expected));
    endtask

    task automatic expect_either(int due, logic [7:0] first, logic [7:0] second, string what);
        while (edges < due) @(posedge clk);
        check(what, edges == due && (seg === first || seg === second),
              $sformatf("seg %b, expected %b or %b", seg, first, second));
    endtask

    task automatic steady(int length, string what);
        logic [7:0] start;
        bit         same;
        start = seg;
        same  = 1'b1;
        repeat (length) begin
            @(posedge clk);
            same &= (seg === start);
        end
        check(what, same && !$isunknown(start), $sformatf("seg %b at the start", start));
    endtask

    task automatic wait_for(stage_t wanted, int limit, string what);
        int waited;
        waited = 0;
        while (stage != wanted && waited < limit) begin
            @(posedge clk);
            waited++;
        end
        check(what, stage == wanted, $sformatf("reference in %s", stage_name(stage)));
    endtask

endmodule

// ============================================================================
// Top for d_cosim
// ============================================================================

module backoff_check (
    input  logic       clk,
    input  logic       amp_hi,
    output logic       enable,
    output logic       done,
    output logic [7:0] seg
);

    localparam int START_COUNT = 8;
    localparam int STEP_WAIT   = 270;
    localparam int FLOOR       = 7;
    localparam int IGNORE      = 40;
    localparam int LOW_FLOOR   = 4;

    // Edge after release of the first step, with amp_hi high throughout
    localparam int FIRST = 2 + IGNORE + START_COUNT;

    logic       product_rst_n;
    logic       product_amp_hi;
    logic       low_rst_n;
    logic       low_amp_hi;
    logic [7:0] low_seg;

    // ------------------------------------------------------------------------
    // Logic under test
    // ------------------------------------------------------------------------

    backoff product (
        .clk    (clk),
        .rst_n  (product_rst_n),
        .amp_hi (product_amp_hi),
        .seg    (seg)
    );

    backoff #(
        .FLOOR (LOW_FLOOR)
    ) low (
        .clk    (clk),
        .rst_n  (low_rst_n),
        .amp_hi (low_amp_hi),
        .seg    (low_seg)
    );

    backoff_lane #(
        .NAME        ("product"),
        .START_COUNT (START_COUNT),
        .STEP_WAIT   (STEP_WAIT),
        .FLOOR       (FLOOR),
        .IGNORE      (IGNORE)
    ) product_lane (
        .clk          (clk),
        .model_amp_hi (amp_hi),
        .seg          (seg),
        .rst_n        (product_rst_n),
        .amp_hi       (product_amp_hi)
    );

    backoff_lane #(
        .NAME        ("low floor"),
        .START_COUNT (START_COUNT),
        .STEP_WAIT   (STEP_WAIT),
        .FLOOR       (LOW_FLOOR),
        .IGNORE      (IGNORE)
    ) low_lane (
        .clk          (clk),
        .model_amp_hi (1'b0),
        .seg          (low_seg),
        .rst_n        (low_rst_n),
        .amp_hi       (low_amp_hi)
    );

    function automatic logic [7:0] segments(int on);
        return 8'hFF >> (8 - on);
    endfunction

    // ------------------------------------------------------------------------
    // Product instance, scripted
    // ------------------------------------------------------------------------

    task automatic product_script();

        // hold
        product_lane.drive(1'b1, 0);
        product_lane.steady(STEP_WAIT + 10, "no change in hold with amp_hi high");

        // restart with amp_hi high from release
        product_lane.reset_in(HOLDING);
        product_lane.expect_after(2 + IGNORE, 8'hFF, "no step while amp_hi is ignored");
        product_lane.expect_after(FIRST - 1, 8'hFF, "no step after START_COUNT-1 highs");
        product_lane.expect_after(FIRST, 8'h7F, "first step after START_COUNT highs");

        // reset in the other stages
        product_lane.clocks(50);
        product_lane.reset_in(STEPPING);
        product_lane.expect_after(20, 8'hFF, "settling after reset in STEPPING");
        product_lane.reset_in(IGNORING);
        product_lane.expect_after(IGNORE + 4, 8'hFF, "counting after reset in IGNORING");
        product_lane.reset_in(COUNTING);

        // a low between highs restarts the count
        product_lane.drive(1'b1, IGNORE + START_COUNT - 1);
        product_lane.drive(1'b0, IGNORE + START_COUNT);
        product_lane.drive(1'b1, IGNORE + 2 * START_COUNT);
        product_lane.expect_after(1 + IGNORE + 2 * START_COUNT, 8'hFF,
                                  "a low after START_COUNT-1 highs restarts the count");
        product_lane.expect_after(2 + IGNORE + 2 * START_COUNT, 8'h7F,
                                  "step after START_COUNT highs following a low");

        // floor of the product
        product_lane.expect_after(2 + IGNORE + 2 * START_COUNT + STEP_WAIT, 8'h7F,
                                  "stop at the floor of the product with amp_hi high");
        product_lane.steady(20, "no change in hold at the floor of the product");

    endtask

    // ------------------------------------------------------------------------
    // Low-floor instance, scripted
    // ------------------------------------------------------------------------

    task automatic low_script();
        int due;

        // floor stop, one decision each STEP_WAIT
        low_lane.drive(1'b1, 0);
        low_lane.reset("power-up", 2);
        for (int step = 1; step <= 8 - LOW_FLOOR; step++) begin
            due = FIRST + (step - 1) * STEP_WAIT;
            low_lane.expect_after(due - 1, segments(9 - step), "no step before its decision");
            low_lane.expect_after(due, segments(8 - step), "one step each STEP_WAIT with amp_hi high");
        end
        low_lane.expect_after(FIRST + (8 - LOW_FLOOR) * STEP_WAIT + 1, segments(LOW_FLOOR),
                              "stop at the floor with amp_hi high");
        low_lane.steady(STEP_WAIT + 10, "no change in hold at the floor");

        // stop at the first low decision
        low_lane.reset_in(HOLDING);
        low_lane.drive(1'b1, FIRST + 2 * STEP_WAIT - 3);
        low_lane.drive(1'b0, FIRST + 2 * STEP_WAIT - 2);
        low_lane.expect_after(FIRST + 2 * STEP_WAIT, segments(6), "stop at the first low decision");
        low_lane.drive(1'b1, 0);
        low_lane.steady(STEP_WAIT + 10, "no change in hold after a low decision");

        // amp_hi falling on the sampling edge of a decision
        low_lane.reset_in(HOLDING);
        low_lane.drive(1'b1, FIRST + STEP_WAIT - 3);
        low_lane.race(1'b0, FIRST + STEP_WAIT - 2);
        low_lane.expect_either(FIRST + STEP_WAIT, segments(7), segments(6),
                               "amp_hi falling on the sampling edge gives either decision");
        low_lane.steady(20, "no change after a decision on a falling amp_hi");

        // amp_hi rising on the sampling edge of a decision
        low_lane.reset_in(HOLDING);
        low_lane.drive(1'b1, FIRST - 2);
        low_lane.drive(1'b0, FIRST + STEP_WAIT - 3);
        low_lane.race(1'b1, FIRST + STEP_WAIT - 2);
        low_lane.expect_either(FIRST + STEP_WAIT, segments(7), segments(6),
                               "amp_hi rising on the sampling edge gives either decision");
        low_lane.steady(20, "no change after a decision on a rising amp_hi");

    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        enable = 1'b0;
        done   = 1'b0;

        // power-up on the model, enable and release together
        @(posedge clk);
        product_lane.reset("power-up", 20);
        enable <= 1'b1;
        product_lane.wait_for(HOLDING, 2000, "power-up on the model reaches hold");
        product_lane.check("power-up on the model takes one step", seg === segments(7),
                           $sformatf("seg %b", seg));
        $display("backoff_check: power-up on the model holds seg %b, %0d clocks after release",
                 seg, product_lane.edges);

        fork
            product_script();
            low_script();
        join

        $display("backoff_check: checks = %0d failures = %0d",
                 product_lane.checks + low_lane.checks,
                 product_lane.failures + low_lane.failures);
        done <= 1'b1;
    end

endmodule
