// ==============================================================================
// reg_block.sv : registers, tap presets and direct code writes
// ==============================================================================

module reg_block #(
    parameter logic [3:0] TERM_RESET = 4'd8,
    parameter logic [5:0] DCC_RESET  = 6'd32
) (
    input  logic        clk,
    input  logic        rst_n,

    // Host port
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    // Loads from the sequencer
    input  logic        term_load,
    input  logic [3:0]  term_mean,
    input  logic        dcc_i_load,
    input  logic [5:0]  dcc_i_mean,
    input  logic        dcc_q_load,
    input  logic [5:0]  dcc_q_mean,
    input  logic        preset_load,

    // Status
    input  logic [9:0]  status,
    input  logic [7:0]  term_halves,
    input  logic [11:0] dcc_i_halves,
    input  logic [11:0] dcc_q_halves,

    // Settings
    output logic [24:0] tap_code,
    output logic [3:0]  term_code,
    output logic [5:0]  dcc_code_i,
    output logic [5:0]  dcc_code_q,
    output logic        prbs_enable,
    output logic [3:0]  term_offset_limit,
    output logic [5:0]  dcc_offset_limit,
    output logic        cmp_strobe_direct,
    output logic        cmp_swap_direct
);

    // --------------------------------------------------------------------------
    // Register map
    // --------------------------------------------------------------------------

    localparam logic [3:0] ADDR_CONTROL     = 4'h0;
    localparam logic [3:0] ADDR_STATUS      = 4'h1;
    localparam logic [3:0] ADDR_TERM        = 4'h2;
    localparam logic [3:0] ADDR_DCC         = 4'h3;
    localparam logic [3:0] ADDR_TAP_M1      = 4'h4;
    localparam logic [3:0] ADDR_TAP_MH      = 4'h5;
    localparam logic [3:0] ADDR_TAP_ZERO    = 4'h6;
    localparam logic [3:0] ADDR_TAP_PH      = 4'h7;
    localparam logic [3:0] ADDR_TAP_P1      = 4'h8;
    localparam logic [3:0] ADDR_OFFSET      = 4'h9;
    localparam logic [3:0] ADDR_COMPARE     = 4'hA;
    localparam logic [3:0] ADDR_TERM_HALVES = 4'hB;
    localparam logic [3:0] ADDR_DCC_I_HALVES = 4'hC;
    localparam logic [3:0] ADDR_DCC_Q_HALVES = 4'hD;

    // Reset values
    localparam logic [1:0] PRESET_RESET = 2'd2;

    // Offset limits in codes at the finest step of each DAC. The search
    // flags halves more than twice the limit plus one code apart. A 3 sigma
    // offset of one 3.5% trim step is 1.21 codes of the finest 2.9% step, so
    // halves 3 codes apart pass at a limit of 1. A 2% duty offset is 7.14
    // codes of the finest 0.28% step on the straight half. The duty sensor
    // reads the swapped half with about 12% less gain (blocks bench table,
    // typical), so the same offset moves that half 8.1 codes, and the halves
    // lie up to 15.2 codes apart, 16.2 once quantised: they pass at 8.
    localparam logic [3:0] TERM_OFFSET_RESET = 4'd1;
    localparam logic [5:0] DCC_OFFSET_RESET  = 6'd8;

    // --------------------------------------------------------------------------
    // Tap presets
    // --------------------------------------------------------------------------

    // Codes {sign, magnitude}, taps -1, -0.5, 0, +0.5 and +1 UI from bit 0 up.
    // They are the presets of the lane's code file, chosen as the widest
    // peak-distortion eyes of the analytic channel with its aggressor.
    function automatic logic [24:0] preset_codes(input logic [1:0] select);
        logic [24:0] codes;
        case (select)
            //                +1 UI  +0.5 UI  0      -0.5 UI  -1 UI
            2'd0:    codes = {5'h00, 5'h00, 5'h0F, 5'h00, 5'h00};   // no equalisation
            2'd1:    codes = {5'h1F, 5'h00, 5'h0F, 5'h00, 5'h1A};   // centre-first
            2'd2:    codes = {5'h1F, 5'h1B, 5'h0F, 5'h0F, 5'h19};   // centre-and-edge
            default: codes = {5'h00, 5'h1F, 5'h0F, 5'h15, 5'h00};   // edge-first
        endcase
        return codes;
    endfunction

    // --------------------------------------------------------------------------
    // Writable registers
    // --------------------------------------------------------------------------

    logic [1:0] preset_select;
    logic       write_control;
    logic       load_now;
    logic       unused_write_bits;

    assign unused_write_bits = ^{reg_wdata[15:14], reg_wdata[7:6]};

    assign write_control = reg_we && reg_addr == ADDR_CONTROL;
    assign load_now      = write_control && reg_wdata[3];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            preset_select     <= PRESET_RESET;
            prbs_enable       <= 1'b1;
            tap_code          <= '0;
            term_code         <= TERM_RESET;
            dcc_code_i        <= DCC_RESET;
            dcc_code_q        <= DCC_RESET;
            term_offset_limit <= TERM_OFFSET_RESET;
            dcc_offset_limit  <= DCC_OFFSET_RESET;
            cmp_strobe_direct <= 1'b0;
            cmp_swap_direct   <= 1'b0;
        end else begin
            // Host writes
            if (reg_we) begin
                case (reg_addr)
                    ADDR_CONTROL: begin
                        preset_select <= reg_wdata[1:0];
                        prbs_enable   <= reg_wdata[2];
                    end
                    ADDR_TERM: term_code <= reg_wdata[3:0];
                    ADDR_DCC: begin
                        dcc_code_i <= reg_wdata[5:0];
                        dcc_code_q <= reg_wdata[13:8];
                    end
                    ADDR_OFFSET: begin
                        term_offset_limit <= reg_wdata[3:0];
                        dcc_offset_limit  <= reg_wdata[13:8];
                    end
                    ADDR_COMPARE: begin
                        cmp_strobe_direct <= reg_wdata[0];
                        cmp_swap_direct   <= reg_wdata[1];
                    end
                    ADDR_TAP_M1:   tap_code[4:0]   <= reg_wdata[4:0];
                    ADDR_TAP_MH:   tap_code[9:5]   <= reg_wdata[4:0];
                    ADDR_TAP_ZERO: tap_code[14:10] <= reg_wdata[4:0];
                    ADDR_TAP_PH:   tap_code[19:15] <= reg_wdata[4:0];
                    ADDR_TAP_P1:   tap_code[24:20] <= reg_wdata[4:0];
                    default: ;
                endcase
            end

            // Sequencer loads take priority over a host write in the same cycle
            if (load_now)
                tap_code <= preset_codes(reg_wdata[1:0]);
            else if (preset_load)
                tap_code <= preset_codes(preset_select);
            if (term_load)
                term_code <= term_mean;
            if (dcc_i_load)
                dcc_code_i <= dcc_i_mean;
            if (dcc_q_load)
                dcc_code_q <= dcc_q_mean;
        end
    end

    // --------------------------------------------------------------------------
    // Read port, one cycle of latency
    // --------------------------------------------------------------------------

    // Padded views are formed outside the case, because Icarus makes a
    // process sensitive to a whole vector for each constant select in it.
    logic [15:0] read_value;
    logic [15:0] m1_read, mh_read, zero_read, ph_read, p1_read;
    logic [15:0] dcc_i_read, dcc_q_read;

    assign m1_read    = {11'd0, tap_code[4:0]};
    assign mh_read    = {11'd0, tap_code[9:5]};
    assign zero_read  = {11'd0, tap_code[14:10]};
    assign ph_read    = {11'd0, tap_code[19:15]};
    assign p1_read    = {11'd0, tap_code[24:20]};
    assign dcc_i_read = {2'd0, dcc_i_halves[11:6], 2'd0, dcc_i_halves[5:0]};
    assign dcc_q_read = {2'd0, dcc_q_halves[11:6], 2'd0, dcc_q_halves[5:0]};

    always_comb begin
        case (reg_addr)
            ADDR_CONTROL:      read_value = {13'd0, prbs_enable, preset_select};
            ADDR_STATUS:       read_value = {6'd0, status};
            ADDR_TERM:         read_value = {12'd0, term_code};
            ADDR_DCC:          read_value = {2'd0, dcc_code_q, 2'd0, dcc_code_i};
            ADDR_OFFSET:       read_value = {2'd0, dcc_offset_limit, 4'd0, term_offset_limit};
            ADDR_COMPARE:      read_value = {14'd0, cmp_swap_direct, cmp_strobe_direct};
            ADDR_TERM_HALVES:  read_value = {8'd0, term_halves};
            ADDR_DCC_I_HALVES: read_value = dcc_i_read;
            ADDR_DCC_Q_HALVES: read_value = dcc_q_read;
            ADDR_TAP_M1:       read_value = m1_read;
            ADDR_TAP_MH:       read_value = mh_read;
            ADDR_TAP_ZERO:     read_value = zero_read;
            ADDR_TAP_PH:       read_value = ph_read;
            ADDR_TAP_P1:       read_value = p1_read;
            default:           read_value = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= '0;
        else
            reg_rdata <= read_value;
    end

endmodule
