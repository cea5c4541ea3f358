// ==============================================================================
// gearbox.sv : 64-bit host word to 32-bit tree word
// ==============================================================================

// The host launches tx_data on the rising edge of word_clk, and the word is
// taken on the clk edge where word_clk falls, half a word period later.
module gearbox (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [63:0] tx_data,
    output logic        word_clk,
    output logic        word_tick,
    output logic [31:0] tree_word
);

    logic [31:0] upper;

    // Word clock at clk / 2
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            word_clk <= 1'b0;
        else
            word_clk <= ~word_clk;
    end

    assign word_tick = word_clk;

    // Lower half first, then the upper half
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            upper     <= '0;
            tree_word <= '0;
        end else if (word_clk) begin
            upper     <= tx_data[63:32];
            tree_word <= tx_data[31:0];
        end else begin
            tree_word <= upper;
        end
    end

endmodule
