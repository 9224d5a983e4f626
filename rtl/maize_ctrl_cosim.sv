// Bench wrapper that runs maize_ctrl inside ngspice (d_cosim) against the transistor circuit.
`timescale 1ns / 1ps

// Bench model of the chip clock's source. It answers a RATE change as the controller's contract
// asks: clock_stable drops, the sine in the deck moves to the new frequency at a rising crossing
// that 500 and 125 MHz share (every 8 ns), and clock_stable rises once the new frequency runs.
module maize_clock_source_model #(
    parameter real STATUS_DELAY = 40.0,
    parameter real SWITCH_DELAY = 200.0,
    // With the 1 ns output delay, clock_stable rises 7 ns after a crossing, clear of the
    // register's switching at 125 Mchip/s.
    parameter real SETTLE_DELAY = 62.0,
    parameter real CROSSING_PERIOD = 8.0,
    parameter real SELECT_LEAD = 1.15
) (
    input  logic rate,
    output logic select,
    output logic clock_stable
);

    real crossing;

    initial begin
        select = 1'b1;
        clock_stable = 1'b1;

        forever begin
            wait ((rate === 1'b1 && !select) || (rate === 1'b0 && select));
            #(STATUS_DELAY) clock_stable = 1'b0;
            #(SWITCH_DELAY);

            // The deck fades between the two sines over the select bridge's edge, so select moves
            // early by the cosim output delay and half that edge to centre the fade on the crossing.
            crossing = CROSSING_PERIOD * $ceil(($realtime + SELECT_LEAD) / CROSSING_PERIOD);
            #(crossing - SELECT_LEAD - $realtime) select = rate;
            #(SELECT_LEAD + SETTLE_DELAY);
            if (rate === select) clock_stable = 1'b1;
        end
    end

endmodule

// d_cosim connects its first pin to the leftmost bit of a vector, hence the ascending ranges.
module maize_ctrl_cosim (
    input  logic [0:3] inputs,
    output logic [0:4] outputs
);

    logic clk, rst_n, request, request_rate;
    logic clock_stable, select;
    logic rst, rate, ready;

    assign {clk, rst_n, request, request_rate} = inputs;

    maize_ctrl controller (
        .clk(clk),
        .rst_n(rst_n),
        .request(request),
        .request_rate(request_rate),
        .clock_stable(clock_stable),
        .rst(rst),
        .rate(rate),
        .ready(ready)
    );

    maize_clock_source_model source (
        .rate(rate),
        .select(select),
        .clock_stable(clock_stable)
    );

    assign outputs = {rst, rate, ready, clock_stable, select};

endmodule
