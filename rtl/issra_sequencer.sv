// ISSRA sleep sequencer

// Every output is the Q of one state flop, so none can glitch. The flops run on CLKB
// through the kit clock gate, enabled only while SLEEP is high or the state is not READY.
module issra_sequencer #(
    parameter int SETTLE_CYCLES = 1
) (
    input  logic CLKB,
    input  logic SLEEP,
    input  logic RST_N,
    output logic ISO,
    output logic PERIPH_OFF,
    output logic ARRAY_OFF,
    output logic READY
);
    // {ISO, PERIPH_OFF, ARRAY_OFF, READY, SUB}
    localparam logic [4:0] S_READY       = 5'b0001_0;
    localparam logic [4:0] S_DRAIN       = 5'b0000_0;
    localparam logic [4:0] S_PERIPH_DOWN = 5'b1100_0;
    localparam logic [4:0] S_ARRAY_CLAMP = 5'b1110_0;
    localparam logic [4:0] S_HEADER_ON   = 5'b1000_0;
    localparam logic [4:0] S_SETTLE      = 5'b1000_1;

    localparam int CW = (SETTLE_CYCLES > 1) ? $clog2(SETTLE_CYCLES) : 1;

    (* fsm_encoding = "none" *) logic [4:0] state;
    logic [4:0] state_d;
    logic [CW-1:0] settle_cnt, settle_cnt_d;

    // clock gate: enabled while SLEEP is high or the state is not READY
    logic gclk;
    wire  cg_en = SLEEP | ~state[1];
    sg13g2_lgcp_1 u_cg (.GCLK(gclk), .CLK(CLKB), .GATE(cg_en));

    always_comb begin
        state_d      = state;
        settle_cnt_d = settle_cnt;
        case (state)
            S_READY:       if (SLEEP) state_d = S_DRAIN;
            S_DRAIN:       state_d = S_PERIPH_DOWN;
            S_PERIPH_DOWN: state_d = S_ARRAY_CLAMP;
            S_ARRAY_CLAMP: if (!SLEEP) state_d = S_HEADER_ON;
            S_HEADER_ON: begin
                state_d      = S_SETTLE;
                settle_cnt_d = CW'(SETTLE_CYCLES - 1);
            end
            S_SETTLE: begin
                if (settle_cnt == '0) state_d = SLEEP ? S_DRAIN : S_READY;
                else settle_cnt_d = settle_cnt - 1'b1;
            end
            default:       state_d = S_HEADER_ON;
        endcase
    end

    always_ff @(posedge gclk or negedge RST_N) begin
        if (!RST_N) begin
            state      <= S_HEADER_ON;
            settle_cnt <= '0;
        end else begin
            state      <= state_d;
            settle_cnt <= settle_cnt_d;
        end
    end

    assign ISO        = state[4];
    assign PERIPH_OFF = state[3];
    assign ARRAY_OFF  = state[2];
    assign READY      = state[1];
endmodule
