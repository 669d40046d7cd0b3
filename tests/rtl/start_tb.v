// Start while busy, start held high, short durations

`timescale 1ns/1ps

module start_case #(
    parameter integer CATHODIC = 160,
    parameter integer INTERPHASE = 100,
    parameter integer ANODIC = 160,
    parameter integer SHORTING = 1000,
    parameter integer RESET_SHORTING = 5000,
    parameter integer GAP = 1,
    parameter NAME = "case"
) (
    input wire clk,
    input wire go,
    output reg done = 1'b0,
    output integer failures = 0
);

    localparam integer PERIOD = 1000;
    localparam integer LENGTH = CATHODIC + INTERPHASE + ANODIC + GAP + SHORTING + GAP;
    localparam integer BACK_TO_BACK = 4;

    reg rst_n = 1'b1;
    reg start = 1'b0;
    reg [5:0] amplitude = 6'd0;
    wire [5:0] code;
    wire top_e1, top_e2, bot_e1, bot_e2, busy;

    reg [5:0] values [0:BACK_TO_BACK];
    integer first;
    integer index;
    integer periods;

    sequencer #(
        .CATHODIC(CATHODIC), .INTERPHASE(INTERPHASE), .ANODIC(ANODIC), .SHORTING(SHORTING),
        .RESET_SHORTING(RESET_SHORTING), .GAP(GAP)
    ) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .amplitude(amplitude), .code(code),
        .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
    );

    sequencer_monitor #(.NAME(NAME)) monitor (
        .clk(clk), .rst_n(rst_n), .code(code),
        .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
    );

    sequencer_checker #(
        .CATHODIC(CATHODIC), .INTERPHASE(INTERPHASE), .ANODIC(ANODIC), .SHORTING(SHORTING),
        .RESET_SHORTING(RESET_SHORTING), .GAP(GAP), .NAME(NAME)
    ) timing (
        .clk(clk), .rst_n(rst_n), .code(code),
        .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
    );

    task expect_true;
        input condition;
        input [8*72:1] what;
        begin
            if (condition)
                $display("%0s:   %0s", NAME, what);
            else begin
                $display("%0s:   not so: %0s", NAME, what);
                failures = failures + 1;
            end
        end
    endtask

    // Move just past the next rising edge
    task next_edge;
        begin
            @(posedge clk);
            #2;
        end
    endtask

    task wait_idle;
        begin
            periods = 0;
            while (busy !== 1'b0 && periods < 2 * LENGTH + RESET_SHORTING + 10) begin
                next_edge;
                periods = periods + 1;
            end
        end
    endtask

    initial begin
        #(PERIOD / 10) rst_n = 1'b0;
        wait (go === 1'b1);
        $display("%0s: cathodic %0d, interphase %0d, anodic %0d, shorting %0d, reset shorting %0d, gap %0d periods",
                 NAME, CATHODIC, INTERPHASE, ANODIC, SHORTING, RESET_SHORTING, GAP);
        values[0] = 6'd7;
        values[1] = 6'd56;
        values[2] = 6'd63;
        values[3] = 6'd1;
        values[4] = 6'd38;

        // Release the reset and wait for idle
        next_edge;
        rst_n = 1'b1;
        wait_idle;
        next_edge;

        // Accept one start, then hold start high in every busy period
        $display("%0s: start accepted once and then held high until the sequencer is idle again", NAME);
        first = timing.pulses;
        amplitude = 6'd45;
        start = 1'b1;
        next_edge;
        expect_true(busy === 1'b1, "busy rose on the edge that sampled start");
        amplitude = 6'd18;
        wait_idle;
        start = 1'b0;
        repeat (LENGTH + 10) next_edge;
        expect_true(timing.pulses == first + 1, "exactly one pulse");
        expect_true(timing.cathodic_code == 6'd45 && timing.anodic_code == 6'd45,
                    "the pulse carried the amplitude of the accepted start, 45");
        expect_true(busy === 1'b0, "idle once start fell");

        // Hold start high for several pulses, with a new amplitude for each
        $display("%0s: start held high for %0d pulses", NAME, BACK_TO_BACK);
        first = timing.pulses;
        amplitude = values[0];
        start = 1'b1;
        for (index = 0; index < BACK_TO_BACK; index = index + 1) begin
            periods = 0;
            while (busy !== 1'b1 && periods < 10) begin
                next_edge;
                periods = periods + 1;
            end
            amplitude = values[index + 1];
            if (index == BACK_TO_BACK - 1)
                start = 1'b0;
            periods = 0;
            while (timing.pulses < first + index + 1 && periods < LENGTH + 10) begin
                next_edge;
                periods = periods + 1;
            end
            $display("%0s:   pulse %0d: code %0d in the cathodic and %0d in the anodic phase, idle periods before it %0d",
                     NAME, index + 1, timing.cathodic_code, timing.anodic_code, timing.idle_periods);
            if (timing.cathodic_code != values[index] || timing.anodic_code != values[index]) begin
                $display("%0s:   not so: code %0d in both phases", NAME, values[index]);
                failures = failures + 1;
            end
            if (index > 0 && timing.idle_periods != 1) begin
                $display("%0s:   not so: one idle period between back-to-back pulses", NAME);
                failures = failures + 1;
            end
        end
        repeat (LENGTH + 10) next_edge;
        expect_true(timing.pulses == first + BACK_TO_BACK, "exactly that many pulses, each with its own amplitude");
        expect_true(busy === 1'b0, "idle once start fell");

        // Close with the monitor and the timing checker
        monitor.report;
        timing.report;
        if (monitor.seen_cathodic == 0 || monitor.seen_anodic == 0 || monitor.seen_shorting == 0) begin
            $display("%0s: the monitor did not see every enable pattern", NAME);
            failures = failures + 1;
        end
        failures = failures + monitor.errors + timing.errors;
        done = 1'b1;
    end

endmodule

module start_tb;

    localparam integer PERIOD = 1000;
    localparam integer CASES = 4;

    reg clk = 1'b0;
    reg [CASES-1:0] go = {CASES{1'b0}};
    wire [CASES-1:0] done;
    wire [31:0] failures [0:CASES-1];
    integer total = 0;
    integer index;

    always #(PERIOD / 2) clk = ~clk;

    start_case #(.NAME("default")) default_durations (
        .clk(clk), .go(go[0]), .done(done[0]), .failures(failures[0]));
    start_case #(
        .CATHODIC(3), .INTERPHASE(2), .ANODIC(3), .SHORTING(5), .RESET_SHORTING(6), .GAP(1), .NAME("short")
    ) short_durations (.clk(clk), .go(go[1]), .done(done[1]), .failures(failures[1]));
    start_case #(
        .CATHODIC(5), .INTERPHASE(2), .ANODIC(3), .SHORTING(4), .RESET_SHORTING(7), .GAP(2), .NAME("uneven")
    ) uneven_durations (.clk(clk), .go(go[2]), .done(done[2]), .failures(failures[2]));
    start_case #(
        .CATHODIC(1), .INTERPHASE(1), .ANODIC(1), .SHORTING(1), .RESET_SHORTING(1), .GAP(1), .NAME("minimum")
    ) minimum_durations (.clk(clk), .go(go[3]), .done(done[3]), .failures(failures[3]));

    // Stop a bench that hangs
    initial begin
        #(40000 * PERIOD);
        $display("FAIL: start_tb timed out");
        $fatal(1);
    end

    // Run the cases one after the other
    initial begin
        $timeformat(-6, 3, " us", 0);
        $display("start_tb: start while busy and start held high, at the default and at short durations");
        for (index = 0; index < CASES; index = index + 1) begin
            go[index] = 1'b1;
            wait (done[index] === 1'b1);
            total = total + failures[index];
        end
        if (total == 0) begin
            $display("PASS: start_tb");
            $finish;
        end
        $display("FAIL: start_tb, %0d errors", total);
        $fatal(1);
    end

endmodule
