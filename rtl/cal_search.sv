// ==============================================================================
// cal_search.sv : offset-cancelling binary search of one calibration loop
// ==============================================================================

// A comparator reading of 1 asks for a higher code. The search runs once with
// the comparator inputs straight and once swapped, and the swapped readings
// are inverted, so the comparator offset moves the two halves apart by twice
// its size while their mean stays on the loop's own code. Each half is
// quantised, so halves twice the limit apart can read one code further.
module cal_search #(
    parameter int WIDTH          = 6,
    parameter int SETTLE_WORDS   = 64,
    parameter int STROBE_WORDS   = 1,
    parameter int RESOLVE_WORDS  = 2,
    parameter int TIMEOUT_WORDS  = 2560
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             word_tick,
    input  logic             start,
    input  logic             compare,
    input  logic [WIDTH-1:0] offset_limit,
    output logic             active,
    output logic             done,
    output logic             flagged,
    output logic             timeout,
    output logic             strobe,
    output logic             swap,
    output logic [WIDTH-1:0] trial,
    output logic [WIDTH-1:0] mean,
    output logic [WIDTH-1:0] half_straight,
    output logic [WIDTH-1:0] half_swapped
);

    localparam logic [WIDTH-1:0] MID_CODE = WIDTH'(1) << (WIDTH - 1);
    localparam logic [WIDTH-1:0] END_CODE = '1;
    localparam int               BITS     = $clog2(WIDTH);

    typedef enum logic [1:0] {IDLE, SETTLE, STROBE, RESOLVE} state_t;

    state_t          state;
    logic [15:0]     count;
    logic [15:0]     elapsed;
    logic [BITS-1:0] bit_index;

    // Decision on the current bit
    logic             raise;
    logic [WIDTH-1:0] bit_mask;
    logic [WIDTH-1:0] kept;
    logic [WIDTH-1:0] next_mask;

    assign raise     = compare ^ swap;
    assign bit_mask  = WIDTH'(1) << bit_index;
    assign kept      = raise ? trial : (trial & ~bit_mask);
    assign next_mask = bit_mask >> 1;

    // Mean and flag of a finished pair of halves
    logic [WIDTH-1:0] pair_mean;
    logic [WIDTH-1:0] difference;
    logic [WIDTH:0]   allowed;
    logic             pair_flag;

    assign pair_mean  = WIDTH'(({1'b0, half_straight} + {1'b0, kept} + 1'b1) >> 1);
    assign difference = (half_straight > kept) ? half_straight - kept : kept - half_straight;
    assign allowed    = {offset_limit, 1'b1};
    assign pair_flag  = (half_straight == '0) || (half_straight == END_CODE) ||
                        (kept == '0) || (kept == END_CODE) ||
                        ({1'b0, difference} > allowed);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            count         <= '0;
            elapsed       <= '0;
            bit_index     <= '0;
            active        <= 1'b0;
            done          <= 1'b0;
            flagged       <= 1'b0;
            timeout       <= 1'b0;
            strobe        <= 1'b0;
            swap          <= 1'b0;
            trial         <= MID_CODE;
            mean          <= MID_CODE;
            half_straight <= '0;
            half_swapped  <= '0;
        end else begin
            done <= 1'b0;

            if (start) begin
                // First attempt
                active    <= 1'b1;
                flagged   <= 1'b0;
                timeout   <= 1'b0;
                elapsed   <= '0;
                strobe    <= 1'b0;
                swap      <= 1'b0;
                bit_index <= BITS'(WIDTH - 1);
                trial     <= MID_CODE;
                count     <= 16'(SETTLE_WORDS - 1);
                state     <= SETTLE;
            end else if (active && word_tick && elapsed == 16'(TIMEOUT_WORDS - 1)) begin
                // Time-out keeps the mean of the last finished attempt
                active  <= 1'b0;
                done    <= 1'b1;
                timeout <= 1'b1;
                strobe  <= 1'b0;
                swap    <= 1'b0;
                state   <= IDLE;
            end else if (active && word_tick) begin
                elapsed <= elapsed + 16'd1;

                case (state)
                    SETTLE: begin
                        if (count == '0) begin
                            strobe <= 1'b1;
                            count  <= 16'(STROBE_WORDS - 1);
                            state  <= STROBE;
                        end else begin
                            count <= count - 16'd1;
                        end
                    end

                    STROBE: begin
                        if (count == '0) begin
                            strobe <= 1'b0;
                            count  <= 16'(RESOLVE_WORDS - 1);
                            state  <= RESOLVE;
                        end else begin
                            count <= count - 16'd1;
                        end
                    end

                    RESOLVE: begin
                        if (count != '0) begin
                            count <= count - 16'd1;
                        end else if (bit_index != '0) begin
                            bit_index <= bit_index - BITS'(1);
                            trial     <= kept | next_mask;
                            count     <= 16'(SETTLE_WORDS - 1);
                            state     <= SETTLE;
                        end else if (!swap) begin
                            // Straight half done, swapped half next
                            half_straight <= kept;
                            swap          <= 1'b1;
                            bit_index     <= BITS'(WIDTH - 1);
                            trial         <= MID_CODE;
                            count         <= 16'(SETTLE_WORDS - 1);
                            state         <= SETTLE;
                        end else begin
                            half_swapped <= kept;
                            mean         <= pair_mean;
                            flagged      <= pair_flag;
                            swap         <= 1'b0;
                            bit_index    <= BITS'(WIDTH - 1);
                            trial        <= MID_CODE;
                            count        <= 16'(SETTLE_WORDS - 1);

                            // A flagged pair is searched again until the time-out
                            if (pair_flag) begin
                                state <= SETTLE;
                            end else begin
                                active <= 1'b0;
                                done   <= 1'b1;
                                state  <= IDLE;
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
