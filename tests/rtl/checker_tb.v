// Timing checker against wrong durations and wrong sequences

`timescale 1ns/1ps

module checker_tb;

    localparam integer PERIOD = 1000;

    // The checker's durations, unequal so that a swap shows
    localparam integer CATHODIC = 4;
    localparam integer INTERPHASE = 3;
    localparam integer ANODIC = 5;
    localparam integer SHORTING = 6;
    localparam integer RESET_SHORTING = 7;
    localparam integer GAP = 2;

    // Open periods after the reset period, for the second synchroniser stage and one gap
    localparam integer RECOVERY = 1 + GAP;

    // Variant 0 is nominal, then each duration one period longer and one shorter
    localparam integer VARIANTS = 13;
    localparam integer MASK_WIDTH = 10;

    // Patterns as {top_e1, top_e2, bot_e1, bot_e2}
    localparam [3:0] NONE = 4'b0000;
    localparam [3:0] CATHODIC_PATTERN = 4'b0110;
    localparam [3:0] ANODIC_PATTERN = 4'b1001;
    localparam [3:0] SHORTING_PATTERN = 4'b1100;

    reg clk = 1'b0;
    reg rst_n = 1'b1;
    reg variant_rst_n = 1'b1;
    reg start = 1'b0;
    reg [5:0] amplitude = 6'd27;

    integer failures = 0;
    integer index;
    reg [8*24:1] label;
    reg [MASK_WIDTH-1:0] expected;
    wire [VARIANTS*MASK_WIDTH-1:0] masks;
    wire [VARIANTS*32-1:0] pulse_counts;
    wire [VARIANTS*32-1:0] recovery_counts;

    always #(PERIOD / 2) clk = ~clk;

    // Run each sequencer variant under a checker that expects the nominal durations
    genvar variant;
    generate
        for (variant = 0; variant < VARIANTS; variant = variant + 1) begin : variants
            localparam integer DUT_CATHODIC = CATHODIC + (variant == 1) - (variant == 2);
            localparam integer DUT_INTERPHASE = INTERPHASE + (variant == 3) - (variant == 4);
            localparam integer DUT_ANODIC = ANODIC + (variant == 5) - (variant == 6);
            localparam integer DUT_SHORTING = SHORTING + (variant == 7) - (variant == 8);
            localparam integer DUT_GAP = GAP + (variant == 9) - (variant == 10);
            localparam integer DUT_RESET_SHORTING = RESET_SHORTING + (variant == 11) - (variant == 12);

            wire [5:0] code;
            wire top_e1, top_e2, bot_e1, bot_e2, busy;

            sequencer #(
                .CATHODIC(DUT_CATHODIC), .INTERPHASE(DUT_INTERPHASE), .ANODIC(DUT_ANODIC),
                .SHORTING(DUT_SHORTING), .RESET_SHORTING(DUT_RESET_SHORTING), .GAP(DUT_GAP)
            ) dut (
                .clk(clk), .rst_n(variant_rst_n), .start(start), .amplitude(amplitude), .code(code),
                .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
            );

            sequencer_checker #(
                .CATHODIC(CATHODIC), .INTERPHASE(INTERPHASE), .ANODIC(ANODIC),
                .SHORTING(SHORTING), .RESET_SHORTING(RESET_SHORTING), .GAP(GAP), .VERBOSE(0), .NAME("variant")
            ) timing (
                .clk(clk), .rst_n(variant_rst_n), .code(code),
                .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
            );

            assign masks[variant * MASK_WIDTH +: MASK_WIDTH] = timing.error_mask;
            assign pulse_counts[variant * 32 +: 32] = timing.pulses;
            assign recovery_counts[variant * 32 +: 32] = timing.recoveries;
        end
    endgenerate

    // A checker fed with scripted outputs
    reg [5:0] code = 6'd0;
    reg top_e1 = 1'b0;
    reg top_e2 = 1'b0;
    reg bot_e1 = 1'b0;
    reg bot_e2 = 1'b0;
    reg busy = 1'b1;

    sequencer_checker #(
        .CATHODIC(CATHODIC), .INTERPHASE(INTERPHASE), .ANODIC(ANODIC),
        .SHORTING(SHORTING), .RESET_SHORTING(RESET_SHORTING), .GAP(GAP), .NAME("scripted")
    ) scripted (
        .clk(clk), .rst_n(rst_n), .code(code),
        .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
    );

    // Hold the scripted outputs for a number of periods, starting just after a rising edge
    task hold;
        input [3:0] enables;
        input state;
        input [5:0] value;
        input integer periods;
        begin
            {top_e1, top_e2, bot_e1, bot_e2} = enables;
            busy = state;
            code = value;
            repeat (periods) @(posedge clk);
            #(PERIOD / 10);
        end
    endtask

    // Reset for a number of periods, released just after a rising edge
    task reset_for;
        input integer periods;
        begin
            rst_n = 1'b0;
            hold(NONE, 1'b1, 6'd0, periods);
            rst_n = 1'b1;
        end
    endtask

    // Script a reset, its recovery and one pulse, with the part that the fault number names bent
    task script;
        input integer fault;
        begin
            // Count the period of the release as a reset period, as the checker does
            reset_for(2);
            if (fault == 7)
                hold(NONE, 1'b1, 6'd0, 1);
            else
                hold(NONE, 1'b1, 6'd0, 1 + RECOVERY);
            hold(SHORTING_PATTERN, 1'b1, 6'd0, fault == 8 ? SHORTING : RESET_SHORTING);
            hold(NONE, 1'b1, 6'd0, GAP);
            hold(NONE, 1'b0, 6'd0, 3);
            if (fault == 2) begin
                hold(CATHODIC_PATTERN, 1'b1, 6'd9, 2);
                hold(CATHODIC_PATTERN, 1'b1, 6'd8, 2);
            end else
                hold(CATHODIC_PATTERN, 1'b1, 6'd9, CATHODIC);
            if (fault == 4)
                hold(NONE, 1'b1, 6'd0, 0);
            else if (fault == 5)
                hold(NONE, 1'b0, 6'd0, INTERPHASE);
            else
                hold(NONE, 1'b1, 6'd0, INTERPHASE);
            hold(ANODIC_PATTERN, 1'b1, fault == 1 ? 6'd10 : 6'd9, fault == 3 ? 2 : ANODIC);
            if (fault == 3)
                hold(ANODIC_PATTERN, 1'b1, 6'd11, ANODIC - 2);
            hold(NONE, 1'b1, 6'd0, GAP);
            if (fault == 6) begin
                hold(SHORTING_PATTERN, 1'b1, 6'd0, 2);
                hold(4'b1110, 1'b1, 6'd0, 1);
                hold(SHORTING_PATTERN, 1'b1, 6'd0, SHORTING - 3);
            end else
                hold(SHORTING_PATTERN, 1'b1, 6'd0, SHORTING);
            hold(NONE, 1'b1, 6'd0, GAP);
            hold(NONE, 1'b0, 6'd0, 3);
        end
    endtask

    task expect_script;
        input [8*40:1] name;
        input integer fault;
        input [MASK_WIDTH-1:0] mask;
        input integer pulses;
        begin
            scripted.restart;
            script(fault);
            if (scripted.error_mask === mask && scripted.pulses == pulses && scripted.recoveries == 1)
                $display("  %0s: mask %b, %0d pulses, as expected", name, scripted.error_mask, scripted.pulses);
            else begin
                $display("  %0s: mask %b, %0d pulses, %0d recoveries; expected mask %b, %0d pulses, 1 recovery",
                         name, scripted.error_mask, scripted.pulses, scripted.recoveries, mask, pulses);
                failures = failures + 1;
            end
        end
    endtask

    // Stop a bench that hangs
    initial begin
        #(2000 * PERIOD);
        $display("FAIL: checker_tb timed out");
        $fatal(1);
    end

    initial begin
        $timeformat(-6, 3, " us", 0);
        $display("checker_tb: the timing checker expects cathodic %0d, interphase %0d, anodic %0d, shorting %0d, reset shorting %0d, gap %0d periods",
                 CATHODIC, INTERPHASE, ANODIC, SHORTING, RESET_SHORTING, GAP);

        // Run the sequencer variants through pulses back to back and a reset in mid-pulse
        $display("sequencer variants, each under a checker with the durations above:");
        #(PERIOD / 10) variant_rst_n = 1'b0;
        #(PERIOD * 3) variant_rst_n = 1'b1;
        repeat (12) @(posedge clk);
        #(PERIOD / 10) start = 1'b1;
        repeat (60) @(posedge clk);
        #(PERIOD * 3 / 10) variant_rst_n = 1'b0;
        #(PERIOD * 2) variant_rst_n = 1'b1;
        repeat (120) @(posedge clk);
        #(PERIOD / 10) start = 1'b0;
        repeat (40) @(posedge clk);
        #(PERIOD / 10);

        // Compare each variant's flagged segments
        for (index = 0; index < VARIANTS; index = index + 1) begin
            case (index)
                0: begin label = "nominal"; expected = 10'b0000000000; end
                1: begin label = "cathodic one longer"; expected = 10'b0000000001; end
                2: begin label = "cathodic one shorter"; expected = 10'b0000000001; end
                3: begin label = "interphase one longer"; expected = 10'b0000000010; end
                4: begin label = "interphase one shorter"; expected = 10'b0000000010; end
                5: begin label = "anodic one longer"; expected = 10'b0000000100; end
                6: begin label = "anodic one shorter"; expected = 10'b0000000100; end
                7: begin label = "shorting one longer"; expected = 10'b0000010000; end
                8: begin label = "shorting one shorter"; expected = 10'b0000010000; end
                9: begin label = "gap one longer"; expected = 10'b0001101000; end
                10: begin label = "gap one shorter"; expected = 10'b0001101000; end
                11: begin label = "reset shorting one longer"; expected = 10'b1000000000; end
                default: begin label = "reset shorting one shorter"; expected = 10'b1000000000; end
            endcase
            if (masks[index * MASK_WIDTH +: MASK_WIDTH] === expected
                    && pulse_counts[index * 32 +: 32] >= 3 && recovery_counts[index * 32 +: 32] == 2)
                $display("  %0s: mask %b, %0d pulses, %0d recoveries, as expected", label,
                         masks[index * MASK_WIDTH +: MASK_WIDTH], pulse_counts[index * 32 +: 32],
                         recovery_counts[index * 32 +: 32]);
            else begin
                $display("  %0s: mask %b, %0d pulses, %0d recoveries; expected mask %b, at least 3 pulses, 2 recoveries",
                         label, masks[index * MASK_WIDTH +: MASK_WIDTH], pulse_counts[index * 32 +: 32],
                         recovery_counts[index * 32 +: 32], expected);
                failures = failures + 1;
            end
        end

        // Script a correct sequence and then one fault at a time
        $display("scripted outputs:");
        expect_script("correct sequence", 0, 10'b0000000000, 1);
        expect_script("anodic code differs from cathodic", 1, 10'b0100000000, 1);
        expect_script("code changes within the cathodic phase", 2, 10'b0100000000, 1);
        expect_script("code changes within the anodic phase", 3, 10'b0100000000, 1);
        expect_script("no interphase", 4, 10'b0010000000, 0);
        expect_script("busy low in the interphase", 5, 10'b0010000000, 0);
        expect_script("illegal pattern in shorting", 6, 10'b0010000000, 0);
        expect_script("no open period after the reset", 7, 10'b0001000000, 1);
        expect_script("pulse shorting after the reset", 8, 10'b1000000000, 1);

        if (failures == 0) begin
            $display("PASS: checker_tb");
            $finish;
        end
        $display("FAIL: checker_tb, %0d cases judged wrongly", failures);
        $fatal(1);
    end

endmodule
