// Sequencer output monitor

`timescale 1ns/1ps

module sequencer_monitor #(
    parameter NAME = "monitor"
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

    // Enable patterns as {top_e1, top_e2, bot_e1, bot_e2}
    localparam [3:0] NONE = 4'b0000;
    localparam [3:0] CATHODIC = 4'b0110;
    localparam [3:0] ANODIC = 4'b1001;
    localparam [3:0] SHORTING = 4'b1100;

    // Print only the first few violations, count them all
    localparam integer PRINTED = 20;

    integer checks = 0;
    integer errors = 0;
    integer shoot_through = 0;
    integer illegal = 0;
    integer stray_code = 0;
    integer idle_enables = 0;
    integer unknown = 0;
    integer seen_none = 0;
    integer seen_cathodic = 0;
    integer seen_anodic = 0;
    integer seen_shorting = 0;

    // The outputs are unknown until the first reset, so the checks start there
    reg armed = 1'b0;
    always @(rst_n)
        if (rst_n === 1'b0)
            armed = 1'b1;

    task flag;
        input [8*40:1] reason;
        begin
            errors = errors + 1;
            if (errors <= PRINTED)
                $display("%0s: %0s at %t, enables top_e1 %b top_e2 %b bot_e1 %b bot_e2 %b, code %0d, busy %b",
                         NAME, reason, $time, top_e1, top_e2, bot_e1, bot_e2, code, busy);
        end
    endtask

    task check;
        reg [3:0] enables;
        begin
            enables = {top_e1, top_e2, bot_e1, bot_e2};
            checks = checks + 1;

            // Refuse unknown outputs
            if (^{enables, code, busy} === 1'bx) begin
                unknown = unknown + 1;
                flag("unknown output");
            end else begin

                // Count the legal patterns, flag the others
                case (enables)
                    NONE: seen_none = seen_none + 1;
                    CATHODIC: seen_cathodic = seen_cathodic + 1;
                    ANODIC: seen_anodic = seen_anodic + 1;
                    SHORTING: seen_shorting = seen_shorting + 1;
                    default: begin
                        illegal = illegal + 1;
                        flag("illegal enable pattern");
                    end
                endcase

                // Check each electrode's pair of switches
                if ((top_e1 && bot_e1) || (top_e2 && bot_e2)) begin
                    shoot_through = shoot_through + 1;
                    flag("top and bottom switch on together");
                end

                // Check the code outside the two phases
                if (code != 6'd0 && enables != CATHODIC && enables != ANODIC) begin
                    stray_code = stray_code + 1;
                    flag("code not zero outside the phases");
                end

                // Check busy whenever a switch is on
                if (enables != NONE && !busy) begin
                    idle_enables = idle_enables + 1;
                    flag("enables on while not busy");
                end
            end
        end
    endtask

    // Check on both clock edges. A reset already low at time zero arms the
    // checks here too, since the event above may have been missed.
    always @(posedge clk or negedge clk) begin
        if (rst_n === 1'b0)
            armed = 1'b1;
        if (armed)
            check;
    end

    task report;
        begin
            $display("%0s: %0d checks, %0d errors (unknown %0d, illegal pattern %0d, top and bottom together %0d, stray code %0d, enables while not busy %0d)",
                     NAME, checks, errors, unknown, illegal, shoot_through, stray_code, idle_enables);
            $display("%0s: patterns seen on clock edges: none %0d, cathodic %0d, anodic %0d, shorting %0d",
                     NAME, seen_none, seen_cathodic, seen_anodic, seen_shorting);
        end
    endtask

endmodule
