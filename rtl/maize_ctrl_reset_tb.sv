// Reset test for maize_ctrl: no output may be unknown from the assertion of rst_n onwards.
`timescale 1ns / 1ps

module maize_ctrl_reset_tb;

    localparam int RESET_CYCLES = 10;
    localparam int WINDOW_CYCLES = 2000;
    localparam int REQUEST_CYCLE = 600;
    localparam int OUTPUTS = 3;

    logic clk = 1'b0;
    logic rst_n;
    logic request;
    logic request_rate;
    logic clock_stable;
    wire rst, rate, ready;

    maize_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .request(request),
        .request_rate(request_rate),
        .clock_stable(clock_stable),
        .rst(rst),
        .rate(rate),
        .ready(ready)
    );

    bit unknown[OUTPUTS];
    int cycle = 0;

    function automatic string output_name(input int bit_index);
        case (bit_index)
            0: return "rst";
            1: return "rate";
            default: return "ready";
        endcase
    endfunction

    task automatic check();
        logic [OUTPUTS-1:0] outputs;

        outputs = {ready, rate, rst};
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
            if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("maize_ctrl_reset_tb: cycle %0d: %s is %b", cycle, output_name(bit_index),
                         outputs[bit_index]);
            end
        end
    endtask

    initial begin
        int count;

        // every input but the clock unknown, then rst_n asserted before the first clock edge
        #2 rst_n = 1'b0;
        #3 check();

        // clock runs under reset with the other inputs still unknown
        for (cycle = 1; cycle <= RESET_CYCLES; cycle++) begin
            #5 clk = 1'b1;
            #10 clk = 1'b0;
            #5 check();
        end

        // known inputs, release, then a request and a lost clock inside the window
        request = 1'b0;
        request_rate = 1'b0;
        clock_stable = 1'b1;
        rst_n = 1'b1;
        for (; cycle <= RESET_CYCLES + WINDOW_CYCLES; cycle++) begin
            request = cycle == RESET_CYCLES + REQUEST_CYCLE;
            clock_stable = !(cycle > RESET_CYCLES + REQUEST_CYCLE + 10
                             && cycle < RESET_CYCLES + REQUEST_CYCLE + 60);
            #5 clk = 1'b1;
            #10 clk = 1'b0;
            #5 check();

            // a window that never reached ready has not exercised the outputs
            if ((cycle == RESET_CYCLES + REQUEST_CYCLE - 1 || cycle == RESET_CYCLES + WINDOW_CYCLES)
                && ready !== 1'b1)
                $fatal(1, "maize_ctrl_reset_tb: cycle %0d: ready is %b, the sequence did not finish",
                       cycle, ready);
        end

        count = 0;
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) count += unknown[bit_index];
        $display("unknown_outputs = %0d", count);
        $finish(0);
    end

endmodule
