// ==============================================================================
// bringup_seq.sv : bring-up sequencer of the transmitter
// ==============================================================================

module bringup_seq #(
    parameter int RESET_WORDS  = 16,
    parameter int PRESET_WORDS = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       word_tick,

    // Calibration loops
    output logic       term_start,
    input  logic       term_done,
    input  logic       term_timeout_in,
    output logic       dcc_i_start,
    input  logic       dcc_i_done,
    input  logic       dcc_i_timeout_in,
    output logic       dcc_q_start,
    input  logic       dcc_q_done,
    input  logic       dcc_q_timeout_in,

    // Register loads and data
    output logic       term_load,
    output logic       dcc_i_load,
    output logic       dcc_q_load,
    output logic       preset_load,
    output logic       data_enable,

    // Status
    output logic [2:0] step,
    output logic       ready,
    output logic       term_timeout,
    output logic       dcc_timeout
);

    typedef enum logic [2:0] {
        STEP_RESET  = 3'd0,
        STEP_TERM   = 3'd1,
        STEP_DCC_I  = 3'd2,
        STEP_DCC_Q  = 3'd3,
        STEP_PRESET = 3'd4,
        STEP_RUN    = 3'd5
    } step_t;

    step_t       state;
    logic [15:0] count;

    assign step = state;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= STEP_RESET;
            count        <= 16'(RESET_WORDS - 1);
            term_start   <= 1'b0;
            dcc_i_start  <= 1'b0;
            dcc_q_start  <= 1'b0;
            term_load    <= 1'b0;
            dcc_i_load   <= 1'b0;
            dcc_q_load   <= 1'b0;
            preset_load  <= 1'b0;
            data_enable  <= 1'b0;
            ready        <= 1'b0;
            term_timeout <= 1'b0;
            dcc_timeout  <= 1'b0;
        end else begin
            term_start  <= 1'b0;
            dcc_i_start <= 1'b0;
            dcc_q_start <= 1'b0;
            term_load   <= 1'b0;
            dcc_i_load  <= 1'b0;
            dcc_q_load  <= 1'b0;
            preset_load <= 1'b0;

            case (state)
                // Bias and clocks settle after reset
                STEP_RESET: begin
                    if (word_tick) begin
                        if (count == '0) begin
                            term_start <= 1'b1;
                            state      <= STEP_TERM;
                        end else begin
                            count <= count - 16'd1;
                        end
                    end
                end

                // Termination trim
                STEP_TERM: begin
                    if (term_done) begin
                        term_load    <= 1'b1;
                        term_timeout <= term_timeout_in;
                        dcc_i_start  <= 1'b1;
                        state        <= STEP_DCC_I;
                    end
                end

                // Duty-cycle correction, I then Q
                STEP_DCC_I: begin
                    if (dcc_i_done) begin
                        dcc_i_load  <= 1'b1;
                        dcc_timeout <= dcc_i_timeout_in;
                        dcc_q_start <= 1'b1;
                        state       <= STEP_DCC_Q;
                    end
                end

                STEP_DCC_Q: begin
                    if (dcc_q_done) begin
                        dcc_q_load  <= 1'b1;
                        dcc_timeout <= dcc_timeout | dcc_q_timeout_in;
                        preset_load <= 1'b1;
                        count       <= 16'(PRESET_WORDS - 1);
                        state       <= STEP_PRESET;
                    end
                end

                // Tap currents settle at the preset
                STEP_PRESET: begin
                    if (word_tick) begin
                        if (count == '0) begin
                            data_enable <= 1'b1;
                            ready       <= !term_timeout && !dcc_timeout;
                            state       <= STEP_RUN;
                        end else begin
                            count <= count - 16'd1;
                        end
                    end
                end

                STEP_RUN: ;

                default: state <= STEP_RESET;
            endcase
        end
    end

endmodule
