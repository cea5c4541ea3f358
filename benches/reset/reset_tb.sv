// ==============================================================================
// reset_tb.sv : unknown outputs of tx_logic through a whole bring-up
// ==============================================================================

module reset_tb;

    localparam int    OUTPUTS        = 12;
    localparam int    RESET_CYCLES   = 8;
    localparam int    CYCLE_LIMIT    = 12000;
    localparam int    AFTER_READY    = 200;
    localparam real   HALF_PERIOD_NS = 1.6;

    // Codes at which each behavioural comparator turns, and where the
    // searches must land
    localparam int    TERM_TURN      = 9;
    localparam int    DCC_I_TURN     = 27;
    localparam int    DCC_Q_TURN     = 38;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [63:0] tx_data = 64'h0;
    logic [3:0]  reg_addr = 4'h0;
    logic [15:0] reg_wdata = 16'h0;
    logic        reg_we = 1'b0;
    logic        term_cmp = 1'b0;
    logic        dcc_cmp_i = 1'b0;
    logic        dcc_cmp_q = 1'b0;

    wire         word_clk;
    wire  [31:0] ser_data;
    wire  [15:0] reg_rdata;
    wire  [24:0] tap_code;
    wire  [3:0]  term_code;
    wire  [5:0]  dcc_code_i;
    wire  [5:0]  dcc_code_q;
    wire         cmp_strobe;
    wire         cmp_swap;
    wire         ready;
    wire         term_timeout;
    wire         dcc_timeout;

    tx_logic dut (
        .clk, .rst_n, .word_clk, .tx_data, .ser_data,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .tap_code, .term_code, .dcc_code_i, .dcc_code_q, .cmp_strobe, .cmp_swap,
        .term_cmp, .dcc_cmp_i, .dcc_cmp_q,
        .ready, .term_timeout, .dcc_timeout
    );

    always #(HALF_PERIOD_NS) clk = ~clk;

    // ---------------------------------------------------------------------------
    // Behavioural comparators (testbench only)
    // ---------------------------------------------------------------------------

    // Each reads 1 below its turning code, asking for a higher code, and the
    // swap exchanges its inputs. The reading settles half a cycle after the
    // strobe rises, as a regenerating latch's would.
    always @(posedge cmp_strobe) begin
        #(HALF_PERIOD_NS);
        term_cmp  = (int'(term_code)  < TERM_TURN)  ^ cmp_swap;
        dcc_cmp_i = (int'(dcc_code_i) < DCC_I_TURN) ^ cmp_swap;
        dcc_cmp_q = (int'(dcc_code_q) < DCC_Q_TURN) ^ cmp_swap;
    end

    // ---------------------------------------------------------------------------
    // Output checks
    // ---------------------------------------------------------------------------

    bit seen [OUTPUTS];
    int unknown_outputs = 0;

    task automatic check(input int index, input string name, input logic [31:0] value);
        if ($isunknown(value) && !seen[index]) begin
            seen[index] = 1'b1;
            unknown_outputs++;
            $display("unknown output %s = %b at %0t ps", name, value, $time);
        end
    endtask

    task automatic check_all();
        check(0,  "word_clk",     {31'd0, word_clk});
        check(1,  "ser_data",     ser_data);
        check(2,  "reg_rdata",    {16'd0, reg_rdata});
        check(3,  "tap_code",     {7'd0, tap_code});
        check(4,  "term_code",    {28'd0, term_code});
        check(5,  "dcc_code_i",   {26'd0, dcc_code_i});
        check(6,  "dcc_code_q",   {26'd0, dcc_code_q});
        check(7,  "cmp_strobe",   {31'd0, cmp_strobe});
        check(8,  "cmp_swap",     {31'd0, cmp_swap});
        check(9,  "ready",        {31'd0, ready});
        check(10, "term_timeout", {31'd0, term_timeout});
        check(11, "dcc_timeout",  {31'd0, dcc_timeout});
    endtask

    // ---------------------------------------------------------------------------
    // Reset, then every cycle of the bring-up and after it
    // ---------------------------------------------------------------------------

    int cycles = 0;
    int ready_cycle = -1;

    // The reset is asserted by a falling edge after time zero, so the
    // asynchronous reset is exercised rather than only the clocked branch.
    initial begin
        #(HALF_PERIOD_NS / 2.0);
        rst_n = 1'b0;
        #0.1;
        check_all();

        repeat (RESET_CYCLES) @(negedge clk);
        check_all();
        rst_n = 1'b1;

        while (cycles < CYCLE_LIMIT && (ready_cycle < 0 || cycles < ready_cycle + AFTER_READY)) begin
            @(negedge clk);
            cycles++;
            check_all();
            if (ready === 1'b1 && ready_cycle < 0)
                ready_cycle = cycles;
        end

        // The sequence must have run through every loop to ready
        if (ready_cycle < 0 || term_timeout !== 1'b0 || dcc_timeout !== 1'b0 ||
            int'(term_code) != TERM_TURN - 1 || int'(dcc_code_i) != DCC_I_TURN - 1 ||
            int'(dcc_code_q) != DCC_Q_TURN - 1) begin
            $display("reset: bring-up did not finish: ready at cycle %0d, codes %0d %0d %0d, flags %b %b",
                     ready_cycle, term_code, dcc_code_i, dcc_code_q, term_timeout, dcc_timeout);
            $fatal(1, "reset: no whole bring-up");
        end

        $display("checked_cycles = %0d", cycles);
        $display("ready_word_clocks = %0d", ready_cycle / 2);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
