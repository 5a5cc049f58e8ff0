// SISBAR test-mode controller

module sisbar_ctrl (
    input  logic       TCK,
    input  logic       TDI,
    input  logic       TLATCH,
    input  logic       RST_N,
    input  logic       PD_IN,
    output logic [6:0] SEL,
    output logic [6:0] SELB,
    output logic [5:0] TRIM,
    output logic [5:0] TRIMB,
    output logic       PD,
    output logic       PDB,
    output logic       TDO
);

    localparam logic [2:0] CODE_E1    = 3'd1;
    localparam logic [2:0] CODE_E2    = 3'd2;
    localparam logic [2:0] CODE_VREFP = 3'd3;
    localparam logic [2:0] CODE_VREFN = 3'd4;
    localparam logic [2:0] CODE_RM    = 3'd5;

    localparam logic [7:0] UNLOCK_KEY = 8'h5A;
    localparam logic [5:0] TRIM_RESET = 6'd32;

    logic [7:0] shift_word;
    logic       register_word;
    logic       request;
    logic       acknowledge;
    logic       loaded;
    logic       channel_request;
    logic       channel_acknowledge;
    logic       channel_loaded;
    logic       key_loaded;
    logic       unlocked;
    logic       precharge_high;
    logic       precharge_low;
    logic [1:0] precharge_start;
    logic [1:0] precharge_end;
    logic [2:0] code;
    logic [4:0] channel;
    logic [5:0] trim_change;
    logic       channel_named;
    logic       channel_held;
    logic       unlock_held;

    // Shift in LSB first while TLATCH is low
    always_ff @(posedge TCK or negedge RST_N) begin
        if (!RST_N)
            shift_word <= '0;
        else if (!TLATCH)
            shift_word <= {TDI, shift_word[7:1]};
    end

    assign TDO = shift_word[0];

    // Tell register words from channel words
    // The shift register holds still from TLATCH rising to TLATCH falling, so the
    // word's type is known for the whole window without waiting for TCK.
    assign register_word = shift_word[7] | (shift_word == UNLOCK_KEY);

    // Open a latch window on TLATCH rising
    // TLATCH clocks this flop, the channel request and the unlock, and their
    // outputs cross to TCK unsynchronised, which is safe because the tester gives
    // the first TCK edge at least 200 ns after TLATCH rises.
    always_ff @(posedge TLATCH or negedge RST_N) begin
        if (!RST_N)
            request <= 1'b0;
        else
            request <= ~acknowledge;
    end

    assign loaded = (acknowledge == request);

    // Request a new channel on TLATCH rising, for channel words only
    // A channel word's window without a TCK edge ends with no channel rather
    // than the previous one. A register word leaves this flop alone, so the
    // channel stays made through its window and after it. The word's type comes
    // from the shift register, whose last edge is half a TCK period before
    // TLATCH rises at the least.
    always_ff @(posedge TLATCH or negedge RST_N) begin
        if (!RST_N)
            channel_request <= 1'b0;
        else if (!register_word)
            channel_request <= ~channel_acknowledge;
    end

    assign channel_loaded = (channel_acknowledge == channel_request);

    // Load the word on the first TCK edge of the window
    always_ff @(posedge TCK or negedge RST_N) begin
        if (!RST_N) begin
            acknowledge <= 1'b0;
            key_loaded  <= 1'b0;
        end else if (TLATCH && !loaded) begin
            acknowledge <= request;
            key_loaded  <= (shift_word == UNLOCK_KEY);
        end
    end

    // Load the channel from a channel word
    always_ff @(posedge TCK or negedge RST_N) begin
        if (!RST_N) begin
            code                <= '0;
            channel_named       <= 1'b0;
            channel_acknowledge <= 1'b0;
        end else if (TLATCH && !loaded && !register_word) begin
            code                <= shift_word[2:0];
            channel_named       <= (shift_word[2:0] >= CODE_E1) && (shift_word[2:0] <= CODE_RM);
            channel_acknowledge <= channel_request;
        end
    end

    // Unlock the trim for the window after the key
    // Only a loaded window counts, so a window without a TCK edge clears the
    // unlock as any other word does.
    always_ff @(posedge TLATCH or negedge RST_N) begin
        if (!RST_N)
            unlocked <= 1'b0;
        else
            unlocked <= loaded & key_loaded;
    end

    // Load the trim from a trim word in an unlocked window
    // The register holds the code's difference from the reset code, so every
    // flop resets to 0. A simulator that starts its flops at 0 with RST_N
    // already low sees no reset edge (Verilator in the d_cosim benches), and it
    // still starts at the reset code.
    always_ff @(posedge TCK or negedge RST_N) begin
        if (!RST_N)
            trim_change <= '0;
        else if (TLATCH && !loaded && shift_word[7] && unlocked)
            trim_change <= shift_word[5:0] ^ TRIM_RESET;
    end

    assign TRIM  = trim_change ^ TRIM_RESET;
    assign TRIMB = ~TRIM;

    // Precharge only inside the window of a channel word
    // Each precharge is the difference of a start flop, set apart from its end flop on the
    // loading edge, and an end flop that follows it at TLATCH falling, so the precharge stops
    // without waiting for TCK. RST_N is the only clear of all four, which leaves them defined
    // after any reset, whatever level TLATCH holds.
    always_ff @(posedge TCK or negedge RST_N) begin
        if (!RST_N)
            precharge_start <= '0;
        else if (TLATCH && !loaded && !register_word)
            precharge_start <= precharge_end ^ {shift_word[2:0] == CODE_E1, shift_word[2:0] == CODE_E2};
    end

    always_ff @(negedge TLATCH or negedge RST_N) begin
        if (!RST_N)
            precharge_end <= '0;
        else
            precharge_end <= precharge_start;
    end

    assign {precharge_high, precharge_low} = precharge_start ^ precharge_end;

    // Decode the channel, held off while a channel word's window is open
    // The make also waits for both precharges to end, to keep a channel
    // and its precharge from overlapping at TLATCH falling.
    always_comb begin
        channel = '0;
        if (!(TLATCH && !register_word) && channel_loaded && !precharge_high && !precharge_low) begin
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

    // Pass power-down through, masked in test mode and held off in reset
    // Each mask is a flag that changes only at a loading edge, gated by the window's own loaded
    // state or TLATCH, so PD cannot glitch at a break before make. A flag set by the last word to
    // load (a channel word naming a channel, or the key) masks PD between windows and through every
    // window up to its loading edge. A window without a TCK edge releases PD at TLATCH falling.
    assign channel_held = channel_named & (channel_loaded | TLATCH);
    assign unlock_held  = key_loaded & (loaded | TLATCH);

    assign PD  = RST_N & PD_IN & ~channel_held & ~unlock_held;
    assign PDB = ~PD;

endmodule
