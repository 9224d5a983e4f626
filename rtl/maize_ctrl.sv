// maize_ctrl sequences MAIZE's RST and RATE pins from a CMOS control clock. After power-up, and
// after every rate request, it holds RST high, sets RATE, waits for the replica-bias loop to settle,
// then waits until the clock source has reported the chip clock stable at the new rate for a run of
// cycles, holds RST a little longer so the register sees ten or more chip clocks, and releases it.
// A request in any state starts the whole sequence again, and a lost chip clock raises RST until the
// clock has been stable again for the same run.

`timescale 1ns / 1ps

module maize_ctrl #(
    parameter int STARTUP_CYCLES = 256,
    parameter int STABLE_CYCLES = 8,
    parameter int HOLD_CYCLES = 16,
    parameter bit RESET_RATE = 1'b1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic request,
    input  logic request_rate,
    input  logic clock_stable,
    output logic rst,
    output logic rate,
    output logic ready
);

    localparam int LONGEST = STARTUP_CYCLES > HOLD_CYCLES
                             ? (STARTUP_CYCLES > STABLE_CYCLES ? STARTUP_CYCLES : STABLE_CYCLES)
                             : (HOLD_CYCLES > STABLE_CYCLES ? HOLD_CYCLES : STABLE_CYCLES);
    localparam int COUNT_WIDTH = $clog2(LONGEST);

    typedef enum logic [1:0] {
        STARTUP,
        CLOCK_WAIT,
        HOLD,
        RUNNING
    } phase_t;

    // reset synchroniser
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // clock_stable synchroniser
    logic stable_meta, stable;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            stable_meta <= 1'b0;
            stable <= 1'b0;
        end else begin
            stable_meta <= clock_stable;
            stable <= stable_meta;
        end
    end

    // sequence
    phase_t phase, next_phase;
    logic [COUNT_WIDTH-1:0] count, next_count;
    logic target_rate;

    always_comb begin
        next_phase = phase;
        next_count = count + 1'b1;

        if (request) begin
            next_phase = STARTUP;
            next_count = '0;
        end else begin
            case (phase)
                STARTUP:
                    if (count == COUNT_WIDTH'(STARTUP_CYCLES - 1)) begin
                        next_phase = CLOCK_WAIT;
                        next_count = '0;
                    end
                CLOCK_WAIT:
                    if (!stable) begin
                        next_count = '0;
                    end else if (count == COUNT_WIDTH'(STABLE_CYCLES - 1)) begin
                        next_phase = HOLD;
                        next_count = '0;
                    end
                HOLD:
                    if (!stable) begin
                        next_phase = CLOCK_WAIT;
                        next_count = '0;
                    end else if (count == COUNT_WIDTH'(HOLD_CYCLES - 1)) begin
                        next_phase = RUNNING;
                        next_count = '0;
                    end
                RUNNING: begin
                    next_count = '0;
                    if (!stable) next_phase = CLOCK_WAIT;
                end
            endcase
        end
    end

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            phase <= STARTUP;
            count <= '0;
            target_rate <= RESET_RATE;
            rate <= RESET_RATE;
            rst <= 1'b1;
            ready <= 1'b0;
        end else begin
            phase <= next_phase;
            count <= next_count;
            if (request) target_rate <= request_rate;

            // RATE follows one clock behind the request, so it never moves on the edge that raises
            // RST and cannot reach the pin ahead of it.
            if (rst) rate <= target_rate;

            rst <= next_phase != RUNNING;
            ready <= next_phase == RUNNING;
        end
    end

endmodule
