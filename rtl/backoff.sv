// ============================================================================
// backoff.sv    Gain segment back-off from the amplitude comparator
// ============================================================================

// d_cosim advances Icarus in ticks of the time unit, so it must not be left at
// the 1 s default.
`timescale 1ns / 1ps

// STEP_WAIT spans 2.9 envelope time constants at the slowest corner that
// takes a step (4.60 us at tt, 8 segments, extracted core, backoff bench),
// so each decision sees 94% of the amplitude change of the step before it.
// Both ss corners hold all 8 segments, where the time constant is 4.1 us to
// 4.9 us, and take no step.
module backoff #(
    parameter int START_COUNT = 8,
    parameter int STEP_WAIT   = 270,
    parameter int FLOOR       = 7,
    parameter int IGNORE      = 40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       amp_hi,
    output logic [7:0] seg
);

    // ------------------------------------------------------------------------
    // Timer width
    // ------------------------------------------------------------------------

    localparam int LONGEST    = (STEP_WAIT > IGNORE) ?
                                ((STEP_WAIT > START_COUNT) ? STEP_WAIT : START_COUNT) :
                                ((IGNORE > START_COUNT) ? IGNORE : START_COUNT);
    localparam int TIMER_BITS = $clog2(LONGEST + 1);

    typedef enum logic [1:0] {
        SETTLE,
        START,
        STEP,
        HOLD
    } phase_t;

    phase_t                phase;
    logic [TIMER_BITS-1:0] timer;

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------

    // Reset is asserted at once and released on the clock. amp_hi comes from
    // a latch that may resolve late on a small input, so it passes two
    // flops before the sequencer sees it.
    localparam int SYNC_STAGES = 2;

    logic [SYNC_STAGES-1:0] release_sync;
    logic [SYNC_STAGES-1:0] amp_sync;
    logic                   run_n;
    logic                   amp_seen;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_sync <= '0;
            amp_sync     <= '0;
        end else begin
            release_sync <= {release_sync[SYNC_STAGES-2:0], 1'b1};
            amp_sync     <= {amp_sync[SYNC_STAGES-2:0], amp_hi};
        end
    end

    assign run_n    = release_sync[SYNC_STAGES-1];
    assign amp_seen = amp_sync[SYNC_STAGES-1];

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    // The comparator fires on the rising edge and its latch holds through
    // precharge, so amp_hi is sampled on the falling edge. seg is the state
    // itself (a thermometer code), so the segment enables never glitch.
    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            phase <= (IGNORE > 0) ? SETTLE : START;
            timer <= '0;
            seg   <= 8'hFF;
        end else begin
            case (phase)

                // peak-hold node settling
                SETTLE: begin
                    if (timer == TIMER_BITS'(IGNORE - 1)) begin
                        phase <= START;
                        timer <= '0;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // first step after START_COUNT highs in a row
                START: begin
                    if (!amp_seen) begin
                        timer <= '0;
                    end else if (timer == TIMER_BITS'(START_COUNT - 1)) begin
                        seg   <= seg >> 1;
                        phase <= STEP;
                        timer <= '0;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // one decision every STEP_WAIT clocks
                STEP: begin
                    if (timer == TIMER_BITS'(STEP_WAIT - 1)) begin
                        timer <= '0;
                        if (amp_seen && seg[FLOOR]) begin
                            seg <= seg >> 1;
                        end else begin
                            phase <= HOLD;
                        end
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                HOLD: ;

            endcase
        end
    end

endmodule
