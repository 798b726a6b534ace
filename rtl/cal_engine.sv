module cal_engine (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       osc_clk,
    output logic [6:0] trim,
    output logic       done,
    output logic       error
);

    localparam logic [6:0] START_CODE = 7'd64;
    localparam int WAIT_CYCLES = 2048;
    localparam int SETTLE_CYCLES = 256;
    localparam int WINDOW_CYCLES = 32768;
    localparam logic [11:0] TARGET = 12'd1024;
    localparam logic [11:0] COUNT_MIN = 12'd512;

    // Code 0 is never counted, so its count is taken as code 1's plus this step.
    // The count goes as 1/ROUT, and 1024 / 173 units is 5.9 counts between codes 0 and 1.
    localparam logic [10:0] CODE0_STEP = 11'd6;

    typedef enum logic [2:0] {
        IDLE,
        WAIT,
        SETTLE,
        COUNT,
        CHOOSE,
        DONE
    } state_t;

    state_t      state;
    logic [1:0]  reset_sync;
    logic [1:0]  start_sync;
    logic [2:0]  osc_sync;
    logic [14:0] timer;
    logic [6:0]  step;
    logic [6:0]  code;
    logic [11:0] edges;
    logic [10:0] count_kept;
    logic [10:0] count_rejected;

    logic        reset_n;
    logic        running;
    logic        osc_rise;
    logic        increment;
    logic [11:0] window_count;
    logic        keep;
    logic        count_bad;
    logic [6:0]  kept_code;
    logic [10:0] above;
    logic [10:0] below;
    logic [6:0]  nearest;

    // reset: asserted at once, released on the reference clock
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // synchronisers and edge detector
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            start_sync <= 2'b00;
            osc_sync   <= 3'b000;
        end else begin
            start_sync <= {start_sync[0], start};
            osc_sync   <= {osc_sync[1:0], osc_clk};
        end

    assign running  = start_sync[1];
    assign osc_rise = osc_sync[1] & ~osc_sync[2];

    // edge count of the window, saturating at 2048
    assign increment    = osc_rise & ~edges[11];
    assign window_count = edges + {11'd0, increment};
    assign keep         = window_count >= TARGET;
    assign count_bad    = window_count < COUNT_MIN || window_count[11];
    assign kept_code    = keep ? code : code & ~step;

    // nearest of the two bracketing codes
    assign above = count_kept - TARGET[10:0];
    assign below = TARGET[10:0] - count_rejected;

    always_comb begin
        if (code == 7'd127)
            nearest = code;
        else if (code == 7'd0)
            nearest = {below, 1'b0} <= {1'b0, CODE0_STEP} ? 7'd1 : 7'd0;
        else
            nearest = below < above ? code + 7'd1 : code;
    end

    // search
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            state          <= IDLE;
            timer          <= 15'd0;
            step           <= 7'd0;
            code           <= START_CODE;
            edges          <= 12'd0;
            count_kept     <= 11'd0;
            count_rejected <= 11'd0;
            done           <= 1'b0;
            error          <= 1'b0;
        end else if (!running) begin
            // an unfinished search leaves the start code, a finished one its code
            if (state != IDLE && state != DONE) code <= START_CODE;
            state <= IDLE;
            done  <= 1'b0;
            error <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= WAIT;
                    timer <= 15'(WAIT_CYCLES - 1);
                    step  <= 7'b1000000;
                    code  <= START_CODE;
                end

                WAIT: begin
                    if (timer != 15'd0) begin
                        timer <= timer - 15'd1;
                    end else begin
                        state <= SETTLE;
                        timer <= 15'(SETTLE_CYCLES - 1);
                    end
                end

                SETTLE: begin
                    if (timer != 15'd0) begin
                        timer <= timer - 15'd1;
                    end else begin
                        state <= COUNT;
                        timer <= 15'(WINDOW_CYCLES - 1);
                        edges <= 12'd0;
                    end
                end

                COUNT: begin
                    edges <= window_count;
                    if (timer != 15'd0) begin
                        timer <= timer - 15'd1;
                    end else if (count_bad) begin
                        code  <= START_CODE;
                        error <= 1'b1;
                        done  <= 1'b1;
                        state <= DONE;
                    end else begin
                        if (keep) count_kept <= window_count[10:0];
                        else      count_rejected <= window_count[10:0];
                        if (step[0]) begin
                            code  <= kept_code;
                            state <= CHOOSE;
                        end else begin
                            code  <= kept_code | (step >> 1);
                            step  <= step >> 1;
                            timer <= 15'(SETTLE_CYCLES - 1);
                            state <= SETTLE;
                        end
                    end
                end

                CHOOSE: begin
                    code  <= nearest;
                    done  <= 1'b1;
                    state <= DONE;
                end

                default: ;
            endcase
        end

    assign trim = code;

endmodule
