// Co-simulation wrapper of the calibration controller with one input and one output vector.
`ifndef SETTLE_CYCLES
`define SETTLE_CYCLES 50
`endif

module cal_cosim (
    input  logic [3:0]  stimulus,  // clk, rst_n, cmp, rate
    output logic [10:0] response   // code[5:0], half, busy, done, eq_rate, cmpen
);

    // The host inputs other than rate are tied inactive, so the controller
    // calibrates once after reset.
    cal_ctrl #(.SETTLE_CYCLES(`SETTLE_CYCLES)) controller (
        .clk      (stimulus[3]),
        .rst_n    (stimulus[2]),
        .cmp      (stimulus[1]),
        .rate     (stimulus[0]),
        .start    (1'b0),
        .hold     (1'b0),
        .manual   (1'b0),
        .code_in  (6'd0),
        .code     (response[10:5]),
        .half     (response[4]),
        .busy     (response[3]),
        .done     (response[2]),
        .eq_rate  (response[1]),
        .cmpen    (response[0]),
        .code_read()
    );

endmodule
