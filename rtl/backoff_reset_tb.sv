// ============================================================================
// backoff_reset_tb.sv    Reset test of the back-off logic in Icarus
// ============================================================================

`timescale 1ns / 1ps

module backoff_reset_tb;

    localparam realtime HALF = 25ns;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b1;
    logic       amp_hi  = 1'b0;
    logic       running = 1'b0;
    logic [7:0] seg;
    logic [7:0] seg_fast;

    logic       armed   = 1'b0;
    int         samples = 0;
    int         unknown = 0;
    string      phase   = "power-up";

    // ------------------------------------------------------------------------
    // Logic under test
    // ------------------------------------------------------------------------

    backoff product (
        .clk    (clk),
        .rst_n  (rst_n),
        .amp_hi (amp_hi),
        .seg    (seg)
    );

    // Short waits and no settling, so that every state is reached within a
    // few clocks of each reset.
    backoff #(
        .START_COUNT (2),
        .STEP_WAIT   (3),
        .FLOOR       (4),
        .IGNORE      (0)
    ) fast (
        .clk    (clk),
        .rst_n  (rst_n),
        .amp_hi (amp_hi),
        .seg    (seg_fast)
    );

    // ------------------------------------------------------------------------
    // Clock and comparator
    // ------------------------------------------------------------------------

    always begin
        wait (running);
        #HALF clk = ~clk;
    end

    // Fixed pattern, mostly high, so that the product logic reaches its
    // stepping and hold states between resets.
    logic [15:0] pattern = 16'hACE1;

    always @(posedge clk) begin
        pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
        amp_hi  <= pattern[0] | pattern[3];
    end

    // ------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------

    int flagged = 0;

    task automatic sample();
        logic [15:0] bits;
        int          found;
        bits  = {seg, seg_fast};
        found = 0;
        foreach (bits[index]) begin
            if ($isunknown(bits[index])) begin
                found++;
            end
        end
        samples++;
        unknown += found;
        if (found > 0 && ++flagged <= 10) begin
            $display("backoff_reset_tb: unknown output at %0t ns (%s): seg %b, fast seg %b",
                     $time, phase, seg, seg_fast);
        end
    endtask

    // Sample 1 ns after each edge, once the clocked outputs have settled.
    always @(clk) begin
        if (armed) begin
            #1ns sample();
        end
    end

    always @(negedge rst_n) begin
        armed = 1'b1;
        #1ns sample();
    end

    // ------------------------------------------------------------------------
    // Reset events
    // ------------------------------------------------------------------------

    // Point of the clock period where a reset edge is placed
    typedef enum {
        ON_RISE,
        CLOCK_HIGH,
        ON_FALL,
        CLOCK_LOW
    } point_t;

    task automatic at_point(point_t point);
        case (point)
            ON_RISE:    @(posedge clk);
            CLOCK_HIGH: begin @(posedge clk); #10ns; end
            ON_FALL:    @(negedge clk);
            CLOCK_LOW:  begin @(negedge clk); #10ns; end
        endcase
    endtask

    task automatic clocks(int count);
        repeat (count) @(posedge clk);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // Clocks run between reset release and the next assertion: into settling,
    // counting, stepping and hold of the product logic.
    int     runs[6] = '{5, 30, 45, 60, 350, 700};
    point_t assert_point;
    point_t release_point;

    initial begin

        // Reset is first asserted 10 ns in, because Icarus does not see a
        // reset driven low at time zero as an edge.
        phase = "reset before the first clock";
        #10ns rst_n = 1'b0;
        #100ns rst_n = 1'b1;

        phase = "late clock after release";
        #2us running = 1'b1;
        clocks(80);

        phase = "clock stopped in reset";
        at_point(CLOCK_LOW);
        running = 1'b0;
        #1us rst_n = 1'b0;
        #1us rst_n = 1'b1;
        #3us running = 1'b1;
        clocks(400);

        phase = "late clock with reset held";
        at_point(CLOCK_HIGH);
        running = 1'b0;
        rst_n   = 1'b0;
        #5us running = 1'b1;
        clocks(3);
        rst_n = 1'b1;
        clocks(50);

        foreach (runs[run]) begin
            for (int first = ON_RISE; first <= CLOCK_LOW; first++) begin
                for (int second = ON_RISE; second <= CLOCK_LOW; second++) begin
                    assert_point  = point_t'(first);
                    release_point = point_t'(second);
                    phase = $sformatf("assert %s, release %s, after %0d clocks",
                                      assert_point.name(), release_point.name(), runs[run]);
                    at_point(assert_point);
                    rst_n = 1'b0;
                    clocks(1 + (run + first) % 3);
                    at_point(release_point);
                    rst_n = 1'b1;
                    clocks(runs[run]);
                end
            end
        end

        phase = "pulse inside the high half";
        repeat (4) begin
            @(posedge clk);
            #5ns  rst_n = 1'b0;
            #10ns rst_n = 1'b1;
            clocks(60);
        end

        phase = "pulse inside the low half";
        repeat (4) begin
            @(negedge clk);
            #5ns  rst_n = 1'b0;
            #10ns rst_n = 1'b1;
            clocks(400);
        end

        clocks(2);
        $display("backoff_reset_tb: samples = %0d unknown_bits = %0d", samples, unknown);
        $finish;
    end

endmodule
