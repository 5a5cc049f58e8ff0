// Test-mode controller testbench

`timescale 1ns / 1ps

module ctrl_tb;

    // Datasheet timing limits
    localparam realtime TCK_HALF       = 50ns;
    localparam realtime FIRST_EDGE_MIN = 200ns;
    localparam realtime AFTER_EDGE_MIN = 500ns;
    localparam realtime LATCH_HIGH_MIN = 1000ns;
    localparam realtime RESET_HOLD     = 100ns;

    localparam int MESSAGE_LIMIT = 40;

    // Register words
    localparam logic [7:0] UNLOCK_KEY = 8'h5A;
    localparam logic [5:0] TRIM_RESET = 6'd32;

    logic       TCK    = 1'b0;
    logic       TDI    = 1'b0;
    logic       TLATCH = 1'b0;
    logic       RST_N  = 1'b0;
    logic       PD_IN  = 1'b0;
    logic [6:0] SEL;
    logic [6:0] SELB;
    logic [5:0] TRIM;
    logic [5:0] TRIMB;
    logic       PD;
    logic       PDB;
    logic       TDO;

    sisbar_ctrl dut (
        .TCK    (TCK),
        .TDI    (TDI),
        .TLATCH (TLATCH),
        .RST_N  (RST_N),
        .PD_IN  (PD_IN),
        .SEL    (SEL),
        .SELB   (SELB),
        .TRIM   (TRIM),
        .TRIMB  (TRIMB),
        .PD     (PD),
        .PDB    (PDB),
        .TDO    (TDO)
    );

    int failures;
    int checks;

    // Count and report one check
    function automatic void check(input bit passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            if (failures <= MESSAGE_LIMIT)
                $display("FAIL at %0t: %s (SEL %b, SELB %b, TRIM %b, TRIMB %b, TDO %b, PD %b, PDB %b, TLATCH %b, RST_N %b, PD_IN %b)",
                         $realtime, what, SEL, SELB, TRIM, TRIMB, TDO, PD, PDB, TLATCH, RST_N, PD_IN);
            else if (failures == MESSAGE_LIMIT + 1)
                $display("further failure messages suppressed");
        end
    endfunction

    // Protocol model

    localparam logic [2:0] NONE  = 3'd0;
    localparam logic [2:0] E1    = 3'd1;
    localparam logic [2:0] E2    = 3'd2;
    localparam logic [2:0] VREFP = 3'd3;
    localparam logic [2:0] VREFN = 3'd4;
    localparam logic [2:0] RM    = 3'd5;

    localparam int PRL_BIT = 5;
    localparam int PRH_BIT = 6;

    logic [7:0] model_shift;
    logic [2:0] model_code;
    bit         model_reset;
    bit         model_latch;
    bit         model_window;
    bit         model_loaded;
    bit         model_register;
    bit         model_unlocked;
    bit         model_key_window;
    bit         model_channel_named;
    bit         model_key_loaded;
    logic [6:0] model_sel;
    logic [5:0] model_trim;

    // The key and every word with bit 7 set write a register, not the channel
    function automatic bit is_register(input logic [7:0] word);
        return word[7] || word == UNLOCK_KEY;
    endfunction

    function automatic logic [6:0] channel_select(input logic [2:0] code);
        case (code)
            E1:      return 7'b000_0001;
            E2:      return 7'b000_0010;
            VREFP:   return 7'b000_0100;
            VREFN:   return 7'b000_1000;
            RM:      return 7'b001_0000;
            default: return 7'b000_0000;
        endcase
    endfunction

    function automatic logic [6:0] precharge_select(input logic [2:0] code);
        case (code)
            E1:      return 7'b100_0000;
            E2:      return 7'b010_0000;
            default: return 7'b000_0000;
        endcase
    endfunction

    function automatic string code_name(input logic [2:0] code);
        case (code)
            E1:      return "E1";
            E2:      return "E2";
            VREFP:   return "VREFP";
            VREFN:   return "VREFN";
            RM:      return "RM";
            default: return $sformatf("none (%0d)", code);
        endcase
    endfunction

    // Reset clears the word, the code, every select and the unlock, sets the
    // trim to its reset code, and closes any window
    function automatic void model_reset_assert();
        model_reset      = 1'b1;
        model_shift      = '0;
        model_code       = NONE;
        model_window     = 1'b0;
        model_loaded     = 1'b0;
        model_register   = 1'b0;
        model_unlocked   = 1'b0;
        model_key_window = 1'b0;
        model_channel_named = 1'b0;
        model_key_loaded    = 1'b0;
        model_sel        = '0;
        model_trim       = TRIM_RESET;
    endfunction

    function automatic void model_reset_release();
        model_reset = 1'b0;
    endfunction

    // A TCK rising edge shifts while TLATCH is low and loads once per window
    // A trim word loads only in the window right after the one that loaded the key.
    function automatic void model_clock(input logic data);
        if (model_reset)
            return;
        if (!model_latch) begin
            model_shift = {data, model_shift[7:1]};
        end else if (model_window && !model_loaded) begin
            model_loaded = 1'b1;
            model_key_loaded = (model_shift == UNLOCK_KEY);
            if (!model_register) begin
                model_code = model_shift[2:0];
                model_sel  = precharge_select(model_code);
                model_channel_named = (channel_select(model_code) != 0);
            end else if (model_shift == UNLOCK_KEY) begin
                model_key_window = 1'b1;
            end else if (model_unlocked) begin
                model_trim = model_shift[5:0];
            end
        end
    endfunction

    // TLATCH rising opens a window, and breaks every channel for a channel word
    function automatic void model_latch_rise();
        model_latch = 1'b1;
        if (model_reset)
            return;
        model_window     = 1'b1;
        model_loaded     = 1'b0;
        model_register   = is_register(model_shift);
        model_unlocked   = model_key_window;
        model_key_window = 1'b0;
        if (!model_register)
            model_sel = '0;
    endfunction

    // TLATCH falling ends the precharge and makes the loaded channel
    // A channel word's window without a TCK edge leaves no channel, and a
    // register word's window leaves the channel as it was.
    function automatic void model_latch_fall();
        model_latch = 1'b0;
        if (model_reset)
            return;
        if (model_window && !model_register) begin
            if (!model_loaded)
                model_code = NONE;
            model_sel = channel_select(model_code);
        end
        model_window = 1'b0;
    endfunction

    // PD follows PD_IN outside reset and test mode
    // The channel word that loaded last, if it named a channel, masks PD while its channel is
    // made and through every window up to that window's loading edge. The key does the same from
    // its own loading edge, and between windows it masks PD only until the next window opens.
    function automatic logic model_pd();
        bit channel_held;
        bit unlock_held;
        if (model_reset)
            return 1'b0;
        channel_held = model_latch ? model_channel_named : (channel_select(model_code) != 0);
        unlock_held  = model_latch ? model_key_loaded : model_key_window;
        return (PD_IN === 1'b1) && !channel_held && !unlock_held;
    endfunction

    // Name the protocol state for the coverage of PD_IN toggles
    function automatic string pd_state();
        if (model_reset)
            return "reset";
        if (!model_latch) begin
            if (channel_select(model_code) != 0)
                return "channel made";
            if (model_key_window)
                return "key loaded, between windows";
            return "idle";
        end
        if (!model_window)
            return "window opened in reset";
        if (!model_loaded) begin
            if (!model_register)
                return "channel word's window before its edge";
            if (model_unlocked)
                return "unlocked window before its edge";
            return "register word's window before its edge";
        end
        if (!model_register)
            return (model_sel[6:5] != 0) ? "precharge" : "channel word's window after its edge";
        if (model_key_window)
            return "key's window after its edge";
        if (model_unlocked)
            return "unlocked window after its edge";
        return "register word's window after its edge";
    endfunction

    localparam int PD_STATES = 12;
    string pd_states [PD_STATES] = '{
        "reset", "idle", "channel made", "key loaded, between windows",
        "channel word's window before its edge", "precharge", "channel word's window after its edge",
        "register word's window before its edge", "key's window after its edge",
        "unlocked window before its edge", "unlocked window after its edge",
        "register word's window after its edge"
    };
    int pd_toggles [string];

    realtime pd_in_moved = -1ns;

    // Count PD_IN toggles by state and new level
    always @(PD_IN)
        pd_toggles[$sformatf("%s, PD_IN %b", pd_state(), PD_IN)]++;

    // Toggle PD_IN at scattered times while pd_random is set
    // A local xorshift keeps the $urandom sequence of the random protocol steps as it was.
    bit pd_random = 1'b0;
    initial begin
        int unsigned state;
        state = 32'h2545_f491;
        forever begin
            state ^= state << 13;
            state ^= state >> 17;
            state ^= state << 5;
            #(realtime'(20 + state % 380) * 1ns);
            if (pd_random) begin
                pd_in_moved = $realtime;
                PD_IN = ~PD_IN;
            end
        end
    end

    logic [4:0] last_channel   = '0;
    bit         break_seen     = 1'b0;
    int         select_changes = 0;

    // Count every change of the selects, glitches included
    always @(SEL or SELB)
        select_changes++;

    // Check the rules that SEL holds on its own, at every change
    always @(SEL) begin
        check($countones(SEL[4:0]) <= 1, "two channels on together");
        check(!(SEL[PRH_BIT] && SEL[PRL_BIT]), "PRH and PRL on together");
        check(!((SEL[PRH_BIT] || SEL[PRL_BIT]) && SEL[4:0] != 0),
              "precharge on together with a channel");
    end

    // Check every output against the model once each change has settled
    // The check waits 1 ps so that the controller's zero-delay logic and the
    // model have both taken the event. No stimulus edge is closer than 1 ns
    // to another, so no change is missed.
    initial begin
        forever begin
            @(SEL or SELB or TRIM or TRIMB or TDO or PD or PDB or TLATCH or RST_N or TCK or TDI or PD_IN);
            #1ps;
            check_settled();
        end
    end

    function automatic void check_settled();
        logic [4:0] channel;
        channel = SEL[4:0];

        check(SELB === ~SEL, "SELB is not the complement of SEL");
        check(SEL === model_sel,
              $sformatf("SEL differs from the model's %b", model_sel));
        check(TRIMB === ~TRIM, "TRIMB is not the complement of TRIM");
        check(TRIM === model_trim,
              $sformatf("TRIM differs from the model's %0d", model_trim));
        check(TDO === model_shift[0],
              $sformatf("TDO differs from the model's %b", model_shift[0]));
        check(PDB === ~PD, "PDB is not the complement of PD");

        // Skip PD if PD_IN moves in this very step, since PD may not have followed yet
        // The scattered PD_IN toggles can land 1 ps after another edge. The toggle's own
        // check comes 1 ps later.
        if (pd_in_moved != $realtime)
            check(PD === model_pd(), $sformatf("PD differs from the model's %b", model_pd()));

        // Precharge
        if (SEL[PRH_BIT]) begin
            check(TLATCH === 1'b1, "PRH on outside the TLATCH window");
            check(!model_register, "PRH on in a register word's window");
            check(model_loaded && model_code == E1,
                  $sformatf("PRH on before %s", code_name(model_code)));
        end
        if (SEL[PRL_BIT]) begin
            check(TLATCH === 1'b1, "PRL on outside the TLATCH window");
            check(!model_register, "PRL on in a register word's window");
            check(model_loaded && model_code == E2,
                  $sformatf("PRL on before %s", code_name(model_code)));
        end

        // Break before make
        if (TLATCH === 1'b1 && !model_register) begin
            check(channel == 0, "channel on inside a channel word's window");
            if (channel == 0)
                break_seen = 1'b1;
        end
        if (channel != 0 && channel != last_channel) begin
            check(last_channel == 0, "channel changed without a break");
            check(break_seen, "channel made without a TLATCH window since the last one");
            check(TLATCH === 1'b0, "channel made while TLATCH is high");
            break_seen = 1'b0;
        end
        last_channel = channel;
    endfunction

    realtime tck_half = TCK_HALF;

    // Offsets of PD_IN from TLATCH, and the words latched with them
    realtime    pd_latch_offsets [3] = '{-1ns, 0ns, 1ns};
    logic [7:0] pd_latch_words [7] = '{8'(E1), 8'(VREFP), 8'(E2), 8'(NONE), UNLOCK_KEY,
                                       8'h80 | 8'd27, 8'(RM)};

    // Shift one bit, with TDI set at the falling TCK edge
    task automatic shift_bit(input logic data);
        TDI = data;
        #(tck_half);
        TCK = 1'b1;
        model_clock(data);
        #(tck_half);
        TCK = 1'b0;
    endtask

    task automatic shift_bits(input logic [15:0] bits, input int count);
        for (int i = 0; i < count; i++)
            shift_bit(bits[i]);
    endtask

    // Raise TLATCH, give TCK pulses, lower TLATCH
    // The first edge comes first_edge after TLATCH rises. TLATCH stays high
    // for at least 1 us and at least 500 ns after the first edge, so the
    // defaults sit exactly on the datasheet's minimums.
    task automatic latch(input int pulses = 2,
                         input realtime first_edge = FIRST_EDGE_MIN,
                         input realtime extra_high = 0ns);
        realtime rise_time;
        realtime first_time;
        realtime fall_time;

        TLATCH = 1'b1;
        model_latch_rise();
        rise_time = $realtime;

        if (pulses > 0) begin
            #(first_edge);
            first_time = $realtime;
            for (int i = 0; i < pulses; i++) begin
                TCK = 1'b1;
                model_clock(TDI);
                #(tck_half);
                TCK = 1'b0;
                check_precharge_in_window();
                #(tck_half);
            end
            fall_time = first_time + AFTER_EDGE_MIN;
            if (fall_time < rise_time + LATCH_HIGH_MIN)
                fall_time = rise_time + LATCH_HIGH_MIN;
        end else begin
            fall_time = rise_time + LATCH_HIGH_MIN;
        end
        fall_time += extra_high;

        if ($realtime < fall_time)
            #(fall_time - $realtime);
        TLATCH = 1'b0;
        model_latch_fall();
    endtask

    // Check the selects after the first edge of a window
    // A channel word's window precharges before E1 and E2 with every channel
    // off, and a register word's window keeps the channel that was made.
    function automatic void check_precharge_in_window();
        bit channel_window;
        channel_window = !model_register;
        check(SEL[PRH_BIT] === (channel_window && model_code == E1),
              $sformatf("PRH is %b in the window before %s", SEL[PRH_BIT], code_name(model_code)));
        check(SEL[PRL_BIT] === (channel_window && model_code == E2),
              $sformatf("PRL is %b in the window before %s", SEL[PRL_BIT], code_name(model_code)));
        if (channel_window)
            check(SEL[4:0] == 0, "channel on in the window");
        else
            check(SEL[4:0] === channel_select(model_code)[4:0],
                  $sformatf("channel %s not held in a register word's window", code_name(model_code)));
    endfunction

    // Check the channel after a make
    task automatic expect_channel(input logic [2:0] code, input string step);
        #(tck_half);
        check(SEL === channel_select(code),
              $sformatf("%s: SEL %b after the make, expected %s", step, SEL, code_name(code)));
    endtask

    // Check the trim and its complement
    function automatic void expect_trim(input logic [5:0] code, input string step);
        check(TRIM === code && TRIMB === ~code,
              $sformatf("%s: TRIM %0d, TRIMB %b, expected %0d", step, TRIM, TRIMB, code));
    endfunction

    // Check PD and PDB after a nanosecond to settle
    task automatic expect_pd(input logic level, input string step);
        #1ns;
        check(PD === level && PDB === ~level,
              $sformatf("%s: PD %b, PDB %b, expected PD %b", step, PD, PDB, level));
    endtask

    // Toggle PD_IN at TLATCH rising and falling, offset by a given time
    // The latch task that follows raises TLATCH 2 ns from now and, with its default timing,
    // lowers it LATCH_HIGH_MIN later.
    task automatic pd_edges_at_latch(input realtime offset);
        fork
            begin
                #(2ns + offset);
                PD_IN = ~PD_IN;
                #(LATCH_HIGH_MIN);
                PD_IN = ~PD_IN;
            end
        join_none
        #2ns;
    endtask

    // Shift a word, latch it with two pulses, and check the make
    // A register word keeps the channel that was made before it.
    task automatic program_word(input logic [7:0] word,
                           input realtime first_edge = FIRST_EDGE_MIN,
                           input int pulses = 2);
        logic [2:0] expected;
        expected = is_register(word) ? model_code : word[2:0];
        shift_bits({8'h00, word}, 8);
        latch(pulses, first_edge);
        expect_channel(expected, $sformatf("word %b", word));
    endtask

    // Write a trim code: the key, then the trim word
    task automatic write_trim(input logic [5:0] code, input logic reserved = 1'b0,
                              input realtime first_edge = FIRST_EDGE_MIN,
                              input int pulses = 2);
        program_word(UNLOCK_KEY, first_edge, pulses);
        program_word({1'b1, reserved, code}, first_edge, pulses);
    endtask

    // Give one TCK pulse
    task automatic tck_pulse();
        TCK = 1'b1;
        model_clock(TDI);
        #(tck_half);
        TCK = 1'b0;
        #(tck_half);
    endtask

    // Shift a word, raise TLATCH and give the window's first TCK edge
    task automatic open_window(input logic [7:0] word);
        shift_bits({8'h00, word}, 8);
        TLATCH = 1'b1;
        model_latch_rise();
        #(FIRST_EDGE_MIN);
        tck_pulse();
    endtask

    task automatic close_window();
        #(LATCH_HIGH_MIN);
        TLATCH = 1'b0;
        model_latch_fall();
    endtask

    task automatic assert_reset();
        RST_N = 1'b0;
        model_reset_assert();
        #(RESET_HOLD);
        check(SEL === '0 && SELB === '1 && TDO === 1'b0, "outputs not cleared by reset");
        expect_trim(TRIM_RESET, "reset");
    endtask

    task automatic release_reset();
        RST_N = 1'b1;
        model_reset_release();
    endtask

    task automatic reset_pulse();
        assert_reset();
        release_reset();
        #(tck_half);
    endtask

    task automatic progress(input string step);
        $display("%-42s done at %0t, %0d checks, %0d failures so far",
                 step, $realtime, checks, failures);
    endtask

    initial begin
        logic [7:0] word;

        $timeformat(-9, 1, " ns", 0);
        failures = 0;
        checks   = 0;
        model_latch = 1'b0;
        model_reset_assert();
        $display("ctrl_tb: sisbar_ctrl against the protocol model, TCK at 10 MHz");

        // Power-up reset, with PD_IN raised halfway through it
        #(RESET_HOLD / 2);
        PD_IN = 1'b1;
        #(RESET_HOLD / 2);
        check(SEL === '0 && SELB === '1 && TDO === 1'b0, "outputs not cleared at power-up");
        expect_trim(TRIM_RESET, "power-up");
        expect_pd(1'b0, "power-up reset with PD_IN high");
        RST_N = 1'b1;
        model_reset_release();
        expect_pd(1'b1, "power-up reset released with PD_IN high");
        PD_IN = 1'b0;
        #(tck_half);
        progress("power-up reset");

        // Power-down outside test mode, and held off by reset
        PD_IN = 1'b1;
        expect_pd(1'b1, "PD_IN high with no channel");
        PD_IN = 1'b0;
        expect_pd(1'b0, "PD_IN low with no channel");
        PD_IN = 1'b1;
        assert_reset();
        expect_pd(1'b0, "reset with PD_IN high");
        PD_IN = 1'b0;
        #(tck_half);
        PD_IN = 1'b1;
        expect_pd(1'b0, "PD_IN toggled in reset");
        release_reset();
        expect_pd(1'b1, "reset released with PD_IN high");
        progress("power-down outside test mode");

        // Each channel masks PD from its loading edge until a word without a channel loads
        for (int code = 1; code < 6; code++) begin
            string name;
            name = code_name(3'(code));
            PD_IN = 1'b1;
            shift_bits(16'(code), 8);
            TLATCH = 1'b1;
            model_latch_rise();
            #(FIRST_EDGE_MIN / 2);
            expect_pd(1'b1, $sformatf("%s's window before its loading edge", name));
            #(FIRST_EDGE_MIN / 2);
            tck_pulse();
            expect_pd(1'b0, $sformatf("%s's window after its loading edge", name));
            close_window();
            expect_channel(3'(code), "channel made with PD_IN high");
            expect_pd(1'b0, $sformatf("%s made", name));
            PD_IN = 1'b0;
            expect_pd(1'b0, $sformatf("PD_IN low while %s is made", name));
            PD_IN = 1'b1;
            expect_pd(1'b0, $sformatf("PD_IN high again while %s is made", name));

            // a register word leaves the mask alone
            program_word(8'h80 | 8'd3);
            expect_pd(1'b0, $sformatf("locked trim word while %s is made", name));

            // break with a word that names no channel
            shift_bits(16'(NONE), 8);
            TLATCH = 1'b1;
            model_latch_rise();
            #(FIRST_EDGE_MIN / 2);
            expect_pd(1'b0, $sformatf("window breaking %s, before its loading edge", name));
            #(FIRST_EDGE_MIN / 2);
            tck_pulse();
            expect_pd(1'b1, $sformatf("window breaking %s, after its loading edge", name));
            close_window();
            expect_channel(NONE, "channel broken with PD_IN high");
            expect_pd(1'b1, $sformatf("%s broken", name));
        end

        // A channel word's window without a TCK edge ends the mask at TLATCH falling
        // The next window is masked up to its loading edge, because the last word to load named
        // a channel.
        program_word(8'(VREFP));
        expect_pd(1'b0, "VREFP made before an empty window");
        shift_bits(16'(E1), 8);
        TLATCH = 1'b1;
        model_latch_rise();
        #(LATCH_HIGH_MIN / 2);
        expect_pd(1'b0, "channel word's window without a TCK edge");
        #(LATCH_HIGH_MIN / 2);
        TLATCH = 1'b0;
        model_latch_fall();
        expect_pd(1'b1, "after a channel word's window without a TCK edge");
        expect_channel(NONE, "empty window with PD_IN high");
        shift_bits(16'(NONE), 8);
        TLATCH = 1'b1;
        model_latch_rise();
        #(FIRST_EDGE_MIN / 2);
        expect_pd(1'b0, "window after an empty one, before its loading edge");
        #(FIRST_EDGE_MIN / 2);
        tck_pulse();
        expect_pd(1'b1, "window after an empty one, after its loading edge");
        close_window();
        expect_pd(1'b1, "no channel after an empty window");
        progress("power-down masked by a made channel");

        // The key masks PD from its loading edge to the loading edge of the next window
        for (int pass = 0; pass < 2; pass++) begin
            logic [5:0] trim_code;
            trim_code = (pass == 1) ? 6'd45 : 6'd19;
            shift_bits({8'h00, UNLOCK_KEY}, 8);
            TLATCH = 1'b1;
            model_latch_rise();
            #(FIRST_EDGE_MIN / 2);
            expect_pd(1'b1, "key's window before its loading edge");
            #(FIRST_EDGE_MIN / 2);
            tck_pulse();
            expect_pd(1'b0, "key's window after its loading edge");
            close_window();
            expect_pd(1'b0, "between the key and the trim word");
            PD_IN = 1'b0;
            expect_pd(1'b0, "PD_IN low between the key and the trim word");
            PD_IN = 1'b1;
            expect_pd(1'b0, "PD_IN high again between the key and the trim word");

            // the second pass sends the key twice, which keeps the window open
            if (pass == 1) begin
                program_word(UNLOCK_KEY);
                expect_pd(1'b0, "second key");
            end

            shift_bits({8'h00, 8'h80 | 8'(trim_code)}, 8);
            TLATCH = 1'b1;
            model_latch_rise();
            #(FIRST_EDGE_MIN / 2);
            expect_pd(1'b0, "unlocked window before its loading edge");
            #(FIRST_EDGE_MIN / 2);
            tck_pulse();
            expect_trim(trim_code, "trim word loaded with PD_IN high");
            expect_pd(1'b1, "unlocked window after the trim word loads");
            close_window();
            expect_pd(1'b1, "unlock window closed");
        end

        // The key, then an unlocked window without a TCK edge
        program_word(UNLOCK_KEY);
        expect_pd(1'b0, "key before an empty unlocked window");
        shift_bits({8'h00, 8'h80 | 8'd50}, 8);
        TLATCH = 1'b1;
        model_latch_rise();
        #(LATCH_HIGH_MIN / 2);
        expect_pd(1'b0, "unlocked window without a TCK edge");
        #(LATCH_HIGH_MIN / 2);
        TLATCH = 1'b0;
        model_latch_fall();
        expect_pd(1'b1, "after an unlocked window without a TCK edge");
        program_word(8'h80 | 8'd50);
        expect_trim(6'd45, "trim word after an empty unlocked window");
        expect_pd(1'b1, "trim word after an empty unlocked window");

        // The key followed by a channel word, and the key while a channel is made
        program_word(UNLOCK_KEY);
        program_word(8'(NONE));
        expect_pd(1'b1, "channel word without a channel after the key");
        program_word(8'(E2));
        write_trim(6'd22);
        expect_trim(6'd22, "trim written while E2 is made");
        expect_pd(1'b0, "trim written while E2 is made");
        program_word(8'(NONE));
        expect_pd(1'b1, "E2 broken after a trim write");
        PD_IN = 1'b0;
        write_trim(TRIM_RESET);
        progress("power-down masked by the unlock");

        // PD_IN changing 1 ns before TLATCH, in the same time step, and 1 ns after
        // Every word kind is latched with PD_IN starting low and starting high, so PD_IN rises and
        // falls at both TLATCH edges.
        foreach (pd_latch_offsets[offset]) begin
            foreach (pd_latch_words[index]) begin
                logic [7:0] latch_word;
                latch_word = pd_latch_words[index];
                for (int level = 0; level < 2; level++) begin
                    PD_IN = 1'(level);
                    shift_bits({8'h00, latch_word}, 8);
                    pd_edges_at_latch(pd_latch_offsets[offset]);
                    latch();
                    expect_channel(is_register(latch_word) ? model_code : latch_word[2:0],
                                   $sformatf("word %b with PD_IN moving at TLATCH", latch_word));
                end
            end
        end
        PD_IN = 1'b0;
        write_trim(TRIM_RESET);
        program_word(8'(NONE));
        progress("PD_IN moving with TLATCH");

        // Toggle PD_IN at scattered times from here on
        pd_random = 1'b1;

        // Every code in turn
        for (int code = 0; code < 8; code++)
            program_word(8'(code));
        progress("codes 0 to 7");

        // Every ordered pair of codes
        for (int first = 0; first < 8; first++)
            for (int second = 0; second < 8; second++)
                if (second != first) begin
                    program_word(8'(first));
                    program_word(8'(second));
                end
        progress("ordered pairs of codes");

        // Every word, reserved bits included
        for (int value = 0; value < 256; value++)
            program_word(8'(value));
        progress("all 256 words");

        // First edge at 500 ns, so TLATCH falls 500 ns after it and 1 us after rising
        for (int code = 0; code < 8; code++) begin
            program_word({5'b00101, 3'(code)}, AFTER_EDGE_MIN);
            write_trim({3'b101, 3'(code)}, 1'b0, AFTER_EDGE_MIN);
            expect_trim({3'b101, 3'(code)}, "trim with the first edge at 500 ns");
        end
        write_trim(TRIM_RESET);
        progress("first edge 500 ns after TLATCH");

        // One pulse and five pulses in the window
        // Later edges in the window must neither shift nor load again.
        for (int code = 0; code < 8; code++) begin
            program_word(8'(code), FIRST_EDGE_MIN, 1);
            program_word(8'(7 - code), FIRST_EDGE_MIN, 5);
            write_trim(6'(code * 7), 1'b0, FIRST_EDGE_MIN, 1);
            expect_trim(6'(code * 7), "trim with one pulse");
            write_trim(6'(code * 5 + 9), 1'b0, FIRST_EDGE_MIN, 5);
            expect_trim(6'(code * 5 + 9), "trim with five pulses");
        end
        write_trim(TRIM_RESET);
        progress("one and five pulses in the window");

        // Window without a TCK edge leaves no channel
        for (int code = 1; code < 6; code++) begin
            program_word(8'(code));
            shift_bits(16'(code % 5 + 1), 8);
            latch(0);
            expect_channel(NONE, "window without TCK");
            latch(2);
            expect_channel(3'(code % 5 + 1), "window after the empty one");
        end
        program_word(8'(E1));
        latch(0);
        latch(0);
        expect_channel(NONE, "two empty windows");
        progress("windows without a TCK edge");

        // TLATCH raised while TCK is low, away from its falling edge
        for (int code = 0; code < 8; code++) begin
            shift_bits(16'(code), 8);
            #(tck_half + 17ns);
            latch();
            expect_channel(3'(code), "TLATCH raised while TCK is low");
        end
        progress("TLATCH raised away from a TCK edge");

        // Longer words keep the last 8 bits
        shift_bits(16'b0000_0010_1011_1100, 12);
        latch();
        expect_channel(VREFP, "12-bit word");
        shift_bits(16'b0111_1100_0000_0101, 16);
        latch();
        expect_channel(VREFN, "16-bit word");
        shift_bits({4'b0000, UNLOCK_KEY, 4'b1111}, 12);
        latch();
        shift_bits(16'b1001_1011_0101_1010, 16);
        latch();
        expect_channel(VREFN, "key and trim words of 12 and 16 bits");
        expect_trim(6'd27, "trim word of 16 bits after a key of 12");
        write_trim(TRIM_RESET);
        progress("words longer than 8 bits");

        // Reset in the middle of a shift
        // The bits shifted before the reset code VREFP, so a shift register
        // that survived reset would show VREFP after four more bits.
        write_trim(6'd3);
        program_word(8'(RM));
        shift_bits(16'b011, 3);
        TDI = 1'b1;
        #(tck_half);
        TCK = 1'b1;
        model_clock(TDI);
        #(tck_half / 2);
        reset_pulse();
        TCK = 1'b0;
        shift_bits(16'b0110, 4);
        latch();
        expect_channel(NONE, "four bits after a reset in a shift");
        program_word(8'(RM));
        progress("reset in the middle of a shift");

        // Reset with a channel on, and reset with the precharge on
        program_word(8'(VREFN));
        reset_pulse();
        expect_channel(NONE, "reset with a channel on");
        for (int code = 1; code < 3; code++) begin
            shift_bits(16'(code), 8);
            TLATCH = 1'b1;
            model_latch_rise();
            #(FIRST_EDGE_MIN);
            TCK = 1'b1;
            model_clock(TDI);
            #(tck_half);
            TCK = 1'b0;
            check_precharge_in_window();
            #(tck_half);
            RST_N = 1'b0;
            model_reset_assert();
            #(RESET_HOLD);

            // Release inside the window: it stays unloaded until TLATCH rises again
            RST_N = 1'b1;
            model_reset_release();
            #(FIRST_EDGE_MIN);
            TCK = 1'b1;
            model_clock(TDI);
            #(tck_half);
            TCK = 1'b0;
            #(LATCH_HIGH_MIN);
            TLATCH = 1'b0;
            model_latch_fall();
            expect_channel(NONE, "reset during the precharge");
            program_word(8'(code));
        end
        progress("reset with a channel or precharge on");

        // Every trim code, with the reserved bit 6 clear and set
        for (int code = 0; code < 64; code++) begin
            write_trim(6'(code));
            expect_trim(6'(code), "trim code read back");
            write_trim(6'(63 - code), 1'b1);
            expect_trim(6'(63 - code), "trim code with bit 6 set");
        end
        write_trim(TRIM_RESET);
        progress("trim codes 0 to 63");

        // Trim words that must not load
        // A channel word after the key, a trim word without the key, a second
        // trim word after a load and a window without a TCK edge each clear the
        // unlock. Windows of both kinds without a TCK edge are tried.
        for (int code = 0; code < 8; code++) begin
            write_trim(6'd17);
            program_word(UNLOCK_KEY);
            program_word(8'(code));
            program_word(8'h80 | 8'(code + 40));
            expect_trim(6'd17, $sformatf("trim word after the key and channel word %0d", code));
        end
        program_word(8'h80 | 8'd5);
        expect_trim(6'd17, "trim word without the key");
        write_trim(6'd44);
        program_word(8'h80 | 8'd45);
        expect_trim(6'd44, "second trim word after a load");
        program_word(UNLOCK_KEY);
        shift_bits(16'(E1), 8);
        latch(0);
        program_word(8'h80 | 8'd46);
        expect_trim(6'd44, "trim word after the key and an empty channel window");
        program_word(UNLOCK_KEY);
        shift_bits({8'h00, 8'h80 | 8'd47}, 8);
        latch(0);
        #(LATCH_HIGH_MIN);
        latch(2);
        expect_trim(6'd44, "trim word after the key and an empty trim window");
        program_word(UNLOCK_KEY);
        #(LATCH_HIGH_MIN);
        latch(0);
        #(LATCH_HIGH_MIN);
        latch(2);
        expect_trim(6'd44, "trim word after an empty window that held the key");
        progress("trim words without an unlock");

        // The key arms the window after it, and a second key re-arms it
        program_word(UNLOCK_KEY);
        program_word(UNLOCK_KEY);
        program_word(8'h80 | 8'd21);
        expect_trim(6'd21, "trim word after two keys");
        program_word(UNLOCK_KEY);
        program_word(UNLOCK_KEY);
        program_word(UNLOCK_KEY);
        program_word(8'h80 | 8'd50);
        expect_trim(6'd50, "trim word after three keys");
        write_trim(TRIM_RESET);
        progress("key written twice");

        // Every word with reserved bits set, right after a channel word
        // Bit 7 clear decodes bits [2:0] as in rev. 1; bit 7 set is a trim word
        // without the key and keeps the channel. The trim sits at a second code
        // here, so that a load of any code shows in one of the two passes.
        write_trim(6'd13);
        for (int value = 8; value < 256; value++) begin
            program_word(8'(value % 6));
            program_word(8'(value));
            expect_trim(6'd13, $sformatf("word %b after a channel word", 8'(value)));
        end
        write_trim(TRIM_RESET);
        progress("reserved words after a channel word");

        // Register words while each channel is made
        // SEL and SELB must not move at any time from the key's window to the
        // end of the trim word's, and no precharge may start.
        for (int code = 1; code < 6; code++) begin
            int changes;
            program_word(8'(code));
            changes = select_changes;
            write_trim(6'(code * 11));
            expect_trim(6'(code * 11), $sformatf("trim written while %s is made", code_name(3'(code))));
            write_trim(6'(code * 11 + 1), 1'b0, AFTER_EDGE_MIN, 5);
            program_word(8'h80 | 8'd9);
            program_word(UNLOCK_KEY);
            shift_bits({8'h00, UNLOCK_KEY}, 8);
            latch(0);
            expect_trim(6'(code * 11 + 1), $sformatf("trim after register words while %s is made",
                                                     code_name(3'(code))));
            #(tck_half);
            check(select_changes == changes,
                  $sformatf("SEL or SELB changed %0d times in register words' windows while %s is made",
                            select_changes - changes, code_name(3'(code))));
            expect_channel(3'(code), "channel after register words");
        end
        program_word(8'(NONE));
        write_trim(TRIM_RESET);
        progress("register words with each channel made");

        // Reset in the key's window, after its loading edge
        // The trim goes back to its reset code and the key is forgotten, so the
        // trim word after the reset does not load.
        write_trim(6'd7);
        open_window(UNLOCK_KEY);
        assert_reset();
        release_reset();
        close_window();
        program_word(8'h80 | 8'd7);
        expect_trim(TRIM_RESET, "trim word after a reset in the key's window");

        // Reset in the unlocked window, before and after the trim word loads
        write_trim(6'd7);
        program_word(UNLOCK_KEY);
        shift_bits({8'h00, 8'h80 | 8'd9}, 8);
        TLATCH = 1'b1;
        model_latch_rise();
        #(FIRST_EDGE_MIN / 2);
        assert_reset();
        release_reset();
        #(FIRST_EDGE_MIN);
        tck_pulse();
        close_window();
        expect_trim(TRIM_RESET, "reset in the unlocked window before its edge");
        write_trim(6'd7);
        program_word(UNLOCK_KEY);
        open_window(8'h80 | 8'd9);
        expect_trim(6'd9, "trim word loaded before the reset");
        assert_reset();
        release_reset();
        tck_pulse();
        close_window();
        expect_trim(TRIM_RESET, "reset in the trim word's window after its edge");
        program_word(8'h80 | 8'd9);
        expect_trim(TRIM_RESET, "trim word after a reset in the trim word's window");
        progress("reset in register words' windows");

        // Random sequences inside the timing limits
        void'($urandom(7));
        for (int step = 0; step < 400; step++) begin
            int action;
            int pulses;
            realtime first_edge;

            action = $urandom_range(0, 10);
            tck_half = (action < 5) ? TCK_HALF : realtime'($urandom_range(50, 400)) * 1ns;
            word = 8'($urandom);
            pulses = $urandom_range(1, 4);
            first_edge = realtime'($urandom_range(200, 700)) * 1ns;

            case (action)
                7: begin
                    logic [2:0] expected;
                    expected = is_register(word) ? model_code : NONE;
                    shift_bits({8'h00, word}, 8);
                    latch(0);
                    expect_channel(expected, "random empty window");
                end
                8: begin
                    shift_bits({8'h00, word}, $urandom_range(1, 7));
                    #(tck_half / 3);
                    reset_pulse();
                    program_word(word);
                end
                9: begin
                    program_word(UNLOCK_KEY, first_edge, pulses);
                    program_word({1'b1, word[6:0]}, first_edge, pulses);
                    expect_trim(word[5:0], "random trim");
                end
                default: begin
                    logic [2:0] expected;
                    expected = is_register(word) ? model_code : word[2:0];
                    shift_bits({8'h00, word}, 8);
                    latch(pulses, first_edge, realtime'($urandom_range(0, 300)) * 1ns);
                    expect_channel(expected, "random word");
                end
            endcase
        end
        tck_half = TCK_HALF;
        progress("random sequences");

        // Every protocol state saw PD_IN rise and fall
        pd_random = 1'b0;
        foreach (pd_states[index])
            for (int level = 0; level < 2; level++) begin
                string key;
                key = $sformatf("%s, PD_IN %0d", pd_states[index], level);
                check(pd_toggles.exists(key), $sformatf("PD_IN never went to %0d in state '%s'",
                                                         level, pd_states[index]));
            end
        progress("PD_IN toggled in every state");

        #(RESET_HOLD);
        $display("ctrl_tb: %0d checks at %0t", checks, $realtime);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run with a non-zero exit
    initial begin
        #10ms;
        $fatal(1, "ctrl_tb: time-out at %0t", $realtime);
    end

endmodule
