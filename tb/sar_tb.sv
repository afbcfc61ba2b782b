// Self-checking bench of the calibration controller around a model of the DAC, the equaliser and the comparator.
`timescale 1ns / 1ps

module sar_checker #(
    parameter int SETTLE_CYCLES = 50
) (
    output int   failures,
    output int   checks,
    output logic finished
);

    // The controller keeps its own RATE_SETTLE_CYCLES, so a change of the
    // product's wait shows here as a wrong count.
    localparam int RATE_SETTLE_CYCLES = 2;
    localparam int SEARCH_CYCLES      = 13;
    localparam int SECOND_TRIAL       = SEARCH_CYCLES + RATE_SETTLE_CYCLES;
    localparam int CALIBRATION_CYCLES = 28;             // busy to done, within the specification's 40
    localparam int WAIT_LIMIT         = SETTLE_CYCLES + 4 * CALIBRATION_CYCLES;
    localparam logic [5:0] MSB_TRIAL  = 6'b100000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic       rate = 1'b0;
    logic       start = 1'b0;
    logic       hold = 1'b0;
    logic       manual = 1'b0;
    logic [5:0] code_in = '0;
    logic [5:0] code;
    logic       half;
    logic       busy;
    logic       done;
    logic       eq_rate;
    logic       cmpen;
    logic [5:0] code_read;

    cal_ctrl #(.SETTLE_CYCLES(SETTLE_CYCLES)) controller (.*);

    always #10 clk = ~clk;

    // DAC, EQUALISER AND COMPARATOR MODEL
    // Levels are in tenths of a unit u, so the sweeps step exactly. The DAC
    // moves the output by two units for each code step over -63 to +63, half
    // adds one unit, and eq_rate selects one of two offsets. The comparator's
    // clock passes the gate only when cmpen was high before the edge, and its
    // output holds between decisions.
    int offset_low_tenths  = 0;
    int offset_high_tenths = 0;
    int level_tenths;

    function automatic int trimmed_tenths(input int offset_tenths, input logic [5:0] value);
        return offset_tenths + 20 * int'(value) - 630 + 10;
    endfunction

    assign level_tenths = (eq_rate ? offset_high_tenths : offset_low_tenths) + 20 * int'(code) - 630
                          + 10 * int'(half);

    always @(posedge clk) if (cmpen) cmp <= level_tenths > 0;

    // MONITORS
    int   readback_errors = 0;
    int   cmpen_errors = 0;             // cycles with cmpen high and busy low
    logic rate_at_edge = 1'b0;          // rate as the last rising edge saw it

    always @(posedge clk) rate_at_edge <= rate;

    always @(negedge clk) begin
        if (code_read !== code) readback_errors++;
        if (cmpen && !busy) cmpen_errors++;
    end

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

    function automatic bit within_unit(input int tenths);
        return tenths >= -10 && tenths <= 10;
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

    // CALIBRATION PROFILE
    // Expected outputs after the edge that is step cycles after busy rose.
    // Search A decides on steps 1 to 12 and search B on steps 16 to 27.
    function automatic string profile_error(input int step);
        bit deciding = step < SEARCH_CYCLES - 1
                       || (step >= SECOND_TRIAL && step < SECOND_TRIAL + SEARCH_CYCLES - 1);
        bit searching = step < SEARCH_CYCLES || (step >= SECOND_TRIAL && step < CALIBRATION_CYCLES);

        if (busy != (step < CALIBRATION_CYCLES)) return $sformatf("busy %0b at step %0d", busy, step);
        if (done != (step == CALIBRATION_CYCLES)) return $sformatf("done %0b at step %0d", done, step);
        if (cmpen != deciding) return $sformatf("cmpen %0b at step %0d", cmpen, step);
        if (step < CALIBRATION_CYCLES && eq_rate != (step >= SEARCH_CYCLES))
            return $sformatf("eq_rate %0b at step %0d", eq_rate, step);
        if (searching && half) return $sformatf("half on in a search at step %0d", step);
        if (step == SEARCH_CYCLES && !half) return "half off after search A";
        if ((step == 0 || step == SECOND_TRIAL) && code != MSB_TRIAL)
            return $sformatf("code %0d at step %0d, expected the MSB trial", code, step);
        return "";
    endfunction

    // CALIBRATION OBSERVER
    // Follows one calibration from the call: settling, both searches and
    // done. delay shifts the expected count to busy where settling began
    // before the call or was held, and held is the number of held cycles
    // expected between busy and done, which skips the step profile.
    logic [5:0] searched_low;           // codes found by the last calibration observed
    logic [5:0] searched_high;

    task automatic observe_calibration(input string context_name, input int delay, input int held);
        int    to_busy = 0;
        int    step = 0;
        bit    settle_wrong = 1'b0;
        string wrong = "";

        while (!busy && to_busy <= WAIT_LIMIT) begin
            if (code != '0 || half || done || eq_rate || cmpen) settle_wrong = 1'b1;
            cycles(1);
            to_busy++;
        end
        check(to_busy == SETTLE_CYCLES + delay,
              $sformatf("%s: busy rose %0d cycles after the event, expected %0d", context_name, to_busy,
                        SETTLE_CYCLES + delay));
        check(!settle_wrong, $sformatf("%s: code, half, done, eq_rate or cmpen set while settling", context_name));

        while (!done && step <= WAIT_LIMIT) begin
            if (eq_rate) searched_high = code;
            else         searched_low  = code;
            if (held == 0 && wrong == "") wrong = profile_error(step);
            cycles(1);
            step++;
        end
        check(step == CALIBRATION_CYCLES + held,
              $sformatf("%s: done rose %0d cycles after busy, expected %0d", context_name, step,
                        CALIBRATION_CYCLES + held));
        if (held == 0 && wrong == "") wrong = profile_error(step);
        check(wrong == "", $sformatf("%s: %s", context_name, wrong));

        check(half && !busy && !cmpen && eq_rate == rate_at_edge
              && code == (rate_at_edge ? searched_high : searched_low),
              $sformatf("%s: at done half %0b, busy %0b, cmpen %0b, eq_rate %0b, code %0d", context_name, half,
                        busy, cmpen, eq_rate, code));
        check(within_unit(trimmed_tenths(offset_low_tenths, searched_low)),
              $sformatf("%s: rate low offset %s, code %0d, final error %s beyond 1 u", context_name,
                        units(offset_low_tenths), searched_low,
                        units(trimmed_tenths(offset_low_tenths, searched_low))));
        check(within_unit(trimmed_tenths(offset_high_tenths, searched_high)),
              $sformatf("%s: rate high offset %s, code %0d, final error %s beyond 1 u", context_name,
                        units(offset_high_tenths), searched_high,
                        units(trimmed_tenths(offset_high_tenths, searched_high))));
    endtask

    // RATE CHANGES AFTER DONE
    // Each change must switch eq_rate and the code on the next edge, with no
    // search, and leave the modelled output within one unit.
    task automatic check_rates(input string context_name);
        repeat (2) begin
            rate = !rate;
            cycles(1);
            check(eq_rate == rate && code == (rate ? searched_high : searched_low) && half && done && !busy
                  && !cmpen,
                  $sformatf("%s: rate %0b after done gave eq_rate %0b and code %0d", context_name, rate, eq_rate,
                            code));
            check(within_unit(level_tenths),
                  $sformatf("%s: output %s at rate %0b after done", context_name, units(level_tenths), rate));
        end
    endtask

    task automatic check_settling(input string context_name);
        check(code == 0 && !half && !busy && !done && !eq_rate && !cmpen,
              $sformatf("%s: the controller did not return to settling", context_name));
    endtask

    // Watches every cycle, so a short extra calibration cannot pass unseen.
    task automatic check_no_search(input string context_name, input bit done_expected);
        bit moved = 1'b0;
        repeat (SETTLE_CYCLES + 2 * CALIBRATION_CYCLES) begin
            cycles(1);
            if (done != done_expected || busy || cmpen || !half) moved = 1'b1;
        end
        check(!moved, $sformatf("%s: a further calibration ran", context_name));
    endtask

    // OFFSET SWEEPS
    // Two steps (four units) in tenths of one mode's offset, with the other
    // mode's offset fixed and either larger or smaller. The end sweeps need
    // codes 0 and 1, and 62 and 63, where the output can still be trimmed to 1 u.
    task automatic sweep(input bit swept_high, input int centre_tenths, input int other_tenths);
        for (int tenths = centre_tenths - 20; tenths <= centre_tenths + 20; tenths++) begin
            offset_low_tenths  = swept_high ? other_tenths : tenths;
            offset_high_tenths = swept_high ? tenths : other_tenths;
            rate = tenths[0];
            apply_reset();
            observe_calibration($sformatf("sweep at %s low, %s high", units(offset_low_tenths),
                                          units(offset_high_tenths)), 0, 0);
            check_rates("sweep");
        end
    endtask

    // START AND RATE IN EVERY PHASE
    // A start edge is latched in settling, either search and the wait, and
    // served at the next idle. at_cycle counts from the reset release.
    task automatic start_in_phase(input string phase, input int at_cycle);
        offset_low_tenths  = 133;
        offset_high_tenths = -241;
        apply_reset();
        fork
            observe_calibration($sformatf("start in %s", phase), 0, 0);
            begin
                cycles(at_cycle);
                rate = !rate;
                pulse_start();
            end
        join

        offset_low_tenths  = -412;
        offset_high_tenths = 377;
        cycles(1);
        check_settling($sformatf("start in %s, next idle", phase));
        observe_calibration($sformatf("start in %s, repeated", phase), 0, 0);
        check_rates($sformatf("start in %s", phase));
        check_no_search($sformatf("start in %s", phase), 1'b1);
    endtask

    task automatic test_start();
        start_in_phase("settling", SETTLE_CYCLES / 2);
        start_in_phase("search A", SETTLE_CYCLES + 4);
        start_in_phase("the wait", SETTLE_CYCLES + SEARCH_CYCLES);
        start_in_phase("search B", SETTLE_CYCLES + SECOND_TRIAL + 5);

        // Idle: the start is served on the edge that sees it.
        offset_low_tenths  = 13;
        offset_high_tenths = 257;
        apply_reset();
        observe_calibration("search before start", 0, 0);
        offset_low_tenths  = -371;
        offset_high_tenths = -199;
        rate = !rate;
        pulse_start();
        check_settling("start after done");
        observe_calibration("start after done", 0, 0);
        check_rates("start after done");

        // A start held high recalibrates once.
        offset_low_tenths  = 502;
        offset_high_tenths = 18;
        start = 1'b1;
        cycles(1);
        observe_calibration("start held high", 0, 0);
        check_no_search("start held high", 1'b1);
        start = 1'b0;

        // A start high across the reset release is not an edge.
        start = 1'b1;
        apply_reset();
        observe_calibration("start high across reset", 0, 0);
        start = 1'b0;
        check_no_search("start high across reset", 1'b1);
    endtask

    // HOLD
    task automatic hold_in_calibration(input string phase, input int at_cycle, input int length,
                                       input bit with_start);
        logic [10:0] frozen;
        bit          moved = 1'b0;

        offset_low_tenths  = -88;
        offset_high_tenths = 164;
        apply_reset();
        fork
            observe_calibration($sformatf("hold of %0d in %s", length, phase), 0, length);
            begin
                cycles(at_cycle);
                frozen = {code, half, busy, done, eq_rate, cmpen};
                hold = 1'b1;
                for (int count = 0; count < length; count++) begin
                    start = with_start && count == 0;
                    if (with_start && count == 1) rate = !rate;
                    cycles(1);
                    if ({code, half, busy, done, eq_rate, cmpen} != frozen) moved = 1'b1;
                end
                start = 1'b0;
                hold = 1'b0;
            end
        join
        check(!moved, $sformatf("hold in %s let an output move", phase));

        if (with_start) begin
            cycles(1);
            check_settling($sformatf("start during hold in %s", phase));
            observe_calibration($sformatf("start during hold in %s, repeated", phase), 0, 0);
        end
        check_no_search($sformatf("hold in %s", phase), 1'b1);
    endtask

    task automatic test_hold();
        logic [10:0] frozen;

        hold_in_calibration("search A", SETTLE_CYCLES + 3, 7, 1'b0);
        hold_in_calibration("the wait", SETTLE_CYCLES + SEARCH_CYCLES, 5, 1'b0);
        hold_in_calibration("search B", SETTLE_CYCLES + SECOND_TRIAL + 2, 4, 1'b1);

        // Idle: rate and start are held off until hold falls.
        offset_low_tenths  = 211;
        offset_high_tenths = -57;
        apply_reset();
        observe_calibration("search before hold", 0, 0);
        frozen = {code, half, busy, done, eq_rate, cmpen};
        hold = 1'b1;
        cycles(1);
        rate = !rate;
        cycles(2);
        check({code, half, busy, done, eq_rate, cmpen} == frozen, "hold after done let a rate change through");
        hold = 1'b0;
        cycles(1);
        check(eq_rate == rate && code == (rate ? searched_high : searched_low) && done,
              "the rate did not take effect once hold fell");

        offset_low_tenths  = 300;
        offset_high_tenths = -300;
        hold = 1'b1;
        frozen = {code, half, busy, done, eq_rate, cmpen};
        pulse_start();
        rate = !rate;
        cycles(SETTLE_CYCLES + CALIBRATION_CYCLES + 2);
        check({code, half, busy, done, eq_rate, cmpen} == frozen, "hold after done let a start or the rate through");
        hold = 1'b0;
        cycles(1);
        check_settling("start during hold after done");
        observe_calibration("start during hold after done", 0, 0);
        check_no_search("start during hold after done", 1'b1);

        // A pause in settling delays busy by its length. Busy comes five cycles
        // late, and the count starts six cycles after the release.
        apply_reset();
        cycles(1);
        hold = 1'b1;
        cycles(5);
        hold = 1'b0;
        observe_calibration("hold during settling", -1, 0);
    endtask

    // MANUAL CODE
    task automatic test_manual();
        logic [5:0] found_high;

        offset_low_tenths  = 55;
        offset_high_tenths = -183;
        rate = 1'b0;
        apply_reset();
        observe_calibration("search before manual", 0, 0);
        found_high = searched_high;

        manual = 1'b1;
        code_in = 6'b101010;
        cycles(1);
        check(code == 6'b101010 && half && !busy && !done && !eq_rate && !cmpen,
              "manual at rate low did not load code_in with half on");
        code_in = 6'b010101;
        cycles(1);
        check(code == 6'b010101, "manual code did not follow code_in");
        manual = 1'b0;
        code_in = 6'b111000;
        rate = 1'b1;
        cycles(1);
        check(code == found_high && eq_rate, "manual at rate low changed the code of rate high");

        manual = 1'b1;
        code_in = 6'b001100;
        cycles(1);
        check(code == 6'b001100 && eq_rate && half && !done, "manual at rate high did not load code_in");
        manual = 1'b0;
        rate = 1'b0;
        cycles(1);
        check(code == 6'b010101 && !eq_rate, "manual at rate high changed the code of rate low");
        rate = 1'b1;
        cycles(1);
        check(code == 6'b001100, "the manual code of rate high was lost");
        check_no_search("after manual", 1'b0);
        check(code == 6'b001100, "the manual code changed without a start");

        // A start after manual searches both codes again.
        offset_low_tenths  = -150;
        offset_high_tenths = 421;
        pulse_start();
        check_settling("start after manual");
        observe_calibration("start after manual", 0, 0);
        check_rates("start after manual");

        // A start during manual waits for manual to fall.
        manual = 1'b1;
        code_in = 6'b011110;
        pulse_start();
        cycles(2);
        check(code == 6'b011110 && !busy, "a start during manual interrupted it");
        manual = 1'b0;
        cycles(1);
        check_settling("start during manual");
        observe_calibration("start during manual", 0, 0);

        // Manual during search A at rate high leaves the search. The code of
        // rate low is still the one reset gave.
        apply_reset();
        wait (busy);
        cycles(5);
        manual = 1'b1;
        rate = 1'b1;
        code_in = 6'b000111;
        cycles(1);
        check(code == 6'b000111 && half && eq_rate && !busy && !done && !cmpen,
              "manual during search A did not take over");
        manual = 1'b0;
        cycles(SETTLE_CYCLES + CALIBRATION_CYCLES + 2);
        check(code == 6'b000111 && !busy && !done && !cmpen, "the search went on after manual fell");
        rate = 1'b0;
        cycles(1);
        check(code == 0 && !eq_rate, "manual during search A at rate high wrote the code of rate low");

        // Manual during search B at rate low overwrites the code of search A,
        // and rate high keeps the zero that reset gave.
        apply_reset();
        wait (busy);
        cycles(SECOND_TRIAL + 3);
        manual = 1'b1;
        code_in = 6'b110110;
        cycles(1);
        check(code == 6'b110110 && !eq_rate && !busy && !cmpen, "manual during search B did not take over");
        manual = 1'b0;
        rate = 1'b1;
        cycles(1);
        check(code == 0 && eq_rate, "manual during search B wrote the code of rate high");
        rate = 1'b0;
        cycles(1);

        // hold wins over manual.
        hold = 1'b1;
        manual = 1'b1;
        code_in = 6'b110011;
        cycles(3);
        check(code == 6'b110110, "manual loaded code_in during hold");
        hold = 1'b0;
        cycles(1);
        check(code == 6'b110011, "manual did not load code_in once hold fell");
        manual = 1'b0;
    endtask

    // RESET IN THE CALIBRATION
    task automatic reset_at(input string phase, input int at_cycle, input bit manual_rate);
        offset_low_tenths  = -333;
        offset_high_tenths = 96;
        apply_reset();
        cycles(at_cycle);
        pulse_start();
        rst_n = 1'b0;
        #1;
        check_settling($sformatf("reset in %s", phase));
        cycles(2);
        rst_n = 1'b1;
        observe_calibration($sformatf("search after a reset in %s", phase), 0, 0);
        check_no_search($sformatf("start before a reset in %s", phase), 1'b1);

        // Reset clears both stored codes, so a manual code at one rate leaves zero at the other.
        rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        manual = 1'b1;
        rate = manual_rate;
        code_in = 6'b101101;
        cycles(1);
        manual = 1'b0;
        rate = !manual_rate;
        cycles(1);
        check(code == 0 && eq_rate == rate, $sformatf("reset after a calibration left the code of rate %0b", rate));
    endtask

    initial begin
        cycles(2);
        sweep(1'b0, 0, 317);
        sweep(1'b1, 0, 317);
        sweep(1'b0, 610, -425);
        sweep(1'b1, 610, -425);
        sweep(1'b0, -630, 205);
        sweep(1'b1, -630, 205);
        test_start();
        test_hold();
        test_manual();
        reset_at("search A", SETTLE_CYCLES + 5, 1'b1);
        reset_at("search B", SETTLE_CYCLES + SECOND_TRIAL + 6, 1'b0);
        check(readback_errors == 0, $sformatf("read-back differed from the code in %0d cycles", readback_errors));
        check(cmpen_errors == 0, $sformatf("cmpen high with busy low in %0d cycles", cmpen_errors));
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
