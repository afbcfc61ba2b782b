// Reset test of the calibration controller with its inputs unknown, low and high.
`timescale 1ns / 1ps

module sar_reset_tb;

    localparam int SETTLE_CYCLES = 50;
    localparam int OUTPUT_BITS   = 15;

    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic       start;
    logic       hold;
    logic       manual;
    logic [5:0] code_in;
    logic [5:0] code;
    logic       half;
    logic       busy;
    logic       done;
    logic [5:0] code_read;

    logic [OUTPUT_BITS-1:0] unknown = '0;  // output bits seen x or z

    cal_ctrl #(.SETTLE_CYCLES(SETTLE_CYCLES)) controller (.*);

    task automatic sample();
        logic [OUTPUT_BITS-1:0] outputs;
        outputs = {code, half, busy, done, code_read};
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            if ($isunknown(outputs[index])) unknown[index] = 1'b1;
        end
    endtask

    task automatic drive_inputs(input logic level);
        cmp     = level;
        start   = level;
        hold    = level;
        manual  = level;
        code_in = {6{level}};
    endtask

    task automatic half_cycle();
        #10 clk = ~clk;
        sample();
    endtask

    // One pass: reset with the clock unknown, then with the clock running, and
    // then the controller released with every input at a known level.
    task automatic reset_pass(input logic level, input logic after_release);
        clk   = 1'bx;
        rst_n = 1'bx;
        drive_inputs(level);
        #5 rst_n = 1'b0;
        #5 sample();

        clk = 1'b0;
        repeat (8) half_cycle();

        drive_inputs(after_release);
        rst_n = 1'b1;
        repeat (2 * (SETTLE_CYCLES + 20)) begin
            half_cycle();
            if (clk) cmp = ~cmp;
        end
    endtask

    initial begin
        reset_pass(1'bx, 1'b0);
        reset_pass(1'bx, 1'b1);
        reset_pass(1'b0, 1'b0);
        reset_pass(1'b1, 1'b1);
        reset_pass(1'bz, 1'b0);

        $display("unknown_outputs = %0d", $countones(unknown));
        if (unknown != '0) $fatal(1, "output bits unknown after reset: %b", unknown);
        $finish;
    end

endmodule
