`timescale 1ns / 1ps
`default_nettype none

module reset_tb;

    localparam realtime PERIOD = 200.0;
    localparam logic [10:0] RESET_VECTOR = 11'b00000_100000;

    logic        en = 1'b1;
    logic        clk = 1'b0;
    logic        cmp = 1'bx;
    logic        keep = 1'b0;
    wire  [10:0] pins_out;

    // KEEP is low from power-up, as the channel requires
    capo_null_cal dut (
        .EN     (en),
        .CLK    (clk),
        .CMP    (cmp),
        .KEEP   (keep),
        .DONE   (pins_out[10]),
        .HALF   (pins_out[9]),
        .CAL    (pins_out[8]),
        .AMP    (pins_out[7]),
        .STROBE (pins_out[6]),
        .TRIM   (pins_out[5:0])
    );

    always #(PERIOD / 2) clk = ~clk;

    string netlist = "rtl";
    bit    unknown_bits[0:10];
    int    failures = 0;

    function automatic string bit_name(input int b);
        case (b)
            10:      return "DONE";
            9:       return "HALF";
            8:       return "CAL";
            7:       return "AMP";
            6:       return "STROBE";
            default: return $sformatf("TRIM[%0d]", b);
        endcase
    endfunction

    task automatic look(input string when);
        for (int b = 0; b <= 10; b++)
            if ($isunknown(pins_out[b]) && !unknown_bits[b]) begin
                unknown_bits[b] = 1;
                $display("unknown %s: %s is %b %s", netlist, bit_name(b), pins_out[b], when);
            end
    endtask

    initial begin
        int start_unknowns;
        int unknowns;

        void'($value$plusargs("netlist=%s", netlist));
        $timeformat(-9, 1, "", 0);

        // the state must start unknown, or the test proves nothing
        #(PERIOD / 4);
        start_unknowns = 0;
        for (int b = 0; b <= 10; b++) if ($isunknown(pins_out[b])) start_unknowns++;
        if (start_unknowns != 11)
            $fatal(1, "%s: only %0d of 11 outputs are unknown before reset", netlist, start_unknowns);

        // EN high from power-up for two cycles, then the reset with CLK running
        repeat (2) @(posedge clk);
        #(30.0) en = 1'b0;
        cmp = 1'b0;
        repeat (3) @(posedge clk);
        #(50.0);
        look("at the end of the reset");
        if (!$isunknown(pins_out) && pins_out !== RESET_VECTOR) begin
            failures++;
            $display("FAIL reset_%s: reset: outputs %b, expected %b", netlist, pins_out, RESET_VECTOR);
        end

        // released, the first cycles of the search stay known
        #(10.0) en = 1'b1;
        repeat (4) begin
            @(posedge clk);
            #(50.0) look($sformatf("at %0t ns after the release", $realtime));
            @(negedge clk);
            #(50.0) look($sformatf("at %0t ns after the release", $realtime));
        end
        if (pins_out[8] !== 1'b1) begin
            failures++;
            $display("FAIL reset_%s: release: CAL is %b three cycles after EN rose", netlist, pins_out[8]);
        end

        // with VALID cleared by KEEP, the first run is a whole search from the reset code
        if (pins_out[5:0] !== RESET_VECTOR[5:0]) begin
            failures++;
            $display("FAIL reset_%s: release: TRIM is %b in the wait cycles, expected %b",
                     netlist, pins_out[5:0], RESET_VECTOR[5:0]);
        end

        unknowns = 0;
        for (int b = 0; b <= 10; b++) unknowns += unknown_bits[b];
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

`default_nettype wire
