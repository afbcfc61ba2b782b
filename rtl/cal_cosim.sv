// Co-simulation wrapper of the calibration controller with one input and one output vector.
`ifndef SETTLE_CYCLES
`define SETTLE_CYCLES 50
`endif

module cal_cosim (
    input  logic [2:0] stimulus,  // clk, rst_n, cmp
    output logic [8:0] response   // code[5:0], half, busy, done
);

    // The host inputs are tied inactive, so the controller calibrates once after reset.
    cal_ctrl #(.SETTLE_CYCLES(`SETTLE_CYCLES)) controller (
        .clk      (stimulus[2]),
        .rst_n    (stimulus[1]),
        .cmp      (stimulus[0]),
        .start    (1'b0),
        .hold     (1'b0),
        .manual   (1'b0),
        .code_in  (6'd0),
        .code     (response[8:3]),
        .half     (response[2]),
        .busy     (response[1]),
        .done     (response[0]),
        .code_read()
    );

endmodule
