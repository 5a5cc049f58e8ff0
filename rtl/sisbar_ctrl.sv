// SISBAR test-mode controller

module sisbar_ctrl (
    input  logic       TCK,
    input  logic       TDI,
    input  logic       TLATCH,
    input  logic       RST_N,
    output logic [6:0] SEL,
    output logic [6:0] SELB,
    output logic       TDO
);

    localparam logic [2:0] CODE_E1    = 3'd1;
    localparam logic [2:0] CODE_E2    = 3'd2;
    localparam logic [2:0] CODE_VREFP = 3'd3;
    localparam logic [2:0] CODE_VREFN = 3'd4;
    localparam logic [2:0] CODE_RM    = 3'd5;

    logic [7:0] shift_word;
    // Bits [7:3] are reserved for a later trim and are held but never decoded.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0] control;
    /* verilator lint_on UNUSEDSIGNAL */
    logic       request;
    logic       acknowledge;
    logic       precharge_high;
    logic       precharge_low;
    logic [2:0] code;
    logic [4:0] channel;
    logic       loaded;
    logic       window_n;

    // Shift in LSB first while TLATCH is low
    always_ff @(posedge TCK or negedge RST_N) begin
        if (!RST_N)
            shift_word <= '0;
        else if (!TLATCH)
            shift_word <= {TDI, shift_word[7:1]};
    end

    assign TDO = shift_word[0];

    // Open a latch window on TLATCH rising
    // Every window starts unloaded, so a window without a TCK edge ends with no
    // channel rather than the previous one. TLATCH clocks this flop and its
    // output crosses to TCK unsynchronised, which is safe because the tester
    // gives the first TCK edge at least 200 ns after TLATCH rises.
    always_ff @(posedge TLATCH or negedge RST_N) begin
        if (!RST_N)
            request <= 1'b0;
        else
            request <= ~acknowledge;
    end

    assign loaded = (acknowledge == request);

    // Load the word on the first TCK edge of the window
    always_ff @(posedge TCK or negedge RST_N) begin
        if (!RST_N) begin
            control     <= '0;
            acknowledge <= 1'b0;
        end else if (TLATCH && !loaded) begin
            control     <= shift_word;
            acknowledge <= request;
        end
    end

    // Precharge only inside the window
    // Both flops are held cleared while TLATCH is low, which opens the precharge
    // switch at TLATCH falling without waiting for TCK.
    assign window_n = RST_N & TLATCH;

    always_ff @(posedge TCK or negedge window_n) begin
        if (!window_n) begin
            precharge_high <= 1'b0;
            precharge_low  <= 1'b0;
        end else if (!loaded) begin
            precharge_high <= (shift_word[2:0] == CODE_E1);
            precharge_low  <= (shift_word[2:0] == CODE_E2);
        end
    end

    // Decode the channel, held off while TLATCH is high
    // The make also waits for both precharge flops to clear, to keep a channel
    // and its precharge from overlapping at TLATCH falling.
    assign code = control[2:0];

    always_comb begin
        channel = '0;
        if (!TLATCH && loaded && !precharge_high && !precharge_low) begin
            case (code)
                CODE_E1:    channel[0] = 1'b1;
                CODE_E2:    channel[1] = 1'b1;
                CODE_VREFP: channel[2] = 1'b1;
                CODE_VREFN: channel[3] = 1'b1;
                CODE_RM:    channel[4] = 1'b1;
                default:    channel = '0;
            endcase
        end
    end

    assign SEL  = {precharge_high, precharge_low, channel};
    assign SELB = ~SEL;

endmodule
