// Phase sequencer

module sequencer #(
    parameter integer CATHODIC = 160,
    parameter integer INTERPHASE = 100,
    parameter integer ANODIC = 160,
    parameter integer SHORTING = 1000,
    parameter integer RESET_SHORTING = 5000,
    parameter integer GAP = 1
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       start,
    input  wire [5:0] amplitude,
    output reg  [5:0] code,
    output reg        top_e1,
    output reg        top_e2,
    output reg        bot_e1,
    output reg        bot_e2,
    output reg        busy
);

    localparam [3:0] IDLE = 4'd0;
    localparam [3:0] CATHODIC_PHASE = 4'd1;
    localparam [3:0] INTERPHASE_GAP = 4'd2;
    localparam [3:0] ANODIC_PHASE = 4'd3;
    localparam [3:0] SHORTING_GAP = 4'd4;
    localparam [3:0] SHORTING_PHASE = 4'd5;
    localparam [3:0] IDLE_GAP = 4'd6;
    localparam [3:0] RESET_GAP = 4'd7;
    localparam [3:0] RESET_SHORTING_PHASE = 4'd8;

    // The 16-bit counter holds a duration less one
    localparam integer LONGEST = 65536;

    localparam [31:0] CATHODIC_COUNT = CATHODIC - 1;
    localparam [31:0] INTERPHASE_COUNT = INTERPHASE - 1;
    localparam [31:0] ANODIC_COUNT = ANODIC - 1;
    localparam [31:0] SHORTING_COUNT = SHORTING - 1;
    localparam [31:0] RESET_SHORTING_COUNT = RESET_SHORTING - 1;
    localparam [31:0] GAP_COUNT = GAP - 1;

    // Refuse a duration that the counter cannot time
    generate
        if (CATHODIC < 1 || CATHODIC > LONGEST) begin : cathodic_refused
            $fatal(1, "sequencer: CATHODIC must be 1 to 65536 clock periods");
        end
        if (INTERPHASE < 1 || INTERPHASE > LONGEST) begin : interphase_refused
            $fatal(1, "sequencer: INTERPHASE must be 1 to 65536 clock periods");
        end
        if (ANODIC < 1 || ANODIC > LONGEST) begin : anodic_refused
            $fatal(1, "sequencer: ANODIC must be 1 to 65536 clock periods");
        end
        if (SHORTING < 1 || SHORTING > LONGEST) begin : shorting_refused
            $fatal(1, "sequencer: SHORTING must be 1 to 65536 clock periods");
        end
        if (RESET_SHORTING < 1 || RESET_SHORTING > LONGEST) begin : reset_shorting_refused
            $fatal(1, "sequencer: RESET_SHORTING must be 1 to 65536 clock periods");
        end
        if (GAP < 1 || GAP > LONGEST) begin : gap_refused
            $fatal(1, "sequencer: GAP must be 1 to 65536 clock periods");
        end
    endgenerate

    reg [3:0] state;
    reg [3:0] next_state;
    reg [15:0] count;
    reg [15:0] next_count;
    reg [5:0] held;
    reg [5:0] next_held;
    reg [1:0] release_sync;
    wire next_shorting;

    // Synchronise the release of the reset
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    // Step through the phases
    always @(*) begin
        next_state = state;
        next_count = count - 16'd1;
        next_held = held;
        case (state)
            IDLE: begin
                next_count = 16'd0;
                if (start) begin
                    next_state = CATHODIC_PHASE;
                    next_count = CATHODIC_COUNT[15:0];
                    next_held = amplitude;
                end
            end
            CATHODIC_PHASE:
                if (count == 16'd0) begin
                    next_state = INTERPHASE_GAP;
                    next_count = INTERPHASE_COUNT[15:0];
                end
            INTERPHASE_GAP:
                if (count == 16'd0) begin
                    next_state = ANODIC_PHASE;
                    next_count = ANODIC_COUNT[15:0];
                end
            ANODIC_PHASE:
                if (count == 16'd0) begin
                    next_state = SHORTING_GAP;
                    next_count = GAP_COUNT[15:0];
                end
            SHORTING_GAP:
                if (count == 16'd0) begin
                    next_state = SHORTING_PHASE;
                    next_count = SHORTING_COUNT[15:0];
                end
            SHORTING_PHASE, RESET_SHORTING_PHASE:
                if (count == 16'd0) begin
                    next_state = IDLE_GAP;
                    next_count = GAP_COUNT[15:0];
                end
            IDLE_GAP:
                if (count == 16'd0) begin
                    next_state = IDLE;
                    next_count = 16'd0;
                end
            RESET_GAP:
                if (count == 16'd0) begin
                    next_state = RESET_SHORTING_PHASE;
                    next_count = RESET_SHORTING_COUNT[15:0];
                end
            default: begin
                next_state = RESET_GAP;
                next_count = GAP_COUNT[15:0];
            end
        endcase
    end

    assign next_shorting = next_state == SHORTING_PHASE || next_state == RESET_SHORTING_PHASE;

    // Register the state and every output. A reset clears the code and the
    // enables at once, and the sequencer then shorts the electrodes for the
    // reset window before idle.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RESET_GAP;
            count <= GAP_COUNT[15:0];
            held <= 6'd0;
            code <= 6'd0;
            {top_e1, top_e2, bot_e1, bot_e2} <= 4'b0000;
            busy <= 1'b1;
        end else if (!release_sync[1]) begin
            state <= RESET_GAP;
            count <= GAP_COUNT[15:0];
        end else begin
            state <= next_state;
            count <= next_count;
            held <= next_held;
            code <= (next_state == CATHODIC_PHASE || next_state == ANODIC_PHASE) ? next_held : 6'd0;
            bot_e1 <= next_state == CATHODIC_PHASE;
            top_e2 <= next_state == CATHODIC_PHASE || next_shorting;
            top_e1 <= next_state == ANODIC_PHASE || next_shorting;
            bot_e2 <= next_state == ANODIC_PHASE;
            busy <= next_state != IDLE;
        end
    end

endmodule
