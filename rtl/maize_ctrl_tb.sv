// Self-checking testbench for maize_ctrl against a behavioural model of the RST and RATE sequence.
`timescale 1ns / 1ps

module maize_ctrl_tb;

    localparam int STARTUP_CYCLES = 256;
    localparam int STABLE_CYCLES = 8;
    localparam int HOLD_CYCLES = 16;
    localparam bit RESET_RATE = 1'b1;
    localparam int RELEASE_RUN = STABLE_CYCLES + HOLD_CYCLES;

    localparam int RANDOM_BLOCKS = 100;
    localparam int BLOCK_CYCLES = 2000;
    localparam int WAIT_LIMIT = 2000;
    localparam int REPORT_LIMIT = 20;

    // phases as the model sees them
    localparam int STARTUP = 0;
    localparam int CLOCK_WAIT = 1;
    localparam int HOLD = 2;
    localparam int RUNNING = 3;
    localparam int IN_RESET = 4;

    // coverage bins past the per-phase ones
    localparam int BACK_TO_BACK = 0;
    localparam int SAME_RATE = 1;
    localparam int RATE_UP = 2;
    localparam int RATE_DOWN = 3;
    localparam int RESET_WHILE_WAITING = 4;
    localparam int RESET_WHILE_RUNNING = 5;
    localparam int REQUEST_ON_RELEASE = 6;
    localparam int EARLY_REQUEST = 7;
    localparam int EXTRA_BINS = 8;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic request = 1'b0;
    logic request_rate = 1'b0;
    logic clock_stable = 1'b0;
    wire rst, rate, ready;

    maize_ctrl #(
        .STARTUP_CYCLES(STARTUP_CYCLES),
        .STABLE_CYCLES(STABLE_CYCLES),
        .HOLD_CYCLES(HOLD_CYCLES),
        .RESET_RATE(RESET_RATE)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .request(request),
        .request_rate(request_rate),
        .clock_stable(clock_stable),
        .rst(rst),
        .rate(rate),
        .ready(ready)
    );

    // 50 MHz control clock, rising at 10 ns
    always #10 clk = ~clk;

    integer seed = 7;
    int cycle = 0;
    int failures = 0;
    int reports = 0;

    function automatic int pick(input int range);
        pick = $unsigned($random(seed)) % range;
    endfunction

    task automatic report(input string message);
        if (reports < REPORT_LIMIT) $display("maize_ctrl_tb: cycle %0d: %s", cycle, message);
        reports++;
    endtask

    // reference model
    // The block acts from the third rising edge after rst_n rises, and sees clock_stable two edges
    // late. RST falls once the synchronised clock_stable has been high on RELEASE_RUN consecutive
    // edges, counted only after the start-up wait, and RATE takes a request's rate one edge later.
    int awake, since, run;
    bit want_rate, model_rate, model_rst, model_ready;
    bit [1:0] seen_history;
    bit seen_last, request_last;
    int request_hits[5];
    int drop_hits[5];
    int extra_hits[EXTRA_BINS];

    function automatic string phase_name(input int phase);
        case (phase)
            STARTUP: return "the start-up wait";
            CLOCK_WAIT: return "the clock wait";
            HOLD: return "the hold";
            default: return "running";
        endcase
    endfunction

    function automatic string bin_name(input int bin);
        case (bin)
            BACK_TO_BACK: return "back-to-back requests";
            SAME_RATE: return "a request for the same rate";
            RATE_UP: return "a request for 500 from 125";
            RATE_DOWN: return "a request for 125 from 500";
            RESET_WHILE_WAITING: return "rst_n asserted during a wait";
            RESET_WHILE_RUNNING: return "rst_n asserted while running";
            EARLY_REQUEST: return "a request in the two edges that the reset synchroniser ignores";
            default: return "a request on the release edge";
        endcase
    endfunction

    function automatic int model_phase();
        if (awake < 2) return IN_RESET;
        if (since < STARTUP_CYCLES) return STARTUP;
        if (run < STABLE_CYCLES) return CLOCK_WAIT;
        if (run < RELEASE_RUN) return HOLD;
        return RUNNING;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        bit seen, previous_rate;
        int phase;

        if (!rst_n) begin
            if (awake >= 2) extra_hits[model_ready ? RESET_WHILE_RUNNING : RESET_WHILE_WAITING]++;
            awake = 0;
            since = 0;
            run = 0;
            want_rate = RESET_RATE;
            model_rate = RESET_RATE;
            model_rst = 1'b1;
            model_ready = 1'b0;
            seen_history = 2'b00;
            seen_last = 1'b0;
            request_last = 1'b0;
        end else if (awake < 2) begin
            if (request) extra_hits[EARLY_REQUEST]++;
            awake++;
        end else begin
            phase = model_phase();
            seen = seen_history[1];
            seen_history = {seen_history[0], clock_stable};
            previous_rate = want_rate;

            // coverage, by the phase before the edge
            if (seen_last && !seen) drop_hits[phase]++;
            if (request) begin
                request_hits[phase]++;
                if (request_last) extra_hits[BACK_TO_BACK]++;
                if (request_rate == want_rate) extra_hits[SAME_RATE]++;
                else extra_hits[request_rate ? RATE_UP : RATE_DOWN]++;
                if (phase == HOLD && seen && run == RELEASE_RUN - 1) extra_hits[REQUEST_ON_RELEASE]++;
            end
            seen_last = seen;
            request_last = request;

            if (request) begin
                want_rate = request_rate;
                since = 0;
                run = 0;
            end else begin
                since++;
                if (since > STARTUP_CYCLES) run = seen ? run + 1 : 0;
            end

            model_rate = previous_rate;
            model_ready = run >= RELEASE_RUN;
            model_rst = !model_ready;
        end
    end

    // timing contract, kept apart from the model
    int released_edges = 0;
    int edges_since_request = 0;
    int raw_run[3];
    bit asked_rate = RESET_RATE;
    bit reset_since_check = 1'b1;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            released_edges = 0;
            edges_since_request = 0;
            asked_rate = RESET_RATE;
            reset_since_check = 1'b1;
        end else begin
            released_edges++;
            edges_since_request++;
            if (request && released_edges > 2) begin
                edges_since_request = 0;
                asked_rate = request_rate;
            end
        end
        if (rst_n) begin
            raw_run[2] = raw_run[1];
            raw_run[1] = raw_run[0];
            raw_run[0] = clock_stable ? raw_run[0] + 1 : 0;
        end
    end

    // comparison and contract, after each rising edge has settled
    logic previous_rst = 1'b1;
    logic previous_rate = RESET_RATE;
    logic previous_ready = 1'b0;
    int mismatches = 0;
    int violations = 0;

    task automatic compare(input string name, input logic actual, input logic expected);
        if (actual !== expected) begin
            mismatches++;
            report($sformatf("%s is %b, the model has %b", name, actual, expected));
        end
    endtask

    task automatic violation(input string message);
        violations++;
        report({"contract: ", message});
    endtask

    always @(negedge clk) begin
        cycle++;
        compare("rst", rst, model_rst);
        compare("rate", rate, model_rate);
        compare("ready", ready, model_ready);

        if (!rst_n && rst !== 1'b1) violation("rst low while rst_n is asserted");
        if (ready === 1'b1 && rst !== 1'b0) violation("ready high while rst is high");
        if (previous_rst === 1'b1 && rst === 1'b0) begin
            if (edges_since_request < STARTUP_CYCLES + RELEASE_RUN)
                violation($sformatf("rst released %0d edges after the request", edges_since_request));
            if (raw_run[2] < RELEASE_RUN)
                violation($sformatf("rst released after clock_stable was high for only %0d edges",
                                    raw_run[2]));
        end
        if (previous_ready === 1'b1 && ready === 1'b1 && rate !== previous_rate)
            violation("rate changed while ready");
        if (rate !== previous_rate && !reset_since_check && !(previous_rst === 1'b1 && rst === 1'b1))
            violation("rate changed while rst was low");
        if (ready === 1'b1 && rate !== asked_rate) violation("ready answers an older request");

        previous_rst = rst;
        previous_rate = rate;
        previous_ready = ready;
        reset_since_check = !rst_n;
    end

    // clock source and stimulus
    // The source follows the RATE pin: after a change it drops clock_stable within a few cycles and
    // raises it again once relocked. Inputs change at the falling edge, clock_stable and the
    // assertion of rst_n a few ns later, so every input is sampled away from its change.
    bit source_rate = RESET_RATE;
    int lose_in = 0;
    int relock = 30;
    int force_low = 0;
    int reset_left = 0;

    task automatic step(input bit ask, input bit asked);
        bit stable_next;

        request <= ask;
        request_rate <= ask ? asked : 1'(pick(2));

        if (rate !== source_rate) begin
            source_rate = rate;
            lose_in = pick(4);
            relock = 20 + pick(130);
        end
        stable_next = !(lose_in == 0 && relock > 0) && force_low == 0;
        if (lose_in > 0) lose_in--;
        else if (relock > 0) relock--;
        if (force_low > 0) force_low--;
        clock_stable <= #(1 + pick(8)) stable_next;

        if (reset_left > 0) begin
            if (rst_n === 1'b1) rst_n <= #(1 + pick(8)) 1'b0;
            reset_left--;
        end else if (rst_n !== 1'b1) begin
            rst_n <= 1'b1;
        end

        @(negedge clk);
    endtask

    task automatic idle(input int cycles);
        for (int n = 0; n < cycles; n++) step(1'b0, 1'b0);
    endtask

    task automatic ask(input bit asked);
        step(1'b1, asked);
    endtask

    task automatic lose_clock(input int cycles);
        force_low = cycles;
    endtask

    task automatic power_up_reset(input int cycles);
        reset_left = cycles;
        idle(cycles + 1);
    endtask

    // rst_n rises on the step that asks, so edge 1 after the release samples the request; edge 2 asks
    // one step later
    task automatic power_up_reset_asking(input int cycles, input int asked_edge, input bit asked);
        reset_left = cycles;
        idle(cycles);
        step(asked_edge == 1, asked);
        if (asked_edge == 2) ask(asked);
    endtask

    task automatic wait_phase(input int phase, input string where);
        for (int n = 0; n < WAIT_LIMIT && model_phase() != phase; n++) step(1'b0, 1'b0);
        if (model_phase() != phase) begin
            failures++;
            report({"stimulus never reached the phase for ", where});
        end
    endtask

    task automatic wait_since(input int edges, input string where);
        for (int n = 0; n < WAIT_LIMIT && !(model_phase() == STARTUP && since == edges); n++)
            step(1'b0, 1'b0);
        if (!(model_phase() == STARTUP && since == edges)) begin
            failures++;
            report({"stimulus never reached the start-up count for ", where});
        end
    endtask

    task automatic wait_run(input int length, input string where);
        for (int n = 0; n < WAIT_LIMIT && !(model_phase() != STARTUP && run == length); n++)
            step(1'b0, 1'b0);
        if (!(model_phase() != STARTUP && run == length)) begin
            failures++;
            report({"stimulus never reached the clock run for ", where});
        end
    endtask

    task automatic random_block(input int request_odds, input int drop_odds, input int reset_odds);
        for (int n = 0; n < BLOCK_CYCLES; n++) begin
            if (pick(drop_odds) == 0) lose_clock(1 + pick(40));
            if (reset_left == 0 && reset_odds > 0 && pick(reset_odds) == 0) reset_left = 1 + pick(6);
            step(pick(request_odds) == 0, 1'(pick(2)));
        end
    endtask

    initial begin
        @(negedge clk);

        // power-up
        power_up_reset(5);
        wait_phase(RUNNING, "power-up");

        // same rate again, then a new rate, while running
        ask(1'b1);
        wait_phase(RUNNING, "same rate");
        ask(1'b0);

        // requests and drops during the start-up wait
        idle(100);
        ask(1'b1);
        idle(50);
        lose_clock(5);
        idle(20);
        ask(1'b1);
        wait_since(STARTUP_CYCLES - 1, "the last start-up edge");
        ask(1'b0);

        // requests and drops during the clock-stable wait
        wait_phase(CLOCK_WAIT, "clock wait");
        idle(3);
        ask(1'b1);
        wait_phase(CLOCK_WAIT, "clock wait");
        wait_run(STABLE_CYCLES / 2, "a half-counted clock wait");
        lose_clock(1);
        idle(1);
        wait_run(STABLE_CYCLES - 1, "the last clock-wait edge");
        lose_clock(2);

        // requests and drops during the hold
        wait_phase(HOLD, "hold");
        idle(5);
        lose_clock(2);
        wait_phase(HOLD, "hold");
        idle(3);
        ask(1'b0);
        wait_run(RELEASE_RUN - 1, "the release edge");
        ask(1'b1);

        // lost clock while running
        wait_phase(RUNNING, "lost clock");
        idle(10);
        lose_clock(3);
        idle(5);
        wait_phase(RUNNING, "recovery from a lost clock");

        // back-to-back requests
        ask(1'b0);
        ask(1'b1);
        ask(1'b0);
        ask(1'b0);
        wait_phase(RUNNING, "back-to-back requests");

        // power-up reset in the start-up wait, the hold and while running
        ask(1'b1);
        idle(120);
        power_up_reset(3);
        wait_phase(HOLD, "reset in the hold");
        idle(4);
        power_up_reset(2);
        wait_phase(RUNNING, "reset while running");
        idle(20);
        power_up_reset(4);
        wait_phase(RUNNING, "reset again while running");

        // a request on either edge before the block acts is ignored, so ready rises at RESET_RATE
        power_up_reset_asking(3, 1, !RESET_RATE);
        wait_phase(RUNNING, "a request on the first edge after rst_n");
        power_up_reset_asking(3, 2, !RESET_RATE);
        wait_phase(RUNNING, "the end of the directed part");

        // random stimulus, fixed seed
        for (int block = 0; block < RANDOM_BLOCKS; block++) begin
            case (pick(4))
                0: random_block(4000, 3000, 0);
                1: random_block(200, 500, 20000);
                2: random_block(2000, 60, 0);
                default: random_block(8, 30, 5000);
            endcase
        end
        idle(10);

        // coverage
        for (int phase = STARTUP; phase <= RUNNING; phase++) begin
            if (request_hits[phase] == 0) begin
                failures++;
                $display("maize_ctrl_tb: coverage hole: no request in %s", phase_name(phase));
            end
            if (drop_hits[phase] == 0) begin
                failures++;
                $display("maize_ctrl_tb: coverage hole: no clock_stable drop in %s", phase_name(phase));
            end
        end
        for (int bin = 0; bin < EXTRA_BINS; bin++) begin
            if (extra_hits[bin] == 0) begin
                failures++;
                $display("maize_ctrl_tb: coverage hole: never %s", bin_name(bin));
            end
        end
        $display("maize_ctrl_tb: %0d cycles, %0d mismatches, %0d contract violations", cycle, mismatches,
                 violations);
        $display("maize_ctrl_tb: requests by phase %0d %0d %0d %0d, drops by phase %0d %0d %0d %0d",
                 request_hits[STARTUP], request_hits[CLOCK_WAIT], request_hits[HOLD],
                 request_hits[RUNNING], drop_hits[STARTUP], drop_hits[CLOCK_WAIT], drop_hits[HOLD],
                 drop_hits[RUNNING]);
        $display("maize_ctrl_tb: back-to-back %0d, same rate %0d, up %0d, down %0d, reset waiting %0d, reset running %0d, request on release %0d, ignored early request %0d",
                 extra_hits[BACK_TO_BACK], extra_hits[SAME_RATE], extra_hits[RATE_UP],
                 extra_hits[RATE_DOWN], extra_hits[RESET_WHILE_WAITING],
                 extra_hits[RESET_WHILE_RUNNING], extra_hits[REQUEST_ON_RELEASE],
                 extra_hits[EARLY_REQUEST]);

        $display("failures = %0d", failures + mismatches + violations);
        $finish(0);
    end

endmodule
