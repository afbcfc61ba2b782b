// Offset calibration controller: waits for the reference to settle, then searches one DAC code for each equaliser rate.
module cal_ctrl #(
    parameter int SETTLE_CYCLES      = 50,
    parameter int RATE_SETTLE_CYCLES = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,        // high when the output is positive
    input  logic       rate,       // host's rate, high for 2.5 Gb/s
    input  logic       start,      // rising edge recalibrates
    input  logic       hold,       // freezes the controller
    input  logic       manual,     // stored code of the present rate follows code_in
    input  logic [5:0] code_in,
    output logic [5:0] code,
    output logic       half,       // one-unit step into the positive side
    output logic       busy,
    output logic       done,
    output logic       eq_rate,    // to the equaliser's rate pin
    output logic       cmpen,      // enables the comparator's clock gate
    output logic [5:0] code_read   // copy of code for the host
);

    localparam int         LONGEST_WAIT = (SETTLE_CYCLES > RATE_SETTLE_CYCLES) ? SETTLE_CYCLES : RATE_SETTLE_CYCLES;
    localparam int         COUNT_WIDTH  = $clog2(LONGEST_WAIT + 1);
    localparam logic [5:0] MSB_TRIAL    = 6'b100000;

    typedef enum logic [2:0] {
        SETTLE,
        TRIAL,
        DECIDE,
        STORE,
        RATE_WAIT,
        IDLE
    } state_t;

    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [2:0]             bit_index;
    logic [5:0]             code_low;       // stored code for rate low
    logic [5:0]             code_high;      // stored code for rate high
    logic                   start_last;
    logic                   start_pending;
    logic                   start_edge;

    assign code_read  = code;
    assign start_edge = start && !start_last;

    // The comparator decides on the edge after a trial bit is set, so its
    // answer is read one more edge later, in DECIDE. cmpen rises with the
    // first trial bit and falls on the edge that reads the last decision.
    // The kit's clock gate passes a comparator edge only if cmpen was high
    // while clk was low before it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= SETTLE;
            count         <= '0;
            bit_index     <= 3'd5;
            code          <= '0;
            half          <= 1'b0;
            busy          <= 1'b0;
            done          <= 1'b0;
            eq_rate       <= 1'b0;
            cmpen         <= 1'b0;
            code_low      <= '0;
            code_high     <= '0;
            start_pending <= 1'b0;
            // A start already high at release is not taken as an edge.
            start_last    <= 1'b1;
        end else begin
            start_last <= start;
            if (start_edge) start_pending <= 1'b1;

            // hold stops the sequence where it is, with every output kept.
            // A start edge during hold is still latched.
            if (!hold) begin
                // manual leaves any search and turns half on, so a code read back
                // after a search and written again gives the same output.
                if (manual) begin
                    state   <= IDLE;
                    code    <= code_in;
                    half    <= 1'b1;
                    busy    <= 1'b0;
                    done    <= 1'b0;
                    cmpen   <= 1'b0;
                    eq_rate <= rate;
                    if (rate) code_high <= code_in;
                    else      code_low  <= code_in;
                end else begin
                    case (state)
                        SETTLE: begin
                            if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
                                state     <= TRIAL;
                                bit_index <= 3'd5;
                                code      <= MSB_TRIAL;
                                busy      <= 1'b1;
                                cmpen     <= 1'b1;
                            end else begin
                                count <= count + 1'b1;
                            end
                        end

                        TRIAL: state <= DECIDE;

                        DECIDE: begin
                            if (cmp) code[bit_index] <= 1'b0;
                            if (bit_index == 3'd0) begin
                                state <= STORE;
                                cmpen <= 1'b0;
                            end else begin
                                bit_index           <= bit_index - 1'b1;
                                code[bit_index - 1] <= 1'b1;
                                state               <= TRIAL;
                            end
                        end

                        // The search leaves the output between -2u and 0, so one more
                        // unit centres the residual on zero. It stays off during the
                        // search, where it would only add to the offset. eq_rate tells the
                        // two searches apart.
                        STORE: begin
                            half <= 1'b1;
                            if (!eq_rate) begin
                                code_low <= code;
                                eq_rate  <= 1'b1;
                                count    <= '0;
                                state    <= RATE_WAIT;
                            end else begin
                                code_high <= code;
                                if (!rate) code <= code_low;
                                eq_rate   <= rate;
                                busy      <= 1'b0;
                                done      <= 1'b1;
                                state     <= IDLE;
                            end
                        end

                        // The code and half of rate low stay on the DAC while eq settles.
                        RATE_WAIT: begin
                            if (count == COUNT_WIDTH'(RATE_SETTLE_CYCLES - 1)) begin
                                state     <= TRIAL;
                                bit_index <= 3'd5;
                                code      <= MSB_TRIAL;
                                half      <= 1'b0;
                                cmpen     <= 1'b1;
                            end else begin
                                count <= count + 1'b1;
                            end
                        end

                        // A start is served only here, so a search is never cut short.
                        // It repeats the sequence after reset.
                        IDLE: begin
                            if (start_pending || start_edge) begin
                                state         <= SETTLE;
                                count         <= '0;
                                code          <= '0;
                                half          <= 1'b0;
                                done          <= 1'b0;
                                eq_rate       <= 1'b0;
                                start_pending <= 1'b0;
                            end else begin
                                eq_rate <= rate;
                                code    <= rate ? code_high : code_low;
                            end
                        end

                        default: state <= SETTLE;
                    endcase
                end
            end
        end
    end

endmodule
