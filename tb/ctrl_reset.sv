// Test-mode controller reset test

`timescale 1ns / 1ps

module ctrl_reset;

    localparam realtime GRID       = 0.5ns;
    localparam realtime SETTLE     = 1ps;
    localparam realtime TCK_HALF   = 50ns;
    localparam int      OUTPUTS    = 29;

    logic       TCK    = 1'bx;
    logic       TDI    = 1'bx;
    logic       TLATCH = 1'bx;
    logic       RST_N  = 1'bx;
    logic       PD_IN  = 1'bx;
    wire  [6:0] SEL;
    wire  [6:0] SELB;
    wire  [5:0] TRIM;
    wire  [5:0] TRIMB;
    wire        PD;
    wire        PDB;
    wire        TDO;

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

    // Second controller, reset with every input known and TLATCH idle
    // Its inputs hold their levels from time 0, so the reset brings no edge
    // on TLATCH and no input passes through an unknown value.
    logic               IDLE_TCK    = 1'b0;
    logic               IDLE_TDI    = 1'b0;
    logic               IDLE_TLATCH = 1'b0;
    logic               IDLE_RST_N  = 1'b1;
    logic               IDLE_PD_IN  = 1'b0;
    wire  [OUTPUTS-1:0] idle_outputs;

    sisbar_ctrl idle_dut (
        .TCK    (IDLE_TCK),
        .TDI    (IDLE_TDI),
        .TLATCH (IDLE_TLATCH),
        .RST_N  (IDLE_RST_N),
        .PD_IN  (IDLE_PD_IN),
        .SEL    (idle_outputs[6:0]),
        .SELB   (idle_outputs[13:7]),
        .TDO    (idle_outputs[14]),
        .TRIM   (idle_outputs[20:15]),
        .TRIMB  (idle_outputs[26:21]),
        .PD     (idle_outputs[27]),
        .PDB    (idle_outputs[28])
    );

    bit                 armed = 1'b0;
    logic [OUTPUTS-1:0] seen_unknown = '0;
    int                 samples = 0;

    // Record every output bit that is not 0 or 1, naming it the first time
    task automatic mark_unknown(input logic [OUTPUTS-1:0] outputs, inout logic [OUTPUTS-1:0] seen,
                                input string where);
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !seen[i]) begin
                seen[i] = 1'b1;
                $display("unknown output %s %s", output_name(i), where);
            end
    endtask

    task automatic sample(input string cause);
        samples++;
        mark_unknown({PDB, PD, TRIMB, TRIM, TDO, SELB, SEL}, seen_unknown,
                     $sformatf("at %0t on %s (TCK %b, TDI %b, TLATCH %b, RST_N %b, PD_IN %b)",
                               $realtime, cause, TCK, TDI, TLATCH, RST_N, PD_IN));
    endtask

    function automatic string output_name(input int index);
        if (index < 7)
            return $sformatf("SEL[%0d]", index);
        if (index < 14)
            return $sformatf("SELB[%0d]", index - 7);
        if (index == 14)
            return "TDO";
        if (index < 21)
            return $sformatf("TRIM[%0d]", index - 15);
        if (index < 27)
            return $sformatf("TRIMB[%0d]", index - 21);
        return (index == 27) ? "PD" : "PDB";
    endfunction

    // Sample each output change once its time step has settled
    // The controller has zero delays, so SELB follows SEL a delta later and
    // a sample taken inside the step would see a stale SELB.
    always @(SEL or SELB or TRIM or TRIMB or TDO or PD or PDB)
        if (armed)
            fork
                begin
                    #(SETTLE);
                    sample("an output change");
                end
            join_none

    // Sample on a fine grid from the assertion of reset on
    initial begin
        wait (armed);
        #(SETTLE);
        forever begin
            sample("the grid");
            #(GRID);
        end
    end

    task automatic shift_bit(input logic data);
        TDI = data;
        #(TCK_HALF);
        TCK = 1'b1;
        #(TCK_HALF);
        TCK = 1'b0;
    endtask

    // Shift a word and latch it with two pulses, toggling PD_IN as TLATCH rises
    task automatic program_word(input logic [7:0] word);
        for (int i = 0; i < 8; i++)
            shift_bit(word[i]);
        PD_IN  = ~PD_IN;
        TLATCH = 1'b1;
        #200ns;
        repeat (2) begin
            TCK = 1'b1;
            #(TCK_HALF);
            TCK = 1'b0;
            #(TCK_HALF);
        end
        #600ns;
        TLATCH = 1'b0;
        #1us;
    endtask

    // Hold reset with unknown inputs, then toggle them through 0, 1, X and Z
    task automatic hold_reset_unknown();
        TCK    = 1'bx;
        TDI    = 1'bx;
        TLATCH = 1'bx;
        PD_IN  = 1'bx;
        RST_N  = 1'b0;
        armed  = 1'b1;
        #500ns;
        for (int step = 0; step < 64; step++) begin
            TCK    = pick(2'($urandom_range(0, 3)));
            TDI    = pick(2'($urandom_range(0, 3)));
            TLATCH = pick(2'($urandom_range(0, 3)));
            PD_IN  = pick(2'($urandom_range(0, 3)));
            #20ns;
        end
        TCK    = 1'bx;
        TDI    = 1'bx;
        TLATCH = 1'bx;
        PD_IN  = 1'bx;
        #200ns;
    endtask

    function automatic logic pick(input logic [1:0] choice);
        case (choice)
            2'd0:    return 1'b0;
            2'd1:    return 1'b1;
            2'd2:    return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    // Drive defined inputs, then release reset away from any edge
    task automatic release_reset();
        TCK    = 1'b0;
        TDI    = 1'b0;
        TLATCH = 1'b0;
        PD_IN  = 1'b1;
        #100ns;
        RST_N = 1'b1;
        #100ns;
    endtask

    logic [OUTPUTS-1:0] idle_seen_unknown = '0;
    int                 idle_samples = 0;
    bit                 idle_done = 1'b0;

    task automatic sample_idle(input string cause);
        idle_samples++;
        mark_unknown(idle_outputs, idle_seen_unknown,
                     $sformatf("of the idle-TLATCH controller at %0t %s", $realtime, cause));
    endtask

    // Pulse RST_N for 20 ns with TLATCH low
    // The grid runs from the assertion to 20 ns after the release.
    initial begin
        #5ns;
        IDLE_RST_N = 1'b0;
        fork
            begin
                #20ns;
                IDLE_RST_N = 1'b1;
            end
            begin
                #(SETTLE);
                repeat (81) begin
                    sample_idle("on the grid");
                    #(GRID);
                end
            end
        join
        idle_done = 1'b1;
    end

    int unknown_outputs;
    int idle_unknown_outputs;
    int seed = 3;

    initial begin
        $timeformat(-9, 3, " ns", 0);
        void'($urandom(seed));
        $display("ctrl_reset: sisbar_ctrl in Icarus, reset with unknown inputs and with TLATCH low");

        // Power-up: every input unknown until reset is asserted
        #10ns;
        hold_reset_unknown();
        release_reset();
        $display("first reset released at %0t, %0d samples", $realtime, samples);

        // Run E1, E2 and VREFP, with precharge and channels on, then write a trim
        program_word(8'd1);
        program_word(8'd2);
        program_word(8'h7b);
        program_word(8'h5a);
        program_word(8'h95);
        $display("three channel words and a trim write latched by %0t, %0d samples", $realtime, samples);

        // Reset again with a channel on, a trim written and the inputs unknown
        hold_reset_unknown();
        release_reset();
        program_word(8'd5);
        program_word(8'h5a);
        program_word(8'hbf);
        $display("second reset released, RM latched and a trim written by %0t, %0d samples",
                 $realtime, samples);

        // Reset a third time in the window after the key
        program_word(8'h5a);
        for (int i = 0; i < 8; i++)
            shift_bit(i < 6 || i == 7);
        TLATCH = 1'b1;
        #100ns;
        hold_reset_unknown();
        release_reset();
        program_word(8'd3);
        $display("third reset released in a trim word's window by %0t, %0d samples", $realtime, samples);

        wait (idle_done);
        idle_unknown_outputs = $countones(idle_seen_unknown);
        $display("reset with TLATCH idle: %0d samples, %0d unknown outputs", idle_samples,
                 idle_unknown_outputs);

        unknown_outputs = $countones(seen_unknown) + idle_unknown_outputs;
        $display("ctrl_reset: %0d samples from %0s", samples + idle_samples, "the assertion of reset on");
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0)
            $fatal(1, "ctrl_reset: %0d outputs were unknown after reset", unknown_outputs);
        $finish;
    end

endmodule
