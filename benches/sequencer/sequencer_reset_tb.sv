// ISSRA sequencer reset test
`timescale 1ns/10ps

module reset_case #(
    parameter int NETLIST = 0,
    parameter int SLEEP_MODE = 0,
    parameter int CLOCK_MODE = 0
);
    // set the clock and the schedule
    localparam int HALF_NS    = 25;
    localparam int RELEASE_NS = 210;
    localparam int START_NS   = 400;
    localparam int CYCLES     = 40;

    logic CLKB, SLEEP, RST_N;
    wire  ISO, PERIPH_OFF, ARRAY_OFF, READY;
    int samples = 0;
    int unknown = 0;
    logic [3:0] in_reset;
    string label;

    // pick the RTL or the netlist
    generate
        if (NETLIST) begin : gate
            issra_sequencer_netlist dut (
                .CLKB(CLKB), .SLEEP(SLEEP), .RST_N(RST_N),
                .ISO(ISO), .PERIPH_OFF(PERIPH_OFF), .ARRAY_OFF(ARRAY_OFF), .READY(READY)
            );
        end else begin : rtl
            issra_sequencer dut (
                .CLKB(CLKB), .SLEEP(SLEEP), .RST_N(RST_N),
                .ISO(ISO), .PERIPH_OFF(PERIPH_OFF), .ARRAY_OFF(ARRAY_OFF), .READY(READY)
            );
        end
    endgenerate

    // count unknown outputs
    task automatic sample();
        logic [3:0] outputs;
        outputs = {ISO, PERIPH_OFF, ARRAY_OFF, READY};
        samples++;
        for (int i = 0; i < 4; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    endtask

    // run the clock from time 0, or park it at one level until START_NS
    initial begin
        #0 CLKB = (CLOCK_MODE == 2);
        if (CLOCK_MODE != 0) #(START_NS) CLKB = ~CLKB;
        forever #(HALF_NS) CLKB = ~CLKB;
    end

    initial begin
        // name the case
        label = $sformatf("%0s sleep %0s clock %0s", NETLIST ? "netlist" : "rtl",
                          SLEEP_MODE == 0 ? "low" : SLEEP_MODE == 1 ? "high" :
                          SLEEP_MODE == 2 ? "x_then_low" : "x_then_high",
                          CLOCK_MODE == 0 ? "running" : CLOCK_MODE == 1 ? "parked_low" : "parked_high");

        // Assert reset from X after every process has started. An RTL flop resets on the
        // falling edge, and a declaration's initial value makes no edge.
        #0 RST_N = 1'b0;
        SLEEP = SLEEP_MODE == 0 ? 1'b0 : SLEEP_MODE == 1 ? 1'b1 : 1'bx;

        // sample in reset, resolve an unknown SLEEP
        #1 sample();
        in_reset = {ISO, PERIPH_OFF, ARRAY_OFF, READY};
        #59 sample();
        #80 sample();
        #10 if (SLEEP_MODE >= 2) SLEEP = SLEEP_MODE == 3;
        #45 sample();

        // release, with the clock still parked in two cases
        #(RELEASE_NS - 195) RST_N = 1'b1;
        #5 sample();
        #35 sample();
        #50 SLEEP = ~SLEEP;
        #50 sample();
        #49 sample();

        // sleep and wake, sampled after each clock edge
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge CLKB) #1 sample();
            if (cycle % 7 == 6) SLEEP = ~SLEEP;
            @(negedge CLKB) #1 sample();
        end

        // report this case
        $display("%0s: outputs in reset %b, %0d unknown in %0d samples", label, in_reset, unknown, samples * 4);
        sequencer_reset_tb.unknown_outputs += unknown;
        sequencer_reset_tb.cases_done++;
    end
endmodule

module sequencer_reset_tb;
    localparam int CASES = 2 * 4 * 3;
    int unknown_outputs = 0;
    int cases_done = 0;

    // run the RTL and the netlist in each SLEEP and clock mode
    for (genvar netlist = 0; netlist < 2; netlist++) begin : view
        for (genvar sleep = 0; sleep < 4; sleep++) begin : sleep_mode
            for (genvar clock = 0; clock < 3; clock++) begin : clock_mode
                reset_case #(.NETLIST(netlist), .SLEEP_MODE(sleep), .CLOCK_MODE(clock)) run ();
            end
        end
    end

    // print the figures once every case is done
    initial begin
        wait (cases_done == CASES);
        $display("cases = %0d", cases_done);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
