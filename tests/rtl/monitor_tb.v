// Monitor on every output combination

`timescale 1ns/1ps

module monitor_tb;

    localparam integer PERIOD = 1000;

    reg clk = 1'b0;
    reg rst_n = 1'b1;
    reg [5:0] code = 6'bx;
    reg top_e1 = 1'bx;
    reg top_e2 = 1'bx;
    reg bot_e1 = 1'bx;
    reg bot_e2 = 1'bx;
    reg busy = 1'bx;

    integer failures = 0;
    integer cases = 0;
    integer flagged = 0;
    integer pattern;
    integer level;
    integer amplitude;

    always #(PERIOD / 2) clk = ~clk;

    sequencer_monitor monitor (
        .clk(clk), .rst_n(rst_n), .code(code),
        .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
    );

    // Hold the outputs over one falling and one rising edge, and compare what
    // the monitor flagged. Each call starts and ends just after a rising edge.
    task apply;
        input [3:0] enables;
        input [5:0] value;
        input state;
        input expect_unknown;
        reg legal, together, stray, unbusy;
        integer unknown, illegal, shoot_through, stray_code, idle_enables;
        begin
            unknown = monitor.unknown;
            illegal = monitor.illegal;
            shoot_through = monitor.shoot_through;
            stray_code = monitor.stray_code;
            idle_enables = monitor.idle_enables;
            {top_e1, top_e2, bot_e1, bot_e2} = enables;
            code = value;
            busy = state;
            @(posedge clk);
            #(PERIOD / 20);
            cases = cases + 1;

            // Work out what must be flagged
            legal = enables == 4'b0000 || enables == 4'b0110 || enables == 4'b1001 || enables == 4'b1100;
            together = (enables[3] && enables[1]) || (enables[2] && enables[0]);
            stray = value != 6'd0 && enables != 4'b0110 && enables != 4'b1001;
            unbusy = enables != 4'b0000 && !state;
            if (expect_unknown) begin
                legal = 1'b1;
                together = 1'b0;
                stray = 1'b0;
                unbusy = 1'b0;
            end
            if (monitor.unknown - unknown != (expect_unknown ? 2 : 0)
                    || monitor.illegal - illegal != (legal ? 0 : 2)
                    || monitor.shoot_through - shoot_through != (together ? 2 : 0)
                    || monitor.stray_code - stray_code != (stray ? 2 : 0)
                    || monitor.idle_enables - idle_enables != (unbusy ? 2 : 0)) begin
                $display("  enables %b, code %b, busy %b: flagged unknown %0d, illegal %0d, together %0d, stray code %0d, not busy %0d; expected %0d %0d %0d %0d %0d",
                         enables, value, state,
                         monitor.unknown - unknown, monitor.illegal - illegal, monitor.shoot_through - shoot_through,
                         monitor.stray_code - stray_code, monitor.idle_enables - idle_enables,
                         expect_unknown ? 2 : 0, legal ? 0 : 2, together ? 2 : 0, stray ? 2 : 0, unbusy ? 2 : 0);
                failures = failures + 1;
            end
            if (!legal || together || stray || unbusy || expect_unknown)
                flagged = flagged + 1;
        end
    endtask

    // Stop a bench that hangs
    initial begin
        #(1000 * PERIOD);
        $display("FAIL: monitor_tb timed out");
        $fatal(1);
    end

    initial begin
        $timeformat(-6, 3, " us", 0);
        $display("monitor_tb: the monitor against every enable pattern, busy level and a zero and a non-zero code");

        // Check that unknown outputs before the first reset are not flagged
        repeat (3) @(posedge clk);
        if (monitor.checks != 0 || monitor.errors != 0) begin
            $display("  the monitor checked before the first reset: %0d checks, %0d errors", monitor.checks, monitor.errors);
            failures = failures + 1;
        end
        $display("no checks before the first reset");

        // Arm the monitor with a reset
        #(PERIOD / 10);
        rst_n = 1'b0;
        {top_e1, top_e2, bot_e1, bot_e2} = 4'b0000;
        code = 6'd0;
        busy = 1'b1;
        @(posedge clk);
        #(PERIOD / 10) rst_n = 1'b1;

        // Try every combination
        for (pattern = 0; pattern < 16; pattern = pattern + 1)
            for (level = 0; level < 2; level = level + 1)
                for (amplitude = 0; amplitude < 64; amplitude = amplitude + 37)
                    apply(pattern[3:0], amplitude[5:0], level[0], 1'b0);
        $display("%0d combinations of enables, busy and code tried, %0d must be flagged", cases, flagged);

        // Try unknown values on each output
        apply(4'b0000, 6'b000x00, 1'b1, 1'b1);
        apply(4'bx000, 6'd0, 1'b1, 1'b1);
        apply(4'b0x00, 6'd0, 1'b1, 1'b1);
        apply(4'b00x0, 6'd0, 1'b1, 1'b1);
        apply(4'b000z, 6'd0, 1'b1, 1'b1);
        apply(4'b0000, 6'd0, 1'bx, 1'b1);
        $display("%0d cases in all, %0d must be flagged", cases, flagged);

        monitor.report;
        if (failures == 0) begin
            $display("PASS: monitor_tb");
            $finish;
        end
        $display("FAIL: monitor_tb, %0d cases flagged wrongly", failures);
        $fatal(1);
    end

endmodule
