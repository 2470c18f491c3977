`timescale 1ns / 1ps
`default_nettype none

// d_cosim takes one input and one output vector:
// pins_in = {EN, CLK, CMP}, pins_out = {DONE, HALF, CAL, AMP, STROBE, TRIM[5:0]}
module capo_null_cal (
    input  logic [2:0]  pins_in,
    output logic [10:0] pins_out
);

    // four wait cycles, so that the msb is never decided before the bias and op-amp settle
    localparam int WAIT_CYCLES = 4;
    localparam int NBITS = 6;

    logic en, clk, cmp;
    assign en  = pins_in[2];
    assign clk = pins_in[1];
    assign cmp = pins_in[0];

    // enable synchroniser on the free-running clock
    logic en_meta, en_sync;
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // kit clock gate, so that the sequencer takes no clock in power-down
    logic gclk;
    sky130_fd_sc_hd__dlclkp_1 u_clock_gate (
        .CLK  (clk),
        .GATE (en_sync),
        .GCLK (gclk)
    );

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
    logic [2:0] count_q, count_d;      // wait cycles in S_WAIT, bit index k otherwise
    logic [5:0] trim_q,  trim_d;       // trial / result code
    logic       cal_q, strobe_q, amp_rise_q, amp_cut_q, half_q, done_q;
    logic       last_decide;           // decide cycle of bit 0

    assign last_decide = (state_q == S_DECIDE) && (count_q == 3'd0);

    always_comb begin
        state_d = state_q;
        count_d = count_q;
        trim_d  = trim_q;
        case (state_q)
            S_IDLE: begin
                state_d = S_WAIT;
                count_d = 3'd0;
            end
            S_WAIT: begin
                if (count_q == 3'(WAIT_CYCLES - 1)) begin
                    state_d = S_SETTLE;
                    count_d = 3'(NBITS - 1);
                end else begin
                    count_d = count_q + 3'd1;
                end
            end
            S_SETTLE:  state_d = S_AMPLIFY;
            S_AMPLIFY: state_d = S_DECIDE;
            S_DECIDE: begin
                // cmp high means out above ref, so the trial bit is too large
                if (cmp) trim_d[count_q] = 1'b0;
                if (count_q == 3'd0) begin
                    state_d = S_DONE;
                end else begin
                    state_d = S_SETTLE;
                    count_d = count_q - 3'd1;
                    trim_d[count_q - 3'd1] = 1'b1;   // next trial bit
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
            trim_q     <= 6'b100000;
            cal_q      <= 1'b0;
            strobe_q   <= 1'b0;
            amp_rise_q <= 1'b0;
            half_q     <= 1'b0;
            done_q     <= 1'b0;
        end else begin
            state_q    <= state_d;
            count_q    <= count_d;
            trim_q     <= trim_d;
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

    // amp falls at the falling edge in the middle of decide
    always_ff @(negedge gclk or negedge en_sync) begin
        if (!en_sync) amp_cut_q <= 1'b0;
        else          amp_cut_q <= (state_q == S_DECIDE);
    end

    logic amp;
    assign amp = amp_rise_q & ~amp_cut_q;

    assign pins_out = {done_q, half_q, cal_q, amp, strobe_q, trim_q};

endmodule

`default_nettype wire
