// Self-checking bench of the calibration controller around a model of the DAC and the comparator.
`timescale 1ns / 1ps

module sar_checker #(
    parameter int SETTLE_CYCLES = 50
) (
    output int   failures,
    output int   checks,
    output logic finished
);

    localparam int SEARCH_CYCLES = 13;
    localparam int WAIT_LIMIT    = SETTLE_CYCLES + 4 * SEARCH_CYCLES;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic       start = 1'b0;
    logic       hold = 1'b0;
    logic       manual = 1'b0;
    logic [5:0] code_in = '0;
    logic [5:0] code;
    logic       half;
    logic       busy;
    logic       done;
    logic [5:0] code_read;

    cal_ctrl #(.SETTLE_CYCLES(SETTLE_CYCLES)) controller (.*);

    always #10 clk = ~clk;

    // DAC AND COMPARATOR MODEL
    // Levels are in tenths of a unit u, so the sweeps step exactly. The DAC
    // moves the output by two units for each code step over -63 to +63, half
    // adds one unit, and the comparator latches the sign on each rising edge.
    int offset_tenths = 0;
    int level_tenths;

    assign level_tenths = offset_tenths + 20 * int'(code) - 630 + 10 * int'(half);

    always @(posedge clk) cmp <= level_tenths > 0;

    // READ-BACK MONITOR
    int readback_errors = 0;

    always @(negedge clk) if (code_read !== code) readback_errors++;

    // CHECKS
    initial begin
        failures = 0;
        checks   = 0;
        finished = 1'b0;
    end

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL settle %0d: %s", SETTLE_CYCLES, what);
        end
    endtask

    function automatic string units(input int tenths);
        string sign      = "";
        int    magnitude = tenths;
        if (tenths < 0) begin
            sign      = "-";
            magnitude = -tenths;
        end
        return $sformatf("%s%0d.%0d u", sign, magnitude / 10, magnitude % 10);
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic apply_reset();
        @(negedge clk);
        rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
    endtask

    task automatic pulse_start();
        start = 1'b1;
        cycles(1);
        start = 1'b0;
    endtask

    // SEARCH OBSERVER
    // Counts cycles from the call to busy and on to done, and checks the
    // result. delay shifts the expected count to busy where settling began
    // before the call or was held.
    task automatic observe_search(input string context_name, input int delay);
        int  to_busy = 0;
        int  to_done = 0;
        bit  half_early = 1'b0;
        bit  busy_dropped = 1'b0;

        while (!busy && to_busy <= WAIT_LIMIT) begin
            if (half || done) half_early = 1'b1;
            cycles(1);
            to_busy++;
        end
        check(to_busy == SETTLE_CYCLES + delay,
              $sformatf("%s: busy rose %0d cycles after the event, expected %0d", context_name, to_busy,
                        SETTLE_CYCLES + delay));

        while (!done && to_done <= WAIT_LIMIT) begin
            if (half) half_early = 1'b1;
            if (!busy) busy_dropped = 1'b1;
            cycles(1);
            to_done++;
        end
        check(to_done == SEARCH_CYCLES,
              $sformatf("%s: done rose %0d cycles after busy, expected %0d", context_name, to_done,
                        SEARCH_CYCLES));
        check(!half_early && !busy_dropped && half && !busy,
              $sformatf("%s: half rose before done, busy fell early or busy stayed with done", context_name));
        check(level_tenths >= -10 && level_tenths <= 10,
              $sformatf("%s: offset %s, code %0d, final error %s beyond 1 u", context_name,
                        units(offset_tenths), code, units(level_tenths)));
        check(code_read == code, $sformatf("%s: read-back %0d against code %0d", context_name, code_read, code));
    endtask

    // OFFSET SWEEPS
    // Two steps (four units) in tenths at each place. The end sweeps need codes
    // 0 and 1, and 62 and 63, where the output can still be trimmed to 1 u.
    task automatic sweep(input int centre_tenths);
        for (int tenths = centre_tenths - 20; tenths <= centre_tenths + 20; tenths++) begin
            offset_tenths = tenths;
            apply_reset();
            observe_search($sformatf("sweep at %s", units(tenths)), 0);
        end
    endtask

    // START
    task automatic test_start();
        offset_tenths = 13;
        apply_reset();
        observe_search("first search", 0);

        offset_tenths = 257;
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        check(code == 0 && !half && !busy && !done, "start after done did not clear the code, half and done");
        observe_search("start after done", 0);

        // A held start recalibrates once.
        offset_tenths = -371;
        start = 1'b1;
        cycles(1);
        observe_search("start held high", 0);
        cycles(2 * WAIT_LIMIT);
        check(done && !busy, "start held high ran a second search");
        start = 1'b0;

        // Starts in settling and in the search are ignored.
        offset_tenths = 45;
        apply_reset();
        cycles(SETTLE_CYCLES / 2);
        pulse_start();
        observe_search("start during settling", -(SETTLE_CYCLES / 2) - 1);

        apply_reset();
        wait (busy);
        cycles(4);
        pulse_start();
        cycles(1);
        check(busy && !done, "start during the search stopped it");
        while (!done) cycles(1);
        check(level_tenths >= -10 && level_tenths <= 10, "start during the search changed its result");
        cycles(SETTLE_CYCLES + SEARCH_CYCLES);
        check(done && !busy, "start during the search was kept and ran once done");
    endtask

    // HOLD
    task automatic test_hold();
        logic [5:0] frozen;
        bit         moved = 1'b0;
        int         elapsed;            // cycles since busy was first seen on a falling edge

        offset_tenths = -88;
        apply_reset();
        observe_search("search before hold", 0);

        frozen = code;
        hold = 1'b1;
        offset_tenths = 300;
        cycles(1);
        pulse_start();
        cycles(SETTLE_CYCLES + SEARCH_CYCLES + 2);
        check(code == frozen && done && half && !busy, "hold after done let a start change the code");
        hold = 1'b0;
        cycles(SETTLE_CYCLES + SEARCH_CYCLES + 2);
        check(code == frozen && done && !busy, "a start seen during hold ran once hold fell");

        // A pause of seven cycles in the search: the code stays, busy stays
        // high, and done comes seven cycles late.
        offset_tenths = 72;
        apply_reset();
        wait (busy);
        cycles(3);
        elapsed = 2;
        frozen = code;
        hold = 1'b1;
        repeat (7) begin
            cycles(1);
            elapsed++;
            if (code != frozen || !busy || done) moved = 1'b1;
        end
        check(!moved, "hold during the search let the code, busy or done move");
        hold = 1'b0;
        while (!done) begin
            cycles(1);
            elapsed++;
        end
        check(elapsed == SEARCH_CYCLES + 7, $sformatf("done rose %0d cycles after busy around a hold of 7, expected %0d",
                                                      elapsed, SEARCH_CYCLES + 7));
        check(level_tenths >= -10 && level_tenths <= 10, "the search resumed after hold gave a wrong code");

        // A pause in settling delays busy by its length.
        apply_reset();
        cycles(1);
        hold = 1'b1;
        cycles(5);
        hold = 1'b0;
        // Busy comes five cycles late, and the count starts six cycles after the release.
        observe_search("hold during settling", -1);
    endtask

    // MANUAL CODE
    task automatic test_manual();
        offset_tenths = 0;
        apply_reset();
        observe_search("search before manual", 0);

        manual = 1'b1;
        code_in = 6'b101010;
        cycles(1);
        check(code == 6'b101010 && half && !busy && !done, "manual did not load code_in with half on");
        code_in = 6'b010101;
        cycles(1);
        check(code == 6'b010101, "manual code did not follow code_in");
        manual = 1'b0;
        code_in = 6'b111000;
        cycles(SETTLE_CYCLES + SEARCH_CYCLES + 2);
        check(code == 6'b010101 && half && !busy && !done, "the manual code did not stay once manual fell");

        offset_tenths = -150;
        pulse_start();
        observe_search("start after manual", 0);

        // Manual during the search leaves it.
        apply_reset();
        wait (busy);
        cycles(5);
        manual = 1'b1;
        code_in = 6'b000111;
        cycles(1);
        check(code == 6'b000111 && half && !busy && !done, "manual during the search did not take over");
        manual = 1'b0;
        cycles(SETTLE_CYCLES + SEARCH_CYCLES + 2);
        check(code == 6'b000111 && !busy && !done, "the search went on after manual fell");

        // hold wins over manual.
        hold = 1'b1;
        manual = 1'b1;
        code_in = 6'b110011;
        cycles(3);
        check(code == 6'b000111, "manual loaded code_in during hold");
        hold = 1'b0;
        cycles(1);
        check(code == 6'b110011, "manual did not load code_in once hold fell");
        manual = 1'b0;
    endtask

    // RESET IN THE SEARCH
    task automatic test_reset_in_search();
        offset_tenths = -333;
        apply_reset();
        wait (busy);
        cycles(5);
        rst_n = 1'b0;
        #1;
        check(code == 0 && !half && !busy && !done, "reset in the search did not clear the code, half, busy and done");
        cycles(2);
        rst_n = 1'b1;
        observe_search("search after a reset in the search", 0);
    endtask

    initial begin
        cycles(2);
        sweep(0);
        sweep(610);
        sweep(-630);
        test_start();
        test_hold();
        test_manual();
        test_reset_in_search();
        check(readback_errors == 0, $sformatf("read-back differed from the code in %0d cycles", readback_errors));
        finished = 1'b1;
    end

endmodule

module sar_tb;

    int   failures_product;
    int   failures_short;
    int   checks_product;
    int   checks_short;
    logic finished_product;
    logic finished_short;

    sar_checker #(.SETTLE_CYCLES(50)) product (
        .failures(failures_product),
        .checks  (checks_product),
        .finished(finished_product)
    );

    sar_checker #(.SETTLE_CYCLES(2)) short_settle (
        .failures(failures_short),
        .checks  (checks_short),
        .finished(finished_short)
    );

    // A bench that hangs must not print a count, so it stops on a cycle limit.
    initial begin
        #(20 * 200000);
        $fatal(1, "sar_tb did not finish in 200000 cycles");
    end

    initial begin
        wait (finished_product && finished_short);
        $display("checks run: %0d", checks_product + checks_short);
        $display("failures = %0d", failures_product + failures_short);
        $finish;
    end

endmodule
