// capo_null_cal: offset-trim SAR controller of capo-null.
//
// pins_in  = {EN, CLK, CMP}                              (bit 2 .. bit 0)
// pins_out = {DONE, HALF, CAL, AMP, STROBE, TRIM[5:0]}   (bit 10 .. bit 0)
// One input vector and one output vector, because d_cosim maps a module's
// ports as vectors.
//
// Sequence after en_sync rises (CLK = 5 MHz, one cycle = 200 ns):
//   idle     1 cycle  (flops just released, first GCLK edge still to come)
//   wait     WAIT_CYCLES cycles, CAL=1, TRIM=100000
//   per bit k = 5..0, three cycles each:
//     settle   trial code (bit k = 1), CAL=1
//     amplify  CAL=1, AMP=1
//     decide   CAL=1, STROBE=1, AMP=1 until the falling CLK edge mid-cycle
//     the rising edge that ends decide takes CMP: CMP=1 clears bit k.
//   done     CAL=0, TRIM=result, HALF=1, DONE=1 until EN falls.
// Every output comes straight from a flop, except AMP, which is the AND of
// a rising-edge flop and an inverted falling-edge flop; the two never change
// at the same time, so AMP cannot glitch.

`timescale 1ns / 1ps
`default_nettype none

module capo_null_cal (
    input  logic [2:0]  pins_in,
    output logic [10:0] pins_out
);

    // Wait before the MSB trial, so that the bias and op-amp have settled.
    localparam int WAIT_CYCLES = 4;
    localparam int NBITS = 6;

    logic en, clk, cmp;
    assign en  = pins_in[2];
    assign clk = pins_in[1];
    assign cmp = pins_in[0];

    // ------------------------------------------------------------------
    // EN synchroniser (free-running CLK). Cleared asynchronously while EN
    // is low; en_sync rises only at a CLK rising edge.
    // ------------------------------------------------------------------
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

    // ------------------------------------------------------------------
    // Kit integrated clock gate: every other flop runs on gclk, which stops
    // in power-down.
    // ------------------------------------------------------------------
    logic gclk;
    sky130_fd_sc_hd__dlclkp_1 u_clock_gate (
        .CLK  (clk),
        .GATE (en_sync),
        .GCLK (gclk)
    );

    // ------------------------------------------------------------------
    // Sequencer on gclk, cleared asynchronously while en_sync is low.
    // ------------------------------------------------------------------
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
                // CMP = 1: OUT above REF, the trial bit is too much.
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
            // DONE is a sticky flag, HALF is decoded from the next state: the
            // same waveform, but two flops, so every output has its own flop.
            done_q     <= done_q | last_decide;
        end
    end

    // Falling-edge flop: set at the falling edge in the middle of decide,
    // cleared at the next falling edge (middle of the next settle).
    always_ff @(negedge gclk or negedge en_sync) begin
        if (!en_sync) amp_cut_q <= 1'b0;
        else          amp_cut_q <= (state_q == S_DECIDE);
    end

    logic amp;
    assign amp = amp_rise_q & ~amp_cut_q;

    assign pins_out = {done_q, half_q, cal_q, amp, strobe_q, trim_q};

endmodule

`default_nettype wire
