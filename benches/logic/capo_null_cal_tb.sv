`timescale 1ns / 1ps
`default_nettype none

module capo_null_cal_tb;

    localparam realtime PERIOD = 200.0;
    localparam realtime FIRST_RISE = 100.0;
    localparam realtime EDGE_WINDOW = 5.0;
    localparam realtime SAMPLE_DELAY = 50.25;

    localparam int STROBE = 6;
    localparam int AMP = 7;
    localparam int CAL = 8;
    localparam int HALF = 9;
    localparam int DONE = 10;
    localparam logic [10:0] RESET_VECTOR = 11'b00000_100000;
    localparam logic [5:0] RESET_CODE = 6'b100000;
    localparam int NBITS = 6;
    localparam int REFRESH_STEPS = 2;

    // positions of a run, one a clock cycle
    localparam int IDLE = 0;
    localparam int FIRST_WAIT = 1;
    localparam int FIRST_BIT = 5;
    localparam int LOST = -1;

    logic        en = 1'b1;
    logic        clk = 1'b0;
    logic        cmp = 1'bx;
    logic        keep = 1'b0;
    logic [10:0] pins_out;

    // the d_cosim wrapper, so that the order of its vectors is tested too
    capo_null_cal_cosim dut (
        .pins_in  ({en, clk, cmp, keep}),
        .pins_out (pins_out)
    );

    always #(PERIOD / 2) clk = ~clk;

    // behavioural op-amp and latch, in microvolts at the op-amp input
    real offset_uv = 0.0;
    real latch_uv = 0.0;
    real step_uv = 182.0;

    // a set trim bit and the centring cell sink current from Y, which raises OUT
    function automatic real residual_uv(input logic [5:0] code, input logic centre);
        return offset_uv + step_uv * (real'(code) - 31.5 + (centre === 1'b1 ? 1.0 : 0.0));
    endfunction

    always @(posedge pins_out[STROBE])
        if (en === 1'b1) cmp <= #2 (residual_uv(pins_out[5:0], pins_out[HALF]) > latch_uv);

    always @(en)
        if (en !== 1'b1) cmp = 1'b0;

    // reference search
    function automatic int reference_code(input real offset, input real latch, input real step);
        int code;
        int trial;
        code = 0;
        for (int k = 5; k >= 0; k--) begin
            trial = code | (1 << k);
            if (!(offset + step * (real'(trial) - 31.5) > latch)) code = trial;
        end
        return code;
    endfunction

    function automatic logic [5:0] step_down(input logic [5:0] code);
        return code == 6'd0 ? code : code - 6'd1;
    endfunction

    function automatic logic [5:0] step_up(input logic [5:0] code);
        return code == 6'd63 ? code : code + 6'd1;
    endfunction

    function automatic int clamp_code(input int code);
        return code < 0 ? 0 : code > 63 ? 63 : code;
    endfunction

    // case bookkeeping
    string case_name = "power_up_unknown";
    string failed_checks[$];
    int    failures = 0;
    int    cases = 0;
    int    case_expected = 0;

    task automatic fail(input string check, input string detail);
        bit seen;
        seen = 0;
        foreach (failed_checks[i]) if (failed_checks[i] == check) seen = 1;
        if (!seen) begin
            failed_checks.push_back(check);
            failures++;
            $display("FAIL %s: %s: %s", case_name, check, detail);
        end
    endtask

    task automatic name_case(input string name);
        case_name = name;
        failed_checks.delete();
    endtask

    // every case starts from three cycles of sleep with KEEP low, so that the model
    // changes only while EN is low and no case inherits VALID
    task automatic begin_case(input string name);
        name_case(name);
        if (en !== 1'b0) begin
            @(posedge clk);
            #(60.0) en = 1'b0;
        end
        keep = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    task automatic end_case();
        cases++;
        $display("case %s %s", case_name, failed_checks.size() == 0 ? "pass" : "fail");
    endtask

    // clock, enable and keep history
    realtime last_rise = -1.0e9;
    realtime last_fall = -1.0e9;
    realtime en_rise_time = -1.0e9;
    realtime en_fall_time = -1.0e9;
    realtime reset_deadline = -1.0e9;
    realtime keep_rise_time = -1.0e9;
    realtime keep_fall_time = -1.0e9;
    bit      checking = 0;
    bit      en_low_seen = 0;

    // expected VALID (1 set, 0 clear, -1 either after an edge that races a clock edge),
    // and the result of the last completed run, the only code that VALID may keep
    int kept = 0;
    int kept_code = -1;

    // the run that the checker follows, and its position
    int         position = LOST;
    realtime    position_edge = -1.0e9;
    bit         refreshing = 0;
    logic [5:0] start_code = RESET_CODE;
    logic [5:0] decided = 6'd0;

    function automatic realtime next_rise(input realtime t);
        return FIRST_RISE + PERIOD * ($floor((t - FIRST_RISE) / PERIOD) + 1.0);
    endfunction

    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;
    always @(posedge en) en_rise_time = $realtime;
    always @(posedge keep) keep_rise_time = $realtime;

    always @(negedge keep) begin
        keep_fall_time = $realtime;
        kept = 0;
    end

    // The synchroniser may take two rising edges to act on a falling EN, and the trim
    // clears at a falling edge. A fall after the first edge of a run ends a run that
    // has already cleared VALID, even if no sample saw it start.
    always @(negedge en) begin
        realtime start_edge;
        en_fall_time = $realtime;
        reset_deadline = next_rise($realtime) + PERIOD + EDGE_WINDOW;
        en_low_seen = 1;
        start_edge = next_rise(en_rise_time) + 2 * PERIOD;
        if (checking && position == IDLE && $realtime >= start_edge - EDGE_WINDOW) begin
            if ($realtime > start_edge + EDGE_WINDOW) begin
                kept = 0;
                kept_code = -1;
            end else if (kept == 1) begin
                kept = -1;
            end
        end
    end

    // output edges, recorded for the cycle counts of one search
    realtime rise_time[0:10][0:15];
    realtime fall_time[0:10][0:15];
    int      rise_count[0:10];
    int      fall_count[0:10];
    logic [10:0] previous_out = 11'bx;
    int      changes = 0;

    task automatic clear_records();
        for (int b = 0; b <= 10; b++) begin
            rise_count[b] = 0;
            fall_count[b] = 0;
        end
    endtask

    function automatic string bit_name(input int b);
        case (b)
            DONE:    return "DONE";
            HALF:    return "HALF";
            CAL:     return "CAL";
            AMP:     return "AMP";
            STROBE:  return "STROBE";
            default: return $sformatf("TRIM[%0d]", b);
        endcase
    endfunction

    always @(pins_out) begin
        for (int b = 0; b <= 10; b++) begin
            if (pins_out[b] !== previous_out[b]) begin
                if (pins_out[b] === 1'b1 && rise_count[b] < 16) begin
                    rise_time[b][rise_count[b]] = $realtime;
                    rise_count[b]++;
                end
                if (pins_out[b] === 1'b0 && fall_count[b] < 16) begin
                    fall_time[b][fall_count[b]] = $realtime;
                    fall_count[b]++;
                end
                if (checking) check_edge(b);
            end
        end
        changes++;
        previous_out = pins_out;
    end

    // Outputs move only just after a clock edge, AMP also falls at the falling edge,
    // and while EN is low only the move to the reset values is allowed. The trim
    // clears at the falling edge after EN falls, and at once when KEEP falls before a run.
    task automatic check_edge(input int b);
        bit at_rise, at_fall, at_reset, to_reset, trim_clear, keep_clear;
        at_rise = ($realtime - last_rise) <= EDGE_WINDOW;
        at_fall = ($realtime - last_fall) <= EDGE_WINDOW && b == AMP && pins_out[b] === 1'b0;
        at_reset = ($realtime - en_fall_time) <= EDGE_WINDOW;
        to_reset = pins_out[b] === RESET_VECTOR[b];
        trim_clear = b < STROBE && to_reset && ($realtime - last_fall) <= EDGE_WINDOW &&
                     $realtime <= reset_deadline;
        keep_clear = b < STROBE && to_reset && ($realtime - keep_fall_time) <= EDGE_WINDOW &&
                     (en !== 1'b1 || position == IDLE);
        if (en !== 1'b1) begin
            if ($realtime > reset_deadline && !keep_clear)
                fail("sleep_quiet", $sformatf("%s moved at %0t ns with EN low since %0t ns",
                                              bit_name(b), $realtime, en_fall_time));
            else if (!to_reset)
                fail("sleep_quiet", $sformatf("%s went to %b at %0t ns with EN low",
                                              bit_name(b), pins_out[b], $realtime));
        end else if (!(at_rise || at_fall || at_reset || trim_clear || keep_clear)) begin
            fail("timing", $sformatf("%s moved at %0t ns, %0t ns after a rising clock edge",
                                     bit_name(b), $realtime, $realtime - last_rise));
        end
    endtask

    always @(posedge dut.u_cal.gclk)
        if (checking && en !== 1'b1 && $realtime > reset_deadline)
            fail("gated_clock", $sformatf("gated clock rose at %0t ns with EN low since %0t ns",
                                          $realtime, en_fall_time));

    // outputs outside a run: the reset code, the kept code, or any code until the
    // trim has cleared after EN fell
    function automatic bit at_rest(input logic [10:0] v);
        if ($isunknown(v) || v[10:6] !== 5'b0) return 0;
        return v[5:0] === RESET_CODE || (kept_code >= 0 && v[5:0] === 6'(kept_code)) ||
               $realtime <= reset_deadline;
    endfunction

    // legal output states
    function automatic string illegal(input logic [10:0] v);
        if ($isunknown(v)) return $sformatf("unknown output %b", v);
        if (v[DONE] && (!v[HALF] || v[CAL] || v[AMP] || v[STROBE]))
            return $sformatf("DONE with HALF, CAL, AMP, STROBE = %b%b%b%b", v[HALF], v[CAL], v[AMP], v[STROBE]);
        if (v[DONE] && v[5:0] != 6'(case_expected))
            return $sformatf("DONE with code %0d, the result is %0d", v[5:0], case_expected);
        if (!v[DONE] && v[HALF]) return "HALF without DONE";
        if (!v[CAL] && !v[DONE] && !at_rest(v))
            return $sformatf("outputs %b outside a run, reset is %b", v, RESET_VECTOR);
        if (!v[CAL] && (v[AMP] || v[STROBE])) return "AMP or STROBE without CAL";
        return "";
    endfunction

    always @(pins_out) begin
        #0.01;
        if (checking && illegal(pins_out) != "")
            fail("mixed_state", $sformatf("%s at %0t ns", illegal(pins_out), $realtime));
    end

    // cycle-by-cycle sequence against the calibration table
    function automatic int steps_of_run();
        return refreshing ? REFRESH_STEPS : NBITS;
    endfunction

    function automatic int finished();
        return FIRST_BIT + 3 * steps_of_run();
    endfunction

    function automatic logic [10:0] expected_vector(input int at, input bit second_half);
        logic [10:0] v;
        int index, step, phase;
        v = RESET_VECTOR;
        if (at >= FIRST_WAIT && at < FIRST_BIT) begin
            v[CAL] = 1'b1;
            v[5:0] = start_code;
        end else if (at >= FIRST_BIT && at < finished()) begin
            index = at - FIRST_BIT;
            step = index / 3;
            phase = index % 3;
            v[CAL] = 1'b1;
            v[5:0] = refreshing ? decided : decided | (6'd1 << (5 - step));
            v[AMP] = (phase == 1) || (phase == 2 && !second_half);
            v[STROBE] = (phase == 2);
        end else if (at == finished()) begin
            v[DONE] = 1'b1;
            v[HALF] = 1'b1;
            v[5:0] = decided;
        end
        return v;
    endfunction

    function automatic string position_name(input int at);
        string phase;
        if (at == IDLE) return "reset";
        if (at < FIRST_BIT) return $sformatf("wait cycle %0d", at);
        if (at >= finished()) return "done";
        phase = (at - FIRST_BIT) % 3 == 0 ? "settle" : (at - FIRST_BIT) % 3 == 1 ? "amplify" : "decide";
        if (refreshing) return $sformatf("step %0d %s", 1 + (at - FIRST_BIT) / 3, phase);
        return $sformatf("bit %0d %s", 5 - (at - FIRST_BIT) / 3, phase);
    endfunction

    // the decision at a decide position, as the behavioural latch takes it
    task automatic decide(input int at);
        int step;
        logic [5:0] trial;
        bit high;
        step = (at - FIRST_BIT) / 3;
        if (refreshing) begin
            high = residual_uv(decided, 1'b0) > latch_uv;
            if (step == 0) decided = high ? step_down(decided) : step_up(decided);
            else if (high) decided = step_down(decided);
        end else begin
            trial = decided | (6'd1 << (5 - step));
            if (!(residual_uv(trial, 1'b0) > latch_uv)) decided = trial;
        end
    endtask

    // A run refreshes the kept code if VALID is set at its first edge, and clears VALID there.
    function automatic bit start_run(input logic [10:0] out);
        refreshing = kept == 1 || (kept == -1 && out[5:0] !== RESET_CODE);
        start_code = refreshing ? 6'(kept_code) : RESET_CODE;
        decided = refreshing ? start_code : 6'd0;
        if (out !== expected_vector(FIRST_WAIT, 0)) return 0;
        kept = 0;
        kept_code = -1;
        return 1;
    endfunction

    // VALID is set at the last edge of a run if KEEP has been high over the two edges
    // before it, and a later KEEP fall clears it again
    task automatic finish_run(input realtime last_edge, input bit raced);
        if (keep !== 1'b1 || keep_fall_time > last_edge - EDGE_WINDOW) kept = 0;
        else if (keep_rise_time < last_edge - 2 * PERIOD - EDGE_WINDOW) kept = 1;
        else if (keep_rise_time > last_edge - 2 * PERIOD + EDGE_WINDOW) kept = 0;
        else kept = -1;
        if (raced && kept == 1) kept = -1;
        kept_code = decided;
    endtask

    // with EN low, the outputs must show what VALID keeps
    task automatic check_rest(input logic [10:0] out);
        logic [10:0] held;
        held = {5'b0, 6'(kept_code)};
        if (kept == 1 && out !== held) begin
            fail("held", $sformatf("outputs %b at %0t ns in sleep with VALID set, expected %b", out, $realtime, held));
        end else if (kept == 0 && out !== RESET_VECTOR) begin
            fail("reset", $sformatf("outputs %b at %0t ns with EN low since %0t ns", out, $realtime, en_fall_time));
        end else if (kept == -1) begin
            if (out === RESET_VECTOR && kept_code != 32) kept = 0;
            else if (out === held && kept_code != 32) kept = 1;
            else if (out !== RESET_VECTOR && out !== held)
                fail("reset", $sformatf("outputs %b at %0t ns with EN low, neither reset nor the kept code", out, $realtime));
        end
    endtask

    task automatic early_sample();
        logic [10:0] out;
        int next;
        out = pins_out;
        if (checking) begin
            if (at_rest(out)) begin
                if (position > IDLE && !en_low_seen)
                    fail("sequence", $sformatf("outputs reset with EN high after %s at %0t ns",
                                               position_name(position), $realtime));
                // EN fell at or after the last edge of the run, before this sample
                if (position == finished() - 1 && en_fall_time >= position_edge + PERIOD - EDGE_WINDOW) begin
                    decide(position);
                    finish_run(position_edge + PERIOD, en_fall_time <= position_edge + PERIOD + EDGE_WINDOW);
                end
                position = IDLE;
            end else if (position == IDLE) begin
                if (en === 1'b1 && !en_low_seen && start_run(out)) begin
                    position = FIRST_WAIT;
                    position_edge = last_rise;
                end else begin
                    fail("sequence", $sformatf("left reset as %b at %0t ns, expected %b with EN high",
                                               out, $realtime, expected_vector(FIRST_WAIT, 0)));
                    position = LOST;
                end
            end else if (position != LOST) begin
                if (position >= FIRST_BIT && position < finished() && (position - FIRST_BIT) % 3 == 2)
                    decide(position);
                next = position == finished() ? position : position + 1;
                if (out !== expected_vector(next, 0)) begin
                    fail("sequence", $sformatf("outputs %b at %0t ns in %s, expected %b",
                                               out, $realtime, position_name(next), expected_vector(next, 0)));
                    position = LOST;
                end else begin
                    if (next != position) begin
                        if (next == finished()) finish_run(last_rise, 0);
                        position_edge = last_rise;
                    end
                    position = next;
                end
            end
            if (illegal(out) != "")
                fail("mixed_state", $sformatf("%s at %0t ns", illegal(out), $realtime));
            if (en !== 1'b1 && $realtime > reset_deadline) check_rest(out);
        end
        en_low_seen = en !== 1'b1;
    endtask

    task automatic late_sample();
        if (checking && position == IDLE && !en_low_seen && en === 1'b1 && !at_rest(pins_out))
            fail("sequence", $sformatf("outputs %b at %0t ns in the second half of reset, expected %b or the kept code",
                                       pins_out, $realtime, RESET_VECTOR));
        else if (checking && position > IDLE && !en_low_seen && en === 1'b1 &&
                 pins_out !== expected_vector(position, 1))
            fail("sequence", $sformatf("outputs %b at %0t ns in the second half of %s, expected %b",
                                       pins_out, $realtime, position_name(position),
                                       expected_vector(position, 1)));
    endtask

    always @(posedge clk) begin
        #(SAMPLE_DELAY);
        early_sample();
    end

    always @(negedge clk) begin
        #(SAMPLE_DELAY);
        late_sample();
    end

    // cycle counts of one run from its first rising edge after EN
    string   cycle_problem;
    realtime search_start;

    function automatic bit edges_match(input int b, input bit rising, input realtime first,
                                       input realtime spacing, input int count);
        int seen;
        realtime at;
        seen = rising ? rise_count[b] : fall_count[b];
        if (seen != count) begin
            cycle_problem = $sformatf("%0d %s edges of %s, expected %0d", seen,
                                      rising ? "rising" : "falling", bit_name(b), count);
            return 0;
        end
        for (int i = 0; i < count; i++) begin
            at = rising ? rise_time[b][i] : fall_time[b][i];
            if (at < first + i * spacing - 0.5 || at > first + i * spacing + 0.5) begin
                cycle_problem = $sformatf("%s %s edge %0d at cycle %0.1f of the search, expected %0.1f",
                                          bit_name(b), rising ? "rising" : "falling", i + 1,
                                          (at - search_start) / PERIOD,
                                          (first + i * spacing - search_start) / PERIOD);
                return 0;
            end
        end
        return 1;
    endfunction

    function automatic bit cycles_match(input realtime e0, input int steps);
        realtime last;
        search_start = e0;
        last = e0 + (6 + 3 * steps) * PERIOD;
        return edges_match(CAL, 1, e0 + 2 * PERIOD, 0, 1) &&
               edges_match(CAL, 0, last, 0, 1) &&
               edges_match(AMP, 1, e0 + 7 * PERIOD, 3 * PERIOD, steps) &&
               edges_match(AMP, 0, e0 + 8.5 * PERIOD, 3 * PERIOD, steps) &&
               edges_match(STROBE, 1, e0 + 8 * PERIOD, 3 * PERIOD, steps) &&
               edges_match(STROBE, 0, e0 + 9 * PERIOD, 3 * PERIOD, steps) &&
               edges_match(DONE, 1, last, 0, 1) &&
               edges_match(HALF, 1, last, 0, 1) &&
               edges_match(DONE, 0, 0, 0, 0) &&
               edges_match(HALF, 0, 0, 0, 0);
    endfunction

    task automatic check_cycles(input realtime e0, input int steps);
        if (!cycles_match(e0, steps)) fail("cycles", cycle_problem);
    endtask

    // stimulus helpers
    realtime e0;

    task automatic set_offset(input real offset, input real latch, input real step);
        offset_uv = offset;
        latch_uv = latch;
        step_uv = step;
        case_expected = reference_code(offset, latch, step);
    endtask

    task automatic enable(input realtime phase);
        @(posedge clk);
        #(phase) en = 1'b1;
        e0 = last_rise + PERIOD;
        clear_records();
    endtask

    task automatic wait_until(input realtime t);
        if (t > $realtime) #(t - $realtime);
    endtask

    task automatic check_result(input int expected);
        if (pins_out[DONE] !== 1'b1 || pins_out[HALF] !== 1'b1)
            fail("done", $sformatf("DONE, HALF = %b%b at %0t ns", pins_out[DONE], pins_out[HALF], $realtime));
        if (pins_out[5:0] !== 6'(expected))
            fail("code", $sformatf("code %b, expected %0d", pins_out[5:0], expected));
        if (case_expected != expected)
            fail("reference", $sformatf("reference search gives %0d, the case expects %0d", case_expected, expected));
    endtask

    // one whole search from sleep, checked against its expected code
    task automatic search(input realtime phase, input int expected);
        enable(phase);
        wait_until(e0 + 26 * PERIOD);
        check_result(expected);
        check_cycles(e0, NBITS);
    endtask

    function automatic real step_of(input int i);
        case (i % 3)
            0: return 147.0;
            1: return 182.0;
            default: return 238.0;
        endcase
    endfunction

    function automatic real latch_of(input int i);
        case (i % 5)
            0: return -65.0;
            1: return -30.0;
            2: return 0.0;
            3: return 25.0;
            default: return 65.0;
        endcase
    endfunction

    function automatic realtime phase_of(input int i);
        return 7.0 + (53 * i) % 186;
    endfunction

    // power-up with EN high: the state is arbitrary until EN has been low, so the
    // bench requires only that one EN low period of two clock cycles with CLK
    // running is followed by a correct whole search
    task automatic power_up(input int seed, input real offset);
        int value;
        checking = 0;
        en = 1'b1;
        if (seed != 0) begin
            value = $random(seed);
            dut.u_cal.en_meta = value[0];
            dut.u_cal.en_sync = value[1];
            dut.u_cal.count_q = value[4:2];
            dut.u_cal.trim_q = value[10:5];
            dut.u_cal.cal_q = value[11];
            dut.u_cal.strobe_q = value[12];
            dut.u_cal.amp_rise_q = value[13];
            dut.u_cal.amp_cut_q = value[14];
            dut.u_cal.half_q = value[15];
            dut.u_cal.done_q = value[16];
            dut.u_cal.state_q = dut.u_cal.state_q.first();
            repeat (value[19:17] % 6) dut.u_cal.state_q = dut.u_cal.state_q.next();
            cmp = value[20];
            dut.u_cal.en_late = value[21];
            dut.u_cal.keep_meta = value[22];
            dut.u_cal.keep_sync = value[23];
            dut.u_cal.refresh_q = value[24];
            dut.u_cal.valid_q = value[25];
        end
        repeat (12) @(posedge clk);
        @(posedge clk);
        #(80.0) en = 1'b0;
        position = LOST;
        checking = 1;
        repeat (2) @(posedge clk);
        set_offset(offset, 40.0, 182.0);
        enable(110.0);
        wait_until(e0 + 26 * PERIOD);
        check_result(reference_code(offset, 40.0, 182.0));
        check_cycles(e0, NBITS);
        end_case();
    endtask

    // EN falls inside a search, then a fresh search with another offset
    task automatic drop_case(input string name, input int cycle, input realtime phase, input int code);
        realtime dropped;
        begin_case(name);
        set_offset(latch_of(cycle) - step_of(cycle) * (20 - 31), latch_of(cycle), step_of(cycle));
        enable(45.0);
        wait_until(e0 + cycle * PERIOD + phase);
        en = 1'b0;
        dropped = $realtime;
        wait_until(next_rise(dropped) + PERIOD + 1.0);
        if (pins_out !== RESET_VECTOR)
            fail("reset", $sformatf("outputs %b two clock edges after EN fell, reset is %b", pins_out, RESET_VECTOR));
        repeat (4) @(posedge clk);
        set_offset(latch_of(cycle) - step_of(cycle) * (code - 31), latch_of(cycle), step_of(cycle));
        enable(150.0);
        wait_until(e0 + 26 * PERIOD);
        check_result(code);
        check_cycles(e0, NBITS);
        end_case();
    endtask

    // a low runt inside a search or after DONE either restarts the whole search
    // or leaves it alone
    task automatic runt_low_case(input string name, input int cycle, input realtime phase, input realtime width);
        realtime runt_end;
        realtime original_e0;
        int changes_before;
        begin_case(name);
        set_offset(latch_of(cycle) - step_of(cycle) * (43 - 31) + 11.0, latch_of(cycle), step_of(cycle));
        enable(95.0);
        original_e0 = e0;
        wait_until(e0 + cycle * PERIOD + phase);
        changes_before = changes;
        en = 1'b0;
        #(width) en = 1'b1;
        runt_end = $realtime;
        if (changes != changes_before) begin
            e0 = next_rise(runt_end);
            clear_records();
            wait_until(e0 + 26 * PERIOD);
            check_result(43);
            check_cycles(e0, NBITS);
        end else begin
            // a runt inside the synchroniser can restart the search with no output moving
            wait_until(next_rise(runt_end) + 26 * PERIOD);
            check_result(43);
            if (!cycles_match(original_e0, NBITS) && !cycles_match(next_rise(runt_end), NBITS))
                fail("cycles", {"neither the first search nor a restart: ", cycle_problem});
        end
        end_case();
    endtask

    // a high runt in sleep must leave the outputs at reset, and the next enable
    // runs a whole search
    task automatic runt_high_case(input string name, input realtime phase, input realtime width, input int code);
        int changes_before;
        begin_case(name);
        set_offset(latch_of(code) - step_of(code) * (code - 31), latch_of(code), step_of(code));
        changes_before = changes;
        wait_until(last_rise + PERIOD + phase);
        en = 1'b1;
        #(width) en = 1'b0;
        repeat (4) @(posedge clk);
        if (changes != changes_before || pins_out !== RESET_VECTOR)
            fail("runt", $sformatf("outputs moved after a %0.0f ns high pulse in sleep, now %b", width, pins_out));
        search(130.0, code);
        end_case();
    endtask

    // CLK runs through a long sleep after DONE, or from the middle of a search
    task automatic sleep_case(input string name, input int cycle, input int sleep_cycles, input int code);
        int first_code;
        int changes_before;
        int gated_edges;
        begin_case(name);
        first_code = (code + 21) % 64;
        set_offset(latch_of(code) - step_of(code) * (first_code - 31), latch_of(code), step_of(code));
        enable(20.0);
        wait_until(e0 + cycle * PERIOD + 70.0);
        if (cycle >= 25) begin
            check_result(first_code);
            check_cycles(e0, NBITS);
        end
        en = 1'b0;
        wait_until(next_rise($realtime) + PERIOD + EDGE_WINDOW);
        if (pins_out !== RESET_VECTOR)
            fail("reset", $sformatf("outputs %b in sleep, reset is %b", pins_out, RESET_VECTOR));
        changes_before = changes;
        gated_edges = 0;
        fork
            repeat (sleep_cycles) @(posedge clk);
            forever @(posedge dut.u_cal.gclk) gated_edges++;
        join_any
        disable fork;
        if (changes != changes_before)
            fail("sleep_quiet", $sformatf("%0d output changes in %0d sleep cycles", changes - changes_before, sleep_cycles));
        if (gated_edges != 0)
            fail("gated_clock", $sformatf("%0d gated clock edges in %0d sleep cycles", gated_edges, sleep_cycles));
        set_offset(latch_of(code) - step_of(code) * (code - 31), latch_of(code), step_of(code));
        enable(175.0);
        wait_until(e0 + 26 * PERIOD);
        check_result(code);
        check_cycles(e0, NBITS);
        end_case();
    endtask


    // kept trim: stimulus helpers

    // offset half a step inside the window of code, which may lie beyond the trim range
    task automatic set_code(input int code, input int i);
        set_offset(latch_of(i) - step_of(i) * (code - 31), latch_of(i), step_of(i));
    endtask

    // a run from sleep, a whole search or a refresh as the checker saw it start
    task automatic run(input realtime phase, input int expected);
        enable(phase);
        wait_until(e0 + 26 * PERIOD);
        check_result(expected);
        check_cycles(e0, steps_of_run());
    endtask

    task automatic sleep_now();
        @(posedge clk);
        #(60.0) en = 1'b0;
        wait_until(next_rise($realtime) + PERIOD + EDGE_WINDOW + 1.0);
    endtask

    task automatic expect_valid(input bit valid, input int code);
        logic [10:0] want;
        want = valid ? {5'b0, 6'(code)} : RESET_VECTOR;
        if (pins_out !== want && valid)
            fail("valid", $sformatf("outputs %b in sleep at %0t ns, expected %b with VALID set", pins_out, $realtime, want));
        else if (pins_out !== want)
            fail("valid", $sformatf("outputs %b in sleep at %0t ns, expected %b with VALID clear", pins_out, $realtime, want));
    endtask

    task automatic expect_refresh(input bit expected);
        if (refreshing && !expected) fail("refresh", "a refresh ran where a whole search was due");
        if (!refreshing && expected) fail("refresh", "a whole search ran where a refresh was due");
    endtask

    // a whole search with KEEP high, then sleep with VALID set
    task automatic keep_code(input int code, input int i);
        keep = 1'b1;
        set_code(code, i);
        run(phase_of(i), code);
        expect_refresh(0);
        sleep_now();
        expect_valid(1, code);
    endtask

    // a refresh from a kept code after the offset drifted by drift steps of the code
    task automatic refresh_case(input int held, input int drift);
        int i;
        begin_case($sformatf("refresh_%02d_drift_%s%0d", held, drift < 0 ? "m" : "p", drift < 0 ? -drift : drift));
        i = held + 3 * drift + 7;
        keep_code(held, i);
        set_code(held + drift, i);
        run(phase_of(i + 1), clamp_code(held + drift));
        expect_refresh(1);
        sleep_now();
        expect_valid(1, clamp_code(held + drift));
        end_case();
    endtask

    // KEEP moves in sleep after a run that left VALID set or clear; only a fall with
    // VALID set may move an output, and then only the trim to its reset code
    task automatic keep_sleep_case(input string name, input bit valid, input bit level,
                                   input realtime phase, input realtime width, input int code);
        int changes_before;
        int gated_edges;
        bit clears;
        begin_case(name);
        keep = valid;
        set_code(code, code);
        run(phase_of(code), code);
        sleep_now();
        keep = ~level;
        repeat (2) @(posedge clk);
        expect_valid(valid, code);
        changes_before = changes;
        gated_edges = 0;
        fork
            begin
                #(phase) keep = level;
                if (width > 0.0) #(width) keep = ~level;
                repeat (4) @(posedge clk);
            end
            forever @(posedge dut.u_cal.gclk) gated_edges++;
        join_any
        disable fork;
        clears = valid && !level;
        if ((changes != changes_before) != clears)
            fail("sleep_quiet", $sformatf("%0d output changes after KEEP moved in sleep, VALID %s",
                                          changes - changes_before, valid ? "set" : "clear"));
        if (gated_edges != 0)
            fail("gated_clock", $sformatf("%0d gated clock edges after KEEP moved in sleep", gated_edges));
        expect_valid(valid && !clears, code);
        set_code(code + 1, code);
        run(phase_of(code + 1), code + 1);
        expect_refresh(valid && !clears);
        sleep_now();
        expect_valid(keep, code + 1);
        end_case();
    endtask

    // a high runt on EN in sleep keeps VALID, and the next run is a refresh
    task automatic keep_en_runt_case(input string name, input realtime phase, input realtime width, input int code);
        int changes_before;
        begin_case(name);
        keep_code(code, code);
        changes_before = changes;
        wait_until(last_rise + PERIOD + phase);
        en = 1'b1;
        #(width) en = 1'b0;
        repeat (4) @(posedge clk);
        if (changes != changes_before)
            fail("runt", $sformatf("outputs moved after a %0.0f ns high pulse in sleep, now %b", width, pins_out));
        expect_valid(1, code);
        set_code(code - 1, code);
        run(phase_of(code), code - 1);
        expect_refresh(1);
        end_case();
    endtask

    // KEEP moves once (width 0) or as a runt at a point of a whole search (held 0) or
    // of a refresh (held 1); the sleep after it and the next run show whether VALID was set
    task automatic keep_run_case(input string name, input bit held, input bit level, input int cycle,
                                 input realtime phase, input realtime width, input bit valid_after, input int code);
        int result;
        begin_case(name);
        if (held) keep_code(code, code + 5);
        keep = ~level;
        result = held ? code + 1 : code;
        set_code(result, code + 5);
        enable(phase_of(code));
        wait_until(e0 + cycle * PERIOD + phase);
        keep = level;
        if (width > 0.0) #(width) keep = ~level;
        wait_until(e0 + 26 * PERIOD);
        check_result(result);
        check_cycles(e0, steps_of_run());
        sleep_now();
        expect_valid(valid_after, result);
        set_code(result - 1, code + 5);
        run(phase_of(code + 1), result - 1);
        expect_refresh(valid_after);
        end_case();
    endtask

    // EN falls inside a run with KEEP high; a fall before the run's first edge keeps VALID
    task automatic keep_drop_case(input string name, input bit held, input int cycle, input realtime phase,
                                  input bit valid_after, input int code);
        int result;
        int last;
        begin_case(name);
        if (held) keep_code(code, code);
        keep = 1'b1;
        result = held ? code + 1 : code;
        last = held && cycle < 2 ? code : result;
        set_code(result, code);
        enable(45.0);
        wait_until(e0 + cycle * PERIOD + phase);
        en = 1'b0;
        wait_until(next_rise($realtime) + PERIOD + EDGE_WINDOW + 1.0);
        expect_valid(valid_after, last);
        repeat (3) @(posedge clk);
        set_code(last + 1, code);
        run(phase_of(code), last + 1);
        expect_refresh(valid_after);
        end_case();
    endtask

    // a low runt on EN inside a refresh restarts with a whole search, and after the
    // refresh's DONE with another refresh
    task automatic keep_en_runt_low_case(input string name, input int cycle, input realtime phase,
                                         input realtime width, input int code);
        realtime runt_end;
        begin_case(name);
        keep_code(code, code);
        set_code(code + 1, code);
        enable(phase_of(code));
        wait_until(e0 + cycle * PERIOD + phase);
        en = 1'b0;
        #(width) en = 1'b1;
        runt_end = $realtime;
        e0 = next_rise(runt_end);
        clear_records();
        wait_until(e0 + 26 * PERIOD);
        check_result(code + 1);
        check_cycles(e0, steps_of_run());
        expect_refresh(cycle >= 12);
        sleep_now();
        expect_valid(1, code + 1);
        end_case();
    endtask

    initial begin
        int code;

        // power-up
        $timeformat(-9, 1, "", 0);

        // power-up, from time zero and again after a sleep
        name_case("power_up_unknown");
        power_up(0, 1500.0);
        begin_case("power_up_seed_1");
        power_up(11, -2700.0);
        begin_case("power_up_seed_2");
        power_up(23, 350.0);
        begin_case("power_up_seed_3");
        power_up(37, 4100.0);
        begin_case("power_up_seed_4");
        power_up(41, -600.0);

        // one case for every code, the offset half a step inside its window
        for (code = 0; code < 64; code++) begin
            begin_case($sformatf("code_%02d", code));
            set_offset(latch_of(code) - step_of(code) * (code - 31), latch_of(code), step_of(code));
            search(phase_of(code), code);
            end_case();
        end

        // offsets beyond the trim range
        begin_case("beyond_top_near");
        set_offset(40.0 + 182.0 * 33, 40.0, 182.0);
        search(33.0, 0);
        end_case();
        begin_case("beyond_top_far");
        set_offset(20000.0, -65.0, 238.0);
        search(121.0, 0);
        end_case();
        begin_case("beyond_bottom_near");
        set_offset(-40.0 - 182.0 * 33, -40.0, 182.0);
        search(77.0, 63);
        end_case();
        begin_case("beyond_bottom_far");
        set_offset(-20000.0, 65.0, 147.0);
        search(188.0, 63);
        end_case();

        // a trial whose residual equals the latch offset
        begin_case("threshold_32");
        set_offset(65.0 - 182.0 * (32 - 31.5), 65.0, 182.0);
        search(15.0, reference_code(offset_uv, latch_uv, step_uv));
        end_case();
        begin_case("threshold_48");
        set_offset(-65.0 - 238.0 * (48 - 31.5), -65.0, 238.0);
        search(64.0, reference_code(offset_uv, latch_uv, step_uv));
        end_case();
        begin_case("threshold_16");
        set_offset(30.0 - 147.0 * (16 - 31.5), 30.0, 147.0);
        search(101.0, reference_code(offset_uv, latch_uv, step_uv));
        end_case();
        begin_case("threshold_40");
        set_offset(0.0 - 182.0 * (40 - 31.5), 0.0, 182.0);
        search(143.0, reference_code(offset_uv, latch_uv, step_uv));
        end_case();
        begin_case("threshold_01");
        set_offset(-30.0 - 238.0 * (1 - 31.5), -30.0, 238.0);
        search(9.0, reference_code(offset_uv, latch_uv, step_uv));
        end_case();
        begin_case("threshold_63");
        set_offset(65.0 - 147.0 * (63 - 31.5), 65.0, 147.0);
        search(170.0, reference_code(offset_uv, latch_uv, step_uv));
        end_case();
        begin_case("threshold_31");
        set_offset(-65.0 - 182.0 * (31 - 31.5), -65.0, 182.0);
        search(58.0, reference_code(offset_uv, latch_uv, step_uv));
        end_case();
        begin_case("threshold_33");
        set_offset(25.0 - 238.0 * (33 - 31.5), 25.0, 238.0);
        search(132.0, reference_code(offset_uv, latch_uv, step_uv));
        end_case();

        // EN dropped inside a search
        drop_case("drop_synchroniser", 1, 20.0, 5);
        drop_case("drop_wait", 3, 30.0, 58);
        drop_case("drop_bit5_settle", 6, 120.0, 12);
        drop_case("drop_bit4_amplify", 10, 40.0, 33);
        drop_case("drop_bit3_decide_first_half", 14, 50.0, 47);
        drop_case("drop_bit2_decide_second_half", 17, 150.0, 2);
        drop_case("drop_bit0_decide", 23, 170.0, 61);

        // sleep after DONE and a fresh search
        sleep_case("sleep_after_done", 27, 3, 29);
        sleep_case("sleep_after_done_long", 30, 40, 50);
        sleep_case("clock_through_sleep_mid_search", 12, 40, 17);

        // runt pulses on EN
        runt_low_case("runt_low_synchroniser", 0, 50.0, 100.0);
        runt_low_case("runt_low_across_rise", 3, 199.0, 2.0);
        runt_low_case("runt_low_after_rise", 9, 5.0, 1.0);
        runt_low_case("runt_low_across_fall", 12, 90.0, 20.0);
        runt_low_case("runt_low_before_rise", 15, 150.0, 49.0);
        runt_low_case("runt_low_long", 18, 120.0, 160.0);
        runt_low_case("runt_low_at_done_edge", 23, 195.0, 10.0);
        runt_low_case("runt_low_after_done", 30, 60.0, 30.0);
        runt_low_case("runt_low_after_done_across_rise", 40, 190.0, 15.0);
        runt_high_case("runt_high_across_rise", 150.0, 100.0, 44);
        runt_high_case("runt_high_after_rise", 10.0, 150.0, 9);
        runt_high_case("runt_high_before_rise", 1.0, 198.0, 26);
        runt_high_case("runt_high_short_across_rise", 199.0, 2.0, 37);
        runt_high_case("runt_high_across_fall", 60.0, 190.0, 63);

        // kept trim: refresh at both ends of the range, for every drift it covers
        for (int held = 0; held < 64; held++)
            if (held < 2 || held > 61)
                for (int drift = -2; drift <= 1; drift++) refresh_case(held, drift);

        // KEEP in sleep
        keep_sleep_case("keep_fall_sleep_valid", 1, 0, 70.0, 0.0, 45);
        keep_sleep_case("keep_runt_low_sleep_valid", 1, 0, 40.0, 1.0, 12);
        keep_sleep_case("keep_runt_low_sleep_valid_across_rise", 1, 0, 198.0, 4.0, 27);
        keep_sleep_case("keep_runt_low_sleep_valid_long", 1, 0, 150.0, 450.0, 58);
        keep_sleep_case("keep_rise_sleep", 0, 1, 20.0, 0.0, 38);
        keep_sleep_case("keep_runt_high_sleep", 0, 1, 100.0, 100.0, 9);
        keep_sleep_case("keep_runt_high_sleep_long", 0, 1, 190.0, 500.0, 51);
        keep_sleep_case("keep_fall_sleep_no_valid", 0, 0, 120.0, 0.0, 20);
        keep_en_runt_case("en_runt_high_sleep_valid", 60.0, 150.0, 40);
        keep_en_runt_case("en_runt_high_sleep_valid_across_rise", 199.0, 2.0, 17);

        // KEEP inside a whole search, which sets VALID only if KEEP was high over its last two edges
        keep_run_case("keep_fall_wait", 0, 0, 3, 70.0, 0.0, 0, 44);
        keep_run_case("keep_runt_low_wait", 0, 0, 3, 150.0, 20.0, 1, 13);
        keep_run_case("keep_runt_low_settle", 0, 0, 9, 10.0, 1.0, 1, 50);
        keep_run_case("keep_runt_low_amplify", 0, 0, 13, 95.0, 10.0, 1, 29);
        keep_run_case("keep_runt_low_decide", 0, 0, 17, 199.0, 2.0, 1, 6);
        keep_run_case("keep_runt_low_bit0_settle", 0, 0, 21, 50.0, 20.0, 1, 35);
        keep_run_case("keep_runt_low_bit0_decide", 0, 0, 23, 120.0, 30.0, 0, 60);
        keep_run_case("keep_fall_bit0_decide", 0, 0, 23, 100.0, 0.0, 0, 23);
        keep_run_case("keep_fall_done", 0, 0, 25, 80.0, 0.0, 0, 47);
        keep_run_case("keep_runt_low_done", 0, 0, 26, 30.0, 40.0, 0, 3);
        keep_run_case("keep_rise_wait", 0, 1, 2, 50.0, 0.0, 1, 55);
        keep_run_case("keep_rise_bit3_settle", 0, 1, 12, 130.0, 0.0, 1, 19);
        keep_run_case("keep_rise_bit1_decide", 0, 1, 20, 150.0, 0.0, 1, 41);
        keep_run_case("keep_rise_bit0_amplify", 0, 1, 22, 30.0, 0.0, 0, 10);
        keep_run_case("keep_rise_bit0_decide", 0, 1, 23, 60.0, 0.0, 0, 36);
        keep_run_case("keep_runt_high_wait", 0, 1, 4, 20.0, 100.0, 0, 25);
        keep_run_case("keep_runt_high_decide", 0, 1, 14, 190.0, 30.0, 0, 52);
        keep_run_case("keep_runt_high_bit0_decide", 0, 1, 23, 150.0, 100.0, 0, 15);
        keep_run_case("keep_rise_done", 0, 1, 25, 10.0, 0.0, 0, 49);
        keep_run_case("keep_runt_high_done", 0, 1, 26, 170.0, 50.0, 0, 7);

        // KEEP inside a refresh, from its synchroniser cycles to its DONE
        keep_run_case("keep_fall_refresh_synchroniser", 1, 0, 0, 50.0, 0.0, 0, 30);
        keep_run_case("keep_runt_low_refresh_synchroniser", 1, 0, 1, 150.0, 20.0, 1, 42);
        keep_run_case("keep_fall_refresh_wait", 1, 0, 3, 110.0, 0.0, 0, 18);
        keep_run_case("keep_runt_low_refresh_wait", 1, 0, 4, 60.0, 10.0, 1, 57);
        keep_run_case("keep_runt_low_refresh_settle", 1, 0, 6, 5.0, 1.0, 1, 4);
        keep_run_case("keep_runt_low_refresh_amplify", 1, 0, 7, 95.0, 10.0, 1, 33);
        keep_run_case("keep_runt_low_refresh_decide", 1, 0, 8, 199.0, 3.0, 1, 26);
        keep_run_case("keep_runt_low_refresh_step2_settle", 1, 0, 9, 100.0, 20.0, 1, 48);
        keep_run_case("keep_runt_low_refresh_step2_decide", 1, 0, 11, 50.0, 20.0, 0, 11);
        keep_run_case("keep_fall_refresh_step2_decide", 1, 0, 11, 140.0, 0.0, 0, 37);
        keep_run_case("keep_fall_refresh_done", 1, 0, 13, 90.0, 0.0, 0, 22);
        keep_run_case("keep_runt_low_refresh_done", 1, 0, 14, 20.0, 30.0, 0, 54);

        // EN inside a run with KEEP high
        keep_drop_case("keep_drop_search_synchroniser", 0, 1, 20.0, 0, 14);
        keep_drop_case("keep_drop_search_wait", 0, 4, 30.0, 0, 46);
        keep_drop_case("keep_drop_search_bit3_amplify", 0, 13, 40.0, 0, 24);
        keep_drop_case("keep_drop_search_bit0_decide", 0, 23, 150.0, 0, 39);
        keep_drop_case("keep_drop_search_done", 0, 24, 30.0, 1, 53);
        keep_drop_case("keep_drop_refresh_synchroniser", 1, 1, 50.0, 1, 21);
        keep_drop_case("keep_drop_refresh_wait", 1, 3, 90.0, 0, 43);
        keep_drop_case("keep_drop_refresh_decide", 1, 8, 120.0, 0, 8);
        keep_drop_case("keep_drop_refresh_step2_decide", 1, 11, 170.0, 0, 59);
        keep_drop_case("keep_drop_refresh_done", 1, 12, 20.0, 1, 28);
        keep_en_runt_low_case("en_runt_low_refresh", 9, 5.0, 1.0, 16);
        keep_en_runt_low_case("en_runt_low_after_refresh", 15, 60.0, 30.0, 34);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule

`default_nettype wire
