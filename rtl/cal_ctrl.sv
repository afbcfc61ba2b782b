// Offset calibration controller: waits for the reference to settle, then runs a binary search on the DAC code.
module cal_ctrl #(
    parameter int SETTLE_CYCLES = 50
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,        // high when the output is positive
    input  logic       start,      // rising edge recalibrates
    input  logic       hold,       // freezes the controller
    input  logic       manual,     // code follows code_in
    input  logic [5:0] code_in,
    output logic [5:0] code,
    output logic       half,       // one-unit step into the positive side
    output logic       busy,
    output logic       done,
    output logic [5:0] code_read   // copy of code for the host
);

    localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);

    typedef enum logic [2:0] {
        SETTLE,
        TRIAL,
        DECIDE,
        FINISHED,
        IDLE
    } state_t;

    state_t                 state;
    logic [COUNT_WIDTH-1:0] settle_count;
    logic [2:0]             bit_index;
    logic                   start_last;

    assign code_read = code;

    // The comparator decides on the edge after a trial bit is set, so its
    // answer is read one more edge later, in DECIDE.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SETTLE;
            settle_count <= '0;
            bit_index    <= 3'd5;
            code         <= '0;
            half         <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            start_last   <= 1'b0;
        end else begin
            start_last <= start;

            // hold stops the search where it is, so busy and done keep their
            // levels through it. A start that comes and goes during hold is lost.
            if (!hold) begin
                // manual leaves any search and turns half on, so a code read back
                // after a search and written again gives the same output.
                if (manual) begin
                    state <= IDLE;
                    code  <= code_in;
                    half  <= 1'b1;
                    busy  <= 1'b0;
                    done  <= 1'b0;
                end else begin
                    case (state)
                        SETTLE: begin
                            if (settle_count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
                                state           <= TRIAL;
                                code[bit_index] <= 1'b1;
                                busy            <= 1'b1;
                            end else begin
                                settle_count <= settle_count + 1'b1;
                            end
                        end

                        TRIAL: state <= DECIDE;

                        DECIDE: begin
                            if (cmp) code[bit_index] <= 1'b0;
                            if (bit_index == 3'd0) begin
                                state <= FINISHED;
                            end else begin
                                bit_index           <= bit_index - 1'b1;
                                code[bit_index - 1] <= 1'b1;
                                state               <= TRIAL;
                            end
                        end

                        // The search leaves the output between -2u and 0, so one more
                        // unit centres the residual on zero. It stays off during the
                        // search, where it would only add to the offset.
                        FINISHED: begin
                            state <= IDLE;
                            busy  <= 1'b0;
                            half  <= 1'b1;
                            done  <= 1'b1;
                        end

                        // A start is taken only here, after done or a manual code, so a
                        // search is never cut short. It repeats the sequence after reset.
                        IDLE: begin
                            if (start && !start_last) begin
                                state        <= SETTLE;
                                settle_count <= '0;
                                bit_index    <= 3'd5;
                                code         <= '0;
                                half         <= 1'b0;
                                done         <= 1'b0;
                            end
                        end

                        default: state <= SETTLE;
                    endcase
                end
            end
        end
    end

endmodule
