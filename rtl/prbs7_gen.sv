// ==============================================================================
// prbs7_gen.sv : PRBS7 generator, x^7 + x^6 + 1, 32 bits a cycle
// ==============================================================================

// Bit 0 of the word is the earliest bit of the sequence. From the seed 0x7F
// the sequence begins 0000001 0000011, as in the lane bench's generator.
module prbs7_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    output logic [31:0] word
);

    localparam logic [6:0] SEED = 7'h7F;

    logic [6:0]  state;
    logic [6:0]  next_state;
    logic [31:0] next_word;

    // Thirty-two steps of the Fibonacci register
    function automatic logic [38:0] advance(input logic [6:0] start);
        logic [6:0]  shift;
        logic [31:0] bits;
        shift = start;
        bits  = '0;
        for (int k = 0; k < 32; k++) begin
            bits[k] = shift[6] ^ shift[5];
            shift   = {shift[5:0], bits[k]};
        end
        return {shift, bits};
    endfunction

    assign {next_state, next_word} = advance(state);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SEED;
            word  <= '0;
        end else if (enable) begin
            state <= next_state;
            word  <= next_word;
        end
    end

endmodule
