// Sequencer pulse checker

`timescale 1ns/1ps

module sequencer_checker #(
    parameter integer CATHODIC = 160,
    parameter integer INTERPHASE = 100,
    parameter integer ANODIC = 160,
    parameter integer SHORTING = 1000,
    parameter integer RESET_SHORTING = 5000,
    parameter integer GAP = 1,
    parameter integer SYNC_STAGES = 2,
    parameter integer VERBOSE = 1,
    parameter NAME = "checker"
) (
    input wire       clk,
    input wire       rst_n,
    input wire [5:0] code,
    input wire       top_e1,
    input wire       top_e2,
    input wire       bot_e1,
    input wire       bot_e2,
    input wire       busy
);

    // Kinds of clock period
    localparam [2:0] RESET_PERIOD = 3'd0;
    localparam [2:0] IDLE_PERIOD = 3'd1;
    localparam [2:0] OPEN_PERIOD = 3'd2;
    localparam [2:0] CATHODIC_PERIOD = 3'd3;
    localparam [2:0] ANODIC_PERIOD = 3'd4;
    localparam [2:0] SHORTING_PERIOD = 3'd5;
    localparam [2:0] ILLEGAL_PERIOD = 3'd6;

    // Steps of the expected sequence
    localparam [3:0] IDLE_STEP = 4'd0;
    localparam [3:0] CATHODIC_STEP = 4'd1;
    localparam [3:0] INTERPHASE_STEP = 4'd2;
    localparam [3:0] ANODIC_STEP = 4'd3;
    localparam [3:0] SHORTING_GAP_STEP = 4'd4;
    localparam [3:0] SHORTING_STEP = 4'd5;
    localparam [3:0] IDLE_GAP_STEP = 4'd6;
    localparam [3:0] RESET_STEP = 4'd7;
    localparam [3:0] RECOVERY_STEP = 4'd8;
    localparam [3:0] LOST_STEP = 4'd9;

    // Bits of error_mask, one per measured segment, one for the sequence and one for the code
    localparam integer CATHODIC_BIT = 0;
    localparam integer INTERPHASE_BIT = 1;
    localparam integer ANODIC_BIT = 2;
    localparam integer SHORTING_GAP_BIT = 3;
    localparam integer SHORTING_BIT = 4;
    localparam integer IDLE_GAP_BIT = 5;
    localparam integer RECOVERY_BIT = 6;
    localparam integer SEQUENCE_BIT = 7;
    localparam integer CODE_BIT = 8;
    localparam integer RESET_SHORTING_BIT = 9;

    // After the synchronised release the sequencer waits one gap, so the
    // electrodes stay open for this many whole periods after the reset period
    localparam integer RECOVERY = SYNC_STAGES - 1 + GAP;

    // Print only the first few errors, count them all
    localparam integer PRINTED = 20;

    integer errors = 0;
    reg [9:0] error_mask = 10'd0;
    integer pulses = 0;
    integer recoveries = 0;
    integer aborted = 0;

    // Last measured segments, in clock periods
    integer idle_periods = 0;
    integer cathodic_periods = 0;
    integer interphase_periods = 0;
    integer anodic_periods = 0;
    integer shorting_gap_periods = 0;
    integer shorting_periods = 0;
    integer reset_shorting_periods = 0;
    integer idle_gap_periods = 0;
    integer recovery_periods = 0;
    reg [5:0] cathodic_code = 6'd0;
    reg [5:0] anodic_code = 6'd0;

    reg [3:0] step = RESET_STEP;
    integer periods = 0;
    reg recovering = 1'b0;
    reg reset_seen = 1'b1;
    reg [2:0] kind;

    function [8*10:1] kind_name;
        input [2:0] value;
        case (value)
            RESET_PERIOD: kind_name = "reset";
            IDLE_PERIOD: kind_name = "idle";
            OPEN_PERIOD: kind_name = "open";
            CATHODIC_PERIOD: kind_name = "cathodic";
            ANODIC_PERIOD: kind_name = "anodic";
            SHORTING_PERIOD: kind_name = "shorting";
            default: kind_name = "illegal";
        endcase
    endfunction

    function [8*16:1] step_name;
        input [3:0] value;
        case (value)
            IDLE_STEP: step_name = "idle";
            CATHODIC_STEP: step_name = "cathodic";
            INTERPHASE_STEP: step_name = "interphase";
            ANODIC_STEP: step_name = "anodic";
            SHORTING_GAP_STEP: step_name = "shorting gap";
            SHORTING_STEP: step_name = "shorting";
            IDLE_GAP_STEP: step_name = "idle gap";
            RESET_STEP: step_name = "reset";
            RECOVERY_STEP: step_name = "recovery";
            default: step_name = "lost";
        endcase
    endfunction

    task fail;
        input integer bit_index;
        input [8*60:1] message;
        begin
            errors = errors + 1;
            error_mask[bit_index] = 1'b1;
            if (errors <= PRINTED)
                $display("%0s: %0s at %t", NAME, message, $time);
        end
    endtask

    task measure;
        input integer bit_index;
        input [8*24:1] segment;
        input integer expected;
        begin
            if (periods != expected) begin
                errors = errors + 1;
                error_mask[bit_index] = 1'b1;
                if (errors <= PRINTED)
                    $display("%0s: %0s lasted %0d clock periods, expected %0d (at %t)",
                             NAME, segment, periods, expected, $time);
            end
        end
    endtask

    task unexpected;
        input [8*24:1] wanted;
        begin
            errors = errors + 1;
            error_mask[SEQUENCE_BIT] = 1'b1;
            if (errors <= PRINTED)
                $display("%0s: expected %0s, saw a period of %0s after %0d periods of the %0s step (at %t)",
                         NAME, wanted, kind_name(kind), periods, step_name(step), $time);
            step = LOST_STEP;
        end
    endtask

    // Note a reset at any time within a period
    always @(negedge rst_n)
        reset_seen = 1'b1;

    // Judge the period that ends at this edge, from the outputs it held
    always @(posedge clk) begin

        // Classify the period
        if (reset_seen || rst_n !== 1'b1)
            kind = RESET_PERIOD;
        else if (^{top_e1, top_e2, bot_e1, bot_e2, busy} === 1'bx)
            kind = ILLEGAL_PERIOD;
        else
            case ({top_e1, top_e2, bot_e1, bot_e2})
                4'b0000: kind = busy ? OPEN_PERIOD : IDLE_PERIOD;
                4'b0110: kind = CATHODIC_PERIOD;
                4'b1001: kind = ANODIC_PERIOD;
                4'b1100: kind = SHORTING_PERIOD;
                default: kind = ILLEGAL_PERIOD;
            endcase
        reset_seen = rst_n !== 1'b1;

        // Follow the expected sequence
        if (kind == RESET_PERIOD) begin
            if (step != IDLE_STEP && step != RESET_STEP)
                aborted = aborted + 1;
            step = RESET_STEP;
            periods = 0;
        end else
            case (step)
                IDLE_STEP:
                    if (kind == IDLE_PERIOD)
                        periods = periods + 1;
                    else if (kind == CATHODIC_PERIOD) begin
                        idle_periods = periods;
                        cathodic_code = code;
                        step = CATHODIC_STEP;
                        periods = 1;
                    end else
                        unexpected("idle or cathodic");
                CATHODIC_STEP:
                    if (kind == CATHODIC_PERIOD) begin
                        if (code !== cathodic_code)
                            fail(CODE_BIT, "code changed within the cathodic phase");
                        periods = periods + 1;
                    end else if (kind == OPEN_PERIOD) begin
                        measure(CATHODIC_BIT, "cathodic", CATHODIC);
                        cathodic_periods = periods;
                        step = INTERPHASE_STEP;
                        periods = 1;
                    end else
                        unexpected("cathodic or open");
                INTERPHASE_STEP:
                    if (kind == OPEN_PERIOD)
                        periods = periods + 1;
                    else if (kind == ANODIC_PERIOD) begin
                        measure(INTERPHASE_BIT, "interphase", INTERPHASE);
                        interphase_periods = periods;
                        anodic_code = code;
                        if (code !== cathodic_code)
                            fail(CODE_BIT, "anodic code differs from the cathodic code");
                        step = ANODIC_STEP;
                        periods = 1;
                    end else
                        unexpected("open or anodic");
                ANODIC_STEP:
                    if (kind == ANODIC_PERIOD) begin
                        if (code !== anodic_code)
                            fail(CODE_BIT, "code changed within the anodic phase");
                        periods = periods + 1;
                    end else if (kind == OPEN_PERIOD) begin
                        measure(ANODIC_BIT, "anodic", ANODIC);
                        anodic_periods = periods;
                        step = SHORTING_GAP_STEP;
                        periods = 1;
                    end else
                        unexpected("anodic or open");
                SHORTING_GAP_STEP:
                    if (kind == OPEN_PERIOD)
                        periods = periods + 1;
                    else if (kind == SHORTING_PERIOD) begin
                        measure(SHORTING_GAP_BIT, "gap before shorting", GAP);
                        shorting_gap_periods = periods;
                        step = SHORTING_STEP;
                        periods = 1;
                    end else
                        unexpected("open or shorting");
                SHORTING_STEP:
                    if (kind == SHORTING_PERIOD)
                        periods = periods + 1;
                    else if (kind == OPEN_PERIOD) begin
                        if (recovering) begin
                            measure(RESET_SHORTING_BIT, "reset shorting", RESET_SHORTING);
                            reset_shorting_periods = periods;
                        end else begin
                            measure(SHORTING_BIT, "shorting", SHORTING);
                            shorting_periods = periods;
                        end
                        step = IDLE_GAP_STEP;
                        periods = 1;
                    end else
                        unexpected("shorting or open");
                IDLE_GAP_STEP:
                    if (kind == OPEN_PERIOD)
                        periods = periods + 1;
                    else if (kind == IDLE_PERIOD) begin
                        measure(IDLE_GAP_BIT, "gap before idle", GAP);
                        idle_gap_periods = periods;
                        if (recovering) begin
                            recoveries = recoveries + 1;
                            if (VERBOSE != 0)
                                $display("%0s: recovery %0d: open %0d, reset shorting %0d, gap %0d periods, idle at %t",
                                         NAME, recoveries, recovery_periods, reset_shorting_periods, idle_gap_periods, $time);
                        end else begin
                            pulses = pulses + 1;
                            if (VERBOSE != 0)
                                $display("%0s: pulse %0d: cathodic %0d, interphase %0d, anodic %0d, gap %0d, shorting %0d, gap %0d periods, code %0d, idle at %t",
                                         NAME, pulses, cathodic_periods, interphase_periods, anodic_periods,
                                         shorting_gap_periods, shorting_periods, idle_gap_periods, cathodic_code, $time);
                        end
                        recovering = 1'b0;
                        step = IDLE_STEP;
                        periods = 1;
                    end else
                        unexpected("open or idle");
                RESET_STEP, RECOVERY_STEP:
                    if (kind == OPEN_PERIOD) begin
                        step = RECOVERY_STEP;
                        periods = periods + 1;
                    end else if (kind == SHORTING_PERIOD) begin
                        measure(RECOVERY_BIT, "open after the reset", RECOVERY);
                        recovery_periods = periods;
                        recovering = 1'b1;
                        step = SHORTING_STEP;
                        periods = 1;
                    end else
                        unexpected("open or shorting after the reset");
                default:
                    if (kind == IDLE_PERIOD) begin
                        recovering = 1'b0;
                        step = IDLE_STEP;
                        periods = 1;
                    end
            endcase
    end

    // Clear the counts and the errors
    task restart;
        begin
            errors = 0;
            error_mask = 10'd0;
            pulses = 0;
            recoveries = 0;
            aborted = 0;
        end
    endtask

    task report;
        $display("%0s: %0d pulses, %0d recoveries after a reset, %0d sequences cut by a reset, %0d errors (mask %b)",
                 NAME, pulses, recoveries, aborted, errors, error_mask);
    endtask

endmodule
