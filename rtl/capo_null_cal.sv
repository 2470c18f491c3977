`timescale 1ns / 1ps
`default_nettype none

module capo_null_cal (
    input  logic       EN,
    input  logic       CLK,
    input  logic       CMP,
    input  logic       KEEP,
    output logic       DONE,
    output logic       HALF,
    output logic       CAL,
    output logic       AMP,
    output logic       STROBE,
    output logic [5:0] TRIM
);

    // four wait cycles, so that the msb is never decided before the bias and op-amp settle
    localparam int WAIT_CYCLES = 4;
    localparam int NBITS = 6;
    localparam int REFRESH_STEPS = 2;
    localparam logic [5:0] RESET_CODE = 6'b100000;

    // enable synchroniser on the free-running clock
    logic en_meta, en_sync;
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // The trim clears on en_late, which follows en_sync half a cycle later, and not on
    // en_sync itself. VALID moves only at rising edges, so EN falling at the last edge
    // of a run cannot clear the trim and still leave VALID set.
    logic en_late;
    always_ff @(negedge CLK) en_late <= en_sync;

    // kit clock gate, so that the sequencer takes no clock in power-down
    logic gclk;
    sky130_fd_sc_hd__dlclkp_1 u_clock_gate (
        .CLK  (CLK),
        .GATE (en_sync),
        .GCLK (gclk)
    );

    // keep synchroniser on the gated clock, so that VALID sets only after KEEP has been
    // high over two edges
    logic keep_meta, keep_sync;
    always_ff @(posedge gclk or negedge KEEP) begin
        if (!KEEP) begin
            keep_meta <= 1'b0;
            keep_sync <= 1'b0;
        end else begin
            keep_meta <= 1'b1;
            keep_sync <= keep_meta;
        end
    end

    // sequencer
    typedef enum logic [2:0] {
        S_IDLE    = 3'd0,
        S_WAIT    = 3'd1,
        S_SETTLE  = 3'd2,
        S_AMPLIFY = 3'd3,
        S_DECIDE  = 3'd4,
        S_DONE    = 3'd5
    } state_t;

    state_t     state_q, state_d;
    logic [2:0] count_q, count_d;      // wait cycles in S_WAIT, bit or step index otherwise
    logic [5:0] trim_q,  trim_d;       // trial / result code
    logic       refresh_q;             // two-step refresh of a kept code
    logic       valid_q;               // trim_q holds the result of a completed run
    logic       cal_q, strobe_q, amp_rise_q, amp_cut_q, half_q, done_q;
    logic       last_decide;           // decide cycle of bit 0 or of the second step

    assign last_decide = (state_q == S_DECIDE) && (count_q == 3'd0);

    // refresh steps, which saturate at both ends of the code
    function automatic logic [5:0] step_down(input logic [5:0] code);
        return (code == 6'd0) ? code : code - 6'd1;
    endfunction

    function automatic logic [5:0] step_up(input logic [5:0] code);
        return (code == 6'd63) ? code : code + 6'd1;
    endfunction

    always_comb begin
        state_d = state_q;
        count_d = count_q;
        trim_d  = trim_q;
        case (state_q)
            S_IDLE: begin
                // a whole search starts from the reset code, a refresh from the kept one
                state_d = S_WAIT;
                count_d = 3'd0;
                if (!valid_q) trim_d = RESET_CODE;
            end
            S_WAIT: begin
                if (count_q == 3'(WAIT_CYCLES - 1)) begin
                    state_d = S_SETTLE;
                    count_d = refresh_q ? 3'(REFRESH_STEPS - 1) : 3'(NBITS - 1);
                end else begin
                    count_d = count_q + 3'd1;
                end
            end
            S_SETTLE:  state_d = S_AMPLIFY;
            S_AMPLIFY: state_d = S_DECIDE;
            S_DECIDE: begin
                // CMP high means OUT above REF, so the trial code is too large
                if (refresh_q) begin
                    if (count_q != 3'd0) trim_d = CMP ? step_down(trim_q) : step_up(trim_q);
                    else if (CMP)        trim_d = step_down(trim_q);
                end else if (CMP) begin
                    trim_d[count_q] = 1'b0;
                end
                if (count_q == 3'd0) begin
                    state_d = S_DONE;
                end else begin
                    state_d = S_SETTLE;
                    count_d = count_q - 3'd1;
                    if (!refresh_q) trim_d[count_q - 3'd1] = 1'b1;   // next trial bit
                end
            end
            S_DONE:  ;                                 // held until EN falls
            default: state_d = S_IDLE;
        endcase
    end

    // the gated flip-flops clear while en_sync is low, because the stopped clock
    // could never apply a synchronous reset; en_sync releases on a clock edge
    always_ff @(posedge gclk or negedge en_sync) begin
        if (!en_sync) begin
            state_q    <= S_IDLE;
            count_q    <= 3'd0;
            refresh_q  <= 1'b0;
            cal_q      <= 1'b0;
            strobe_q   <= 1'b0;
            amp_rise_q <= 1'b0;
            half_q     <= 1'b0;
            done_q     <= 1'b0;
        end else begin
            state_q    <= state_d;
            count_q    <= count_d;
            if (state_q == S_IDLE) refresh_q <= valid_q;
            cal_q      <= (state_d == S_WAIT) || (state_d == S_SETTLE) ||
                          (state_d == S_AMPLIFY) || (state_d == S_DECIDE);
            strobe_q   <= (state_d == S_DECIDE);
            amp_rise_q <= (state_d == S_AMPLIFY) || (state_d == S_DECIDE);
            half_q     <= (state_d == S_DONE);
            // done is sticky and half is decoded from the next state, so that
            // synthesis keeps two flip-flops and each output has its own
            done_q     <= done_q | last_decide;
        end
    end

    // every run clears VALID in its first cycle, and only a completed one sets it again
    always_ff @(posedge gclk or negedge KEEP) begin
        if (!KEEP)                   valid_q <= 1'b0;
        else if (state_q == S_IDLE)  valid_q <= 1'b0;
        else if (last_decide)        valid_q <= keep_sync;
    end

    // the trim survives sleep only with VALID set
    logic trim_live;
    assign trim_live = en_late | valid_q;

    always_ff @(posedge gclk or negedge trim_live) begin
        if (!trim_live) trim_q <= RESET_CODE;
        else            trim_q <= trim_d;
    end

    // amp falls at the falling edge in the middle of decide
    always_ff @(negedge gclk or negedge en_sync) begin
        if (!en_sync) amp_cut_q <= 1'b0;
        else          amp_cut_q <= (state_q == S_DECIDE);
    end

    assign DONE   = done_q;
    assign HALF   = half_q;
    assign CAL    = cal_q;
    assign AMP    = amp_rise_q & ~amp_cut_q;
    assign STROBE = strobe_q;
    assign TRIM   = trim_q;

endmodule

`default_nettype wire
