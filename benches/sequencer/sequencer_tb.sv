// ISSRA sequencer random bench
`timescale 1ns/10ps

module sequencer_lane #(
    parameter int SETTLE_CYCLES = 1,
    parameter int SEED_OFFSET = 0,
    parameter string LABEL = "lane"
);
    // number the model states as in the state table
    localparam int M_READY       = 0;
    localparam int M_DRAIN       = 1;
    localparam int M_PERIPH_DOWN = 2;
    localparam int M_ARRAY_CLAMP = 3;
    localparam int M_HEADER_ON   = 4;
    localparam int M_SETTLE      = 5;
    localparam int STATES        = 6;

    // bound parked clock phases and printed failures
    localparam int PARK_MAX_NS = 400;
    localparam int PRINT_CAP   = 12;

    logic CLKB = 1'b0;
    logic SLEEP = 1'b0;
    logic RST_N;
    logic REB = 1'b0;
    wire  ISO, PERIPH_OFF, ARRAY_OFF, READY;

    // clock gate from the kit's cell models
    issra_sequencer #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
        .CLKB(CLKB), .SLEEP(SLEEP), .RST_N(RST_N),
        .ISO(ISO), .PERIPH_OFF(PERIPH_OFF), .ARRAY_OFF(ARRAY_OFF), .READY(READY)
    );

    // load the state table: {ISO, PERIPH_OFF, ARRAY_OFF, READY} and successors
    logic [3:0] expected_out [STATES];
    int next_if_low [STATES];
    int next_if_high [STATES];
    string state_name [STATES];
    string case_name [STATES];

    initial begin
        state_name   = '{"READY", "DRAIN", "PERIPH_DOWN", "ARRAY_CLAMP", "HEADER_ON", "SETTLE"};
        case_name    = '{"ready", "drain", "periph_down", "array_clamp", "header_on", "settle"};
        expected_out = '{4'b0001, 4'b0000, 4'b1100, 4'b1110, 4'b1000, 4'b1000};
        next_if_low  = '{M_READY, M_PERIPH_DOWN, M_ARRAY_CLAMP, M_HEADER_ON, M_SETTLE, M_READY};
        next_if_high = '{M_DRAIN, M_PERIPH_DOWN, M_ARRAY_CLAMP, M_ARRAY_CLAMP, M_SETTLE, M_DRAIN};
    end

    // track the model and the bench
    int state = M_HEADER_ON;
    int settle_spent = 0;
    int seed;
    int cycles_wanted;
    int cycles = 0;
    int failures = 0;
    bit done = 0;
    bit read_open = 0;
    realtime last_rise = -1.0;
    realtime last_reset = 0.0;

    // count the directed cases
    int sleep_at_read_edge = 0;
    int sleep_drop [STATES];
    int reset_in [STATES];
    int sleep_toggle_in_settle = 0;
    int settle_to_drain = 0;
    int settle_to_ready = 0;
    int release_sleep_high = 0;
    int release_sleep_low = 0;
    int clock_parked_low = 0;
    int clock_parked_high = 0;

    // draw from the seeded stream
    function automatic int draw(input int low, input int high);
        return $dist_uniform(seed, low, high);
    endfunction

    function automatic bit chance(input int percent);
        return $dist_uniform(seed, 0, 99) < percent;
    endfunction

    // count a failure, print the first few
    task automatic fail(input string what);
        failures++;
        if (failures <= PRINT_CAP)
            $display("FAIL %s t=%0.1f ns state %s: %s", LABEL, $realtime, state_name[state], what);
    endtask

    // compare outputs with the model
    task automatic check(input string where);
        logic [3:0] got;
        got = {ISO, PERIPH_OFF, ARRAY_OFF, READY};
        if (got !== expected_out[state])
            fail($sformatf("%s expected ISO PERIPH_OFF ARRAY_OFF READY %b, got %b",
                           where, expected_out[state], got));
        if (read_open && ISO !== 1'b0)
            fail($sformatf("%s ISO high in the cycle of a read accepted at the last edge", where));
    endtask

    // flag outputs that move away from a CLKB rise or a reset
    always @(ISO or PERIPH_OFF or ARRAY_OFF or READY)
        if ($realtime > 0 && $realtime != last_rise && $realtime != last_reset)
            fail("output moved away from a CLKB rise and a reset");

    // drive inputs and count the directed cases
    task automatic set_sleep(input logic value);
        if (value === SLEEP) return;
        if (RST_N && state == M_SETTLE) sleep_toggle_in_settle++;
        if (RST_N && value == 1'b0) sleep_drop[state]++;
        SLEEP = value;
    endtask

    task automatic assert_reset();
        if (!RST_N) return;
        reset_in[state]++;
        RST_N = 1'b0;
        last_reset = $realtime;
        state = M_HEADER_ON;
        settle_spent = 0;
        read_open = 0;
    endtask

    task automatic release_reset();
        if (RST_N) return;
        if (SLEEP) release_sleep_high++;
        else release_sleep_low++;
        RST_N = 1'b1;
    endtask

    // pick one action, aimed by the model state
    task automatic act();
        int pick;
        pick = draw(0, 99);
        if (!RST_N) begin
            if (pick < 45) set_sleep(~SLEEP);
            else if (pick < 75) release_reset();
            return;
        end
        case (state)
            M_READY:
                if (pick < 35 && !SLEEP) begin
                    REB = 1'b1;
                    set_sleep(1'b1);
                end else if (pick < 45) set_sleep(~SLEEP);
                else if (pick < 47) assert_reset();
            M_SETTLE:
                if (pick < 60) set_sleep(~SLEEP);
                else if (pick < 72) assert_reset();
            M_ARRAY_CLAMP:
                if (pick < 30) set_sleep(~SLEEP);
                else if (pick < 40) assert_reset();
            default:
                if (pick < 45) set_sleep(~SLEEP);
                else if (pick < 57) assert_reset();
        endcase
    endtask

    // run one clock phase, its actions clear of the rising edge
    task automatic phase(input int length, input int actions);
        int times [8];
        int now, swap;
        for (int i = 0; i < actions; i++) times[i] = draw(2, length - 2);
        for (int i = 1; i < actions; i++)
            for (int j = i; j > 0 && times[j] < times[j-1]; j--) begin
                swap = times[j];
                times[j] = times[j-1];
                times[j-1] = swap;
            end
        now = 0;
        for (int i = 0; i < actions; i++) begin
            #(times[i] - now);
            now = times[i];
            act();
        end
        #(length - 1 - now);
        check("before edge");
        #1;
    endtask

    // raise CLKB, step the model, then compare
    task automatic rise();
        logic sampled_sleep, ready_before;
        int previous;
        sampled_sleep = SLEEP;
        ready_before = READY;
        read_open = 0;
        CLKB = 1'b1;
        last_rise = $realtime;
        cycles++;
        if (RST_N) begin
            if (state == M_READY && sampled_sleep && REB) sleep_at_read_edge++;
            read_open = (ready_before === 1'b1) && REB;
            previous = state;
            if (state == M_SETTLE && settle_spent + 1 < SETTLE_CYCLES) begin
                settle_spent++;
            end else begin
                state = sampled_sleep ? next_if_high[state] : next_if_low[state];
                settle_spent = 0;
            end
            if (previous == M_SETTLE && state == M_DRAIN) settle_to_drain++;
            if (previous == M_SETTLE && state == M_READY) settle_to_ready++;
        end
        #1;
        check("after edge");
        if (ready_before === 1'b0 && READY === 1'b1 && sampled_sleep)
            fail("READY rose at an edge that sampled SLEEP high");
    endtask

    int low_ns, high_ns, low_actions, high_actions;

    initial begin
        // clear the case counts
        for (int s = 0; s < STATES; s++) begin
            sleep_drop[s] = 0;
            reset_in[s] = 0;
        end
        // read the seed and cycle count
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("cycles=%d", cycles_wanted)) cycles_wanted = 5000;
        seed += SEED_OFFSET;

        // Assert reset from X after every process has started. An RTL flop resets on the
        // falling edge, and a declaration's initial value makes no edge.
        #0 RST_N = 1'b0;

        // hold reset over two edges
        #5 check("in reset");
        repeat (2) begin
            #20 rise();
            #19 CLKB = 1'b0;
            #5;
        end
        RST_N = 1'b1;

        while (cycles < cycles_wanted) begin
            // draw phase lengths, sometimes a parked clock
            low_ns = draw(8, 40);
            high_ns = draw(8, 40);
            low_actions = draw(0, 2);
            high_actions = draw(0, 1);
            if (chance(3)) begin
                low_ns = draw(100, PARK_MAX_NS);
                low_actions = draw(2, 6);
                clock_parked_low++;
            end else if (chance(3)) begin
                high_ns = draw(100, PARK_MAX_NS);
                high_actions = draw(2, 6);
                clock_parked_high++;
            end

            // run the low phase, the rising edge and the high phase
            CLKB = 1'b0;
            REB = chance(50);
            phase(low_ns, low_actions);
            rise();
            phase(high_ns - 1, high_actions);

            if (cycles % 1000 == 0)
                $display("%s: cycle %0d of %0d, %0d failures", LABEL, cycles, cycles_wanted, failures);
        end

        // fail any directed case that never ran
        if (sleep_at_read_edge == 0) fail("case sleep_at_read_edge never ran");
        if (sleep_toggle_in_settle == 0) fail("case sleep_toggle_in_settle never ran");
        if (settle_to_drain == 0) fail("case settle_to_drain never ran");
        if (release_sleep_high == 0 || release_sleep_low == 0) fail("a reset release case never ran");
        for (int s = 0; s < STATES; s++) begin
            if (sleep_drop[s] == 0) fail($sformatf("case sleep_drop in %s never ran", state_name[s]));
            if (reset_in[s] == 0) fail($sformatf("case reset_in in %s never ran", state_name[s]));
        end
        done = 1;
    end
endmodule

module sequencer_tb;
    // Run a second lane with a SETTLE of three cycles, so that SLEEP toggles inside a longer
    // SETTLE and only the last sample decides where it goes.
    sequencer_lane #(.SETTLE_CYCLES(1), .SEED_OFFSET(0), .LABEL("settle_1")) lane_1 ();
    sequencer_lane #(.SETTLE_CYCLES(3), .SEED_OFFSET(1000), .LABEL("settle_3")) lane_3 ();

    // sum both lanes and print the figures
    initial begin
        wait (lane_1.done && lane_3.done);
        $display("cycles = %0d", lane_1.cycles + lane_3.cycles);
        $display("sleep_at_read_edge = %0d", lane_1.sleep_at_read_edge + lane_3.sleep_at_read_edge);
        for (int s = 0; s < 6; s++) begin
            $display("sleep_drop_%s = %0d", lane_1.case_name[s], lane_1.sleep_drop[s] + lane_3.sleep_drop[s]);
            $display("reset_in_%s = %0d", lane_1.case_name[s], lane_1.reset_in[s] + lane_3.reset_in[s]);
        end
        $display("sleep_toggle_in_settle = %0d", lane_1.sleep_toggle_in_settle + lane_3.sleep_toggle_in_settle);
        $display("settle_to_drain = %0d", lane_1.settle_to_drain + lane_3.settle_to_drain);
        $display("settle_to_ready = %0d", lane_1.settle_to_ready + lane_3.settle_to_ready);
        $display("reset_release_sleep_high = %0d", lane_1.release_sleep_high + lane_3.release_sleep_high);
        $display("reset_release_sleep_low = %0d", lane_1.release_sleep_low + lane_3.release_sleep_low);
        $display("clock_parked_low = %0d", lane_1.clock_parked_low + lane_3.clock_parked_low);
        $display("clock_parked_high = %0d", lane_1.clock_parked_high + lane_3.clock_parked_high);
        $display("failures = %0d", lane_1.failures + lane_3.failures);
        $finish;
    end
endmodule
