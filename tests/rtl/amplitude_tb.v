// Amplitude changed in every state of a pulse

`timescale 1ns/1ps

module amplitude_tb;

    localparam integer PERIOD = 1000;

    // Where the amplitude input changed
    localparam integer IDLE = 0;
    localparam integer CATHODIC = 1;
    localparam integer INTERPHASE = 2;
    localparam integer ANODIC = 3;
    localparam integer SHORTING_GAP = 4;
    localparam integer SHORTING = 5;
    localparam integer IDLE_GAP = 6;
    localparam integer STATES = 7;

    // Print only the first few code errors, count them all
    localparam integer PRINTED = 20;

    reg clk = 1'b0;
    reg rst_n = 1'b1;
    reg start = 1'b0;
    reg [5:0] amplitude = 6'd0;
    wire [5:0] code;
    wire top_e1, top_e2, bot_e1, bot_e2, busy;

    integer failures = 0;
    integer code_errors = 0;
    integer phase_periods = 0;
    integer changes [0:STATES-1];
    integer state;
    integer step = 0;
    integer index;
    reg churn = 1'b0;
    reg checking = 1'b0;
    reg anodic_done = 1'b0;
    reg shorting_done = 1'b0;
    reg [5:0] expected = 6'd0;

    always #(PERIOD / 2) clk = ~clk;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start), .amplitude(amplitude), .code(code),
        .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
    );

    sequencer_monitor monitor (
        .clk(clk), .rst_n(rst_n), .code(code),
        .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
    );

    sequencer_checker #(.NAME("timing")) timing (
        .clk(clk), .rst_n(rst_n), .code(code),
        .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
    );

    function [8*24:1] state_name;
        input integer value;
        case (value)
            IDLE: state_name = "idle before start";
            CATHODIC: state_name = "cathodic";
            INTERPHASE: state_name = "interphase";
            ANODIC: state_name = "anodic";
            SHORTING_GAP: state_name = "gap before shorting";
            SHORTING: state_name = "shorting";
            default: state_name = "gap before idle";
        endcase
    endfunction

    // Change the amplitude 1 ns after every rising edge to a value other
    // than the captured one, and note in which state it changed
    always @(posedge clk) begin
        #1;
        if (churn) begin
            step = step + 1;
            amplitude = expected ^ (step % 63 + 1);
            case ({top_e1, top_e2, bot_e1, bot_e2})
                4'b0110: state = CATHODIC;
                4'b1001: begin state = ANODIC; anodic_done = 1'b1; end
                4'b1100: begin state = SHORTING; shorting_done = 1'b1; end
                default:
                    if (!busy)
                        state = IDLE;
                    else if (!anodic_done)
                        state = INTERPHASE;
                    else if (!shorting_done)
                        state = SHORTING_GAP;
                    else
                        state = IDLE_GAP;
            endcase
            changes[state] = changes[state] + 1;
        end
    end

    // Compare the code with the captured amplitude in the middle of every phase period
    always @(negedge clk)
        if (checking && (({top_e1, top_e2, bot_e1, bot_e2} == 4'b0110) || ({top_e1, top_e2, bot_e1, bot_e2} == 4'b1001))) begin
            phase_periods = phase_periods + 1;
            if (code !== expected) begin
                code_errors = code_errors + 1;
                if (code_errors <= PRINTED)
                    $display("  code %0d in the %0s phase at %t, expected the captured amplitude %0d",
                             code, bot_e1 ? "cathodic" : "anodic", $time, expected);
            end
        end

    // Start one pulse with a given amplitude, churning the input before and after
    task pulse;
        input [5:0] value;
        input churned;
        integer errors_before;
        integer periods;
        begin
            errors_before = code_errors;
            anodic_done = 1'b0;
            shorting_done = 1'b0;

            // Churn the input in idle, then set it one period before start is sampled
            churn = churned;
            repeat (5) @(posedge clk);
            #2;
            churn = 1'b0;
            expected = value;
            amplitude = value;
            start = 1'b1;
            @(posedge clk);
            #2;
            start = 1'b0;

            // Move the input off the captured value at once, and keep it moving
            if (churned) begin
                amplitude = value ^ 6'b010101;
                changes[CATHODIC] = changes[CATHODIC] + 1;
                churn = 1'b1;
            end

            // Wait for idle, and one period more for the timing checker to count the pulse
            periods = 0;
            while (busy !== 1'b0 && periods < 2000) begin
                @(posedge clk);
                #2;
                periods = periods + 1;
            end
            @(posedge clk);
            #2;
            churn = 1'b0;
            $display("amplitude %0d: code %0d in the cathodic and %0d in the anodic phase, %0d code errors",
                     value, timing.cathodic_code, timing.anodic_code, code_errors - errors_before);
        end
    endtask

    // Stop a bench that hangs
    initial begin
        #(30000 * PERIOD);
        $display("FAIL: amplitude_tb timed out");
        $fatal(1);
    end

    initial begin
        $timeformat(-6, 3, " us", 0);
        $display("amplitude_tb: the amplitude input changed in every state of a pulse");
        for (index = 0; index < STATES; index = index + 1)
            changes[index] = 0;

        // Reset and wait for idle
        #(0.1 * PERIOD) rst_n = 1'b0;
        #(2.2 * PERIOD) rst_n = 1'b1;
        wait (busy === 1'b0);
        checking = 1'b1;

        // Change the input 1 ns after every rising edge through whole pulses
        $display("the input changes 1 ns after every rising edge, to a value other than the captured one:");
        pulse(6'd63, 1'b1);
        pulse(6'd0, 1'b1);
        pulse(6'd42, 1'b1);
        pulse(6'd21, 1'b1);
        pulse(6'd1, 1'b1);
        pulse(6'd32, 1'b1);
        for (index = 0; index < STATES; index = index + 1) begin
            $display("  changes in %0s: %0d", state_name(index), changes[index]);
            if (changes[index] == 0) begin
                $display("  the input never changed in %0s", state_name(index));
                failures = failures + 1;
            end
        end

        // Write 31 during the interphase of a pulse started at 63
        $display("a pulse started at 63, with 31 written at the start of the interphase:");
        fork
            pulse(6'd63, 1'b0);
            begin
                @(negedge bot_e1);
                #1 amplitude = 6'd31;
                $display("  amplitude set to 31 at %t", $time);
            end
        join

        // Close with the monitor and the timing checker
        $display("%0d phase periods compared with the captured amplitude, %0d differed", phase_periods, code_errors);
        monitor.report;
        timing.report;
        if (timing.pulses != 7) begin
            $display("%0d pulses, expected 7", timing.pulses);
            failures = failures + 1;
        end
        failures = failures + code_errors + monitor.errors + timing.errors;
        if (failures == 0) begin
            $display("PASS: amplitude_tb");
            $finish;
        end
        $display("FAIL: amplitude_tb, %0d errors", failures);
        $fatal(1);
    end

endmodule
