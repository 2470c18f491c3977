`timescale 1ns / 1ps
`default_nettype none

// d_cosim takes one input and one output vector, and maps the nodes of its
// bracket lists to them from the most significant bit down
module capo_null_cal_cosim (
    input  logic [3:0]  pins_in,
    output logic [10:0] pins_out
);

    capo_null_cal u_cal (
        .EN     (pins_in[3]),
        .CLK    (pins_in[2]),
        .CMP    (pins_in[1]),
        .KEEP   (pins_in[0]),
        .DONE   (pins_out[10]),
        .HALF   (pins_out[9]),
        .CAL    (pins_out[8]),
        .AMP    (pins_out[7]),
        .STROBE (pins_out[6]),
        .TRIM   (pins_out[5:0])
    );

endmodule

`default_nettype wire
