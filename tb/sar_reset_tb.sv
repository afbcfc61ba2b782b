// Reset test of the calibration controller with its inputs unknown, low and high.
`timescale 1ns / 1ps

module sar_reset_tb;

    localparam int SETTLE_CYCLES = 50;
    localparam int OUTPUT_BITS   = 17;

    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic       rate;
    logic       start;
    logic       hold;
    logic       manual;
    logic [5:0] code_in;
    logic [5:0] code;
    logic       half;
    logic       busy;
    logic       done;
    logic       eq_rate;
    logic       cmpen;
    logic [5:0] code_read;

    logic [OUTPUT_BITS-1:0] unknown = '0;  // output bits seen x or z

    cal_ctrl #(.SETTLE_CYCLES(SETTLE_CYCLES)) controller (.*);

    task automatic sample();
        logic [OUTPUT_BITS-1:0] outputs;
        outputs = {code, half, busy, done, eq_rate, cmpen, code_read};
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            if ($isunknown(outputs[index])) unknown[index] = 1'b1;
        end
    endtask

    task automatic drive_inputs(input logic level);
        cmp     = level;
        rate    = level;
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
    // then the controller released with every input at a known level. With
    // manual_first, manual is held for three cycles at rate low after the
    // release, so the idle code of rate high shows without a search.
    task automatic reset_pass(input logic level, input logic after_release, input bit manual_first);
        clk   = 1'bx;
        rst_n = 1'bx;
        drive_inputs(level);
        #5 rst_n = 1'b0;
        #5 sample();

        clk = 1'b0;
        repeat (8) half_cycle();

        drive_inputs(after_release);
        rst_n = 1'b1;
        if (manual_first) begin
            manual = 1'b1;
            hold   = 1'b0;
            rate   = 1'b0;
            repeat (6) half_cycle();
            manual = 1'b0;
        end

        // Both searches and a few idle cycles, with rate toggled every five cycles.
        for (int count = 0; count < 2 * (SETTLE_CYCLES + 40); count++) begin
            half_cycle();
            if (clk) cmp = ~cmp;
            if (count % 10 == 9) rate = ~rate;
        end
    endtask

    // The manual pass comes first, before any search has written the code of
    // rate high, because registers keep their values from one pass to the next.
    initial begin
        reset_pass(1'bx, 1'b0, 1'b1);
        reset_pass(1'bx, 1'b0, 1'b0);
        reset_pass(1'bx, 1'b1, 1'b0);
        reset_pass(1'b0, 1'b0, 1'b0);
        reset_pass(1'b1, 1'b1, 1'b0);
        reset_pass(1'bz, 1'b0, 1'b0);

        $display("unknown_outputs = %0d", $countones(unknown));
        if (unknown != '0) $fatal(1, "output bits unknown after reset: %b", unknown);
        $finish;
    end

endmodule
