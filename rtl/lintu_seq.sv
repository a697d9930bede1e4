// LINTU production-test sequencer. A rising edge on test, taken through a
// two-flop synchroniser, runs the amplifier through the OFF, NOFB, FB and LG
// states (20, 20, 26 and 20 clocks) and latches the comparator's decisions into
// result: one in OFF, NOFB and LG, and two in FB, the second against detector
// A's lower gain (alow). LG compares the amplifier's low-gain mode against B's
// held NOFB peak. The first OFF cycle begins two clocks after the first rising
// clk edge that samples test high, and between runs the block stays in mission
// mode, where amp_en and lg follow en_req and lg_req.
module lintu_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       en_req,
    input  logic       lg_req,
    input  logic       cmp_q,
    output logic       amp_en,
    output logic       fb_en,
    output logic       lg,
    output logic       rsta,
    output logic       rstb,
    output logic       trkb,
    output logic       cmp_clk,
    output logic       alow,
    output logic [4:0] result,
    output logic       done
);

    localparam logic [1:0] STATE_OFF     = 2'd0;
    localparam logic [1:0] STATE_NOFB    = 2'd1;
    localparam logic [1:0] STATE_FB      = 2'd2;
    localparam logic [1:0] STATE_LG      = 2'd3;
    localparam logic [4:0] LAST_CYCLE    = 5'd19;
    localparam logic [4:0] LAST_FB_CYCLE = 5'd25;
    localparam logic [4:0] STROBE        = 5'd14;
    localparam logic [4:0] CAPTURE       = 5'd15;
    localparam logic [4:0] LOW_START     = 5'd15;
    localparam logic [4:0] LOW_RESET_END = 5'd20;
    localparam logic [4:0] LOW_STROBE    = 5'd24;
    localparam logic [4:0] LOW_CAPTURE   = 5'd25;

    logic       test_meta, test_sync, test_last;
    logic       running, running_next;
    logic [1:0] state, state_next;
    logic [4:0] cycle, cycle_next;
    logic [4:0] last_cycle;
    logic       start, finish;

    // Test synchroniser and edge detect
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
            test_last <= 1'b0;
        end else begin
            test_meta <= test;
            test_sync <= test_meta;
            test_last <= test_sync;
        end
    end

    assign start      = test_sync && !test_last && !running;
    assign last_cycle = state == STATE_FB ? LAST_FB_CYCLE : LAST_CYCLE;
    assign finish     = running && state == STATE_LG && cycle == LAST_CYCLE;

    // Next state and cycle
    always_comb begin
        running_next = running;
        state_next   = state;
        cycle_next   = cycle;
        if (start) begin
            running_next = 1'b1;
            state_next   = STATE_OFF;
            cycle_next   = 5'd0;
        end else if (running) begin
            if (cycle != last_cycle) begin
                cycle_next = cycle + 5'd1;
            end else begin
                cycle_next = 5'd0;
                if (state == STATE_LG) begin
                    running_next = 1'b0;
                    state_next   = STATE_OFF;
                end else begin
                    state_next = state + 2'd1;
                end
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            state   <= STATE_OFF;
            cycle   <= 5'd0;
        end else begin
            running <= running_next;
            state   <= state_next;
            cycle   <= cycle_next;
        end
    end

    // Switch controls
    // Every control is registered from the next state, so it changes on the
    // same edge as the state and never glitches into the analog switches.
    // alow rises with A's second FB reset and falls with the LG state's reset.
    // lg rises with that same reset and falls as the run ends, when rsta goes
    // back high, so neither A's gain nor the amplifier's moves while A charges.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            amp_en  <= 1'b0;
            fb_en   <= 1'b1;
            lg      <= 1'b0;
            rsta    <= 1'b1;
            rstb    <= 1'b1;
            trkb    <= 1'b0;
            cmp_clk <= 1'b0;
            alow    <= 1'b0;
        end else if (running_next) begin
            amp_en  <= state_next != STATE_OFF;
            fb_en   <= state_next == STATE_FB || state_next == STATE_LG;
            lg      <= state_next == STATE_LG;
            rsta    <= cycle_next < 5'd10
                    || (state_next == STATE_FB && cycle_next >= LOW_START && cycle_next < LOW_RESET_END);
            rstb    <= state_next == STATE_OFF && cycle_next < 5'd4;
            trkb    <= (state_next == STATE_OFF && cycle_next >= 5'd4 && cycle_next < 5'd10)
                    || (state_next == STATE_NOFB && cycle_next >= 5'd16);
            cmp_clk <= cycle_next == STROBE || (state_next == STATE_FB && cycle_next == LOW_STROBE);
            alow    <= state_next == STATE_FB && cycle_next >= LOW_START;
        end else begin
            amp_en  <= en_req;
            fb_en   <= 1'b1;
            lg      <= lg_req;
            rsta    <= 1'b1;
            rstb    <= 1'b1;
            trkb    <= 1'b0;
            cmp_clk <= 1'b0;
            alow    <= 1'b0;
        end
    end

    // Result capture
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            result <= 5'b00000;
            done   <= 1'b0;
        end else if (start) begin
            result <= 5'b00000;
            done   <= 1'b0;
        end else begin
            if (running && cycle == CAPTURE) begin
                case (state)
                    STATE_OFF:  result[0] <= cmp_q;
                    STATE_NOFB: result[1] <= cmp_q;
                    STATE_FB:   result[2] <= cmp_q;
                    default:    result[4] <= cmp_q;
                endcase
            end
            if (running && state == STATE_FB && cycle == LOW_CAPTURE) result[3] <= cmp_q;
            if (finish) done <= 1'b1;
        end
    end

endmodule
