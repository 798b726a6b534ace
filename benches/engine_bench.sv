`timescale 1ns / 1fs

// Icarus binds a string parameter override only to a literal, so the table name is a macro.
`ifndef ROUT_TABLE
`define ROUT_TABLE "rout_ideal.txt"
`endif

module engine_bench;

    parameter int SEED = 7;

    // model parameters, with C scaled by each case's RC factor
    localparam real IBR = 1.19e-6;
    localparam real ICH = 1.8e-6;
    localparam real TD = 10e-9;
    localparam real ROUT_NOMINAL = 225 * 2000.0;
    localparam real C_NOMINAL = (0.5e-6 - TD) * ICH / (ROUT_NOMINAL * IBR);

    localparam real REF_PERIOD_NS = 31.25;
    localparam real WINDOW_S = 32768 * 31.25e-9;
    localparam real TARGET_HZ = 1e6;
    localparam real ERROR_LIMIT_PCT = 0.5;
    localparam real DONE_LIMIT_NS = 8e6;
    localparam real END_NS = 11e6;
    localparam real RESET_AT_NS = 2.2e6;
    localparam real RESET_LENGTH_NS = 2000.0;

    // Each window count lies within one count of f times the window, whatever its phase,
    // so two codes whose errors differ by less than two counts can be taken for each other.
    localparam real NEIGHBOUR_COUNTS = 2.0;
    localparam real ENGINE_CODE0_STEP = 6.0;

    // case list
    localparam int HIGH_CASES = 51;
    localparam int LOW_CASES = 36;
    localparam int R6_CASE = HIGH_CASES + LOW_CASES;
    localparam int SILENT_CASE = R6_CASE + 1;
    localparam int STOPPED_CASE = SILENT_CASE + 3;
    localparam int FAST_CASE = STOPPED_CASE + 1;
    localparam int RESET_CASE = FAST_CASE + 1;
    localparam int CASES = RESET_CASE + 1;

    typedef enum int {NORMAL, STOPPED, FAST, RESET} kind_t;

    function automatic kind_t case_kind(input int index);
        if (index == STOPPED_CASE) return STOPPED;
        if (index == FAST_CASE) return FAST;
        if (index == RESET_CASE) return RESET;
        return NORMAL;
    endfunction

    // RC factor, from the frequency at code 52 where a case gives that
    function automatic real factor_of(input real f52, input real td);
        return (0.5 / f52 - td) / (0.5e-6 - TD);
    endfunction

    // The R6 case runs without delay, so that its frequency is the RC factor alone and
    // code 0 reaches the target (1.0000 MHz), as in the review. With TD it would not.
    function automatic real case_td(input int index);
        return index == R6_CASE ? 0.0 : TD;
    endfunction

    function automatic real case_factor(input int index);
        if (index < HIGH_CASES) return 1.25 + 0.001 * index;
        if (index < R6_CASE) return 0.745 + 0.001 * (index - HIGH_CASES);
        if (index == R6_CASE) return factor_of(0.76885e6, 0.0);
        if (index < STOPPED_CASE) return 225.0 / 239.0;
        if (index == FAST_CASE) return factor_of(2.5e6, TD);
        return 1.0;
    endfunction

    // fixed-seed draw in [0, 1) that constant functions can use
    function automatic real draw(input int index, input int salt);
        int unsigned x;
        x = index * 32'h9E3779B1 + salt * 32'h85EBCA77 + SEED * 32'hC2B2AE35;
        x = x ^ (x >> 15);
        x = x * 32'h2C1B3C6D;
        x = x ^ (x >> 12);
        x = x * 32'h297A2D39;
        x = x ^ (x >> 15);
        return (x % 1000003) / 1000003.0;
    endfunction

    function automatic real case_start_delay(input int index);
        if (index >= SILENT_CASE && index < STOPPED_CASE) return 30e-6 + 10e-6 * (index - SILENT_CASE);
        return 3e-6 + 15e-6 * draw(index, 1);
    endfunction

    real rout [0:127];
    int  failures = 0;
    real worst_error_pct = 0.0;
    real worst_done_ns = 0.0;
    event check;

    logic ref_clk = 1'b0;
    always #(REF_PERIOD_NS / 2) ref_clk = ~ref_clk;

    initial begin
        int file;
        file = $fopen(`ROUT_TABLE, "r");
        if (file == 0) $fatal(1, "engine_bench: cannot open %s", `ROUT_TABLE);
        for (int code = 0; code < 128; code++)
            if ($fscanf(file, "%f", rout[code]) != 1) $fatal(1, "engine_bench: short table %s", `ROUT_TABLE);
        $fclose(file);
    end

    function automatic real frequency(input real c, input real td, input int code);
        return 0.5 / (c * rout[code] * IBR / ICH + td);
    endfunction

    for (genvar index = 0; index < CASES; index++) begin : cases
        localparam kind_t KIND = case_kind(index);
        localparam real FACTOR = case_factor(index);
        localparam real C = C_NOMINAL * FACTOR;
        localparam real DELAY = case_td(index);
        localparam real START_DELAY = case_start_delay(index);

        logic       rst_n = 1'b0;
        logic       start = 1'b0;
        logic       en = 1'b0;
        logic       osc_clk;
        logic [6:0] trim;
        logic       done;
        logic       error;

        realtime    start_ns = 0;
        realtime    done_ns = -1;
        realtime    error_ns = -1;
        logic [6:0] code_at_done;

        cal_engine engine (
            .ref_clk(ref_clk), .rst_n(rst_n), .start(start), .osc_clk(osc_clk),
            .trim(trim), .done(done), .error(error)
        );

        spreadtrim_model #(
            .ROUT_FILE(`ROUT_TABLE), .IBR(IBR), .ICH(ICH), .C(C), .TD(DELAY), .START(START_DELAY)
        ) model (
            .en(en), .trim(trim), .clk(osc_clk)
        );

        // stimulus: start tied to en, at a phase of its own against the reference clock
        initial begin
            #(100.0 + 400.0 * draw(index, 2));
            rst_n = 1'b1;
            #(1000.0 + 20000.0 * draw(index, 3));
            start = 1'b1;
            en = KIND != STOPPED;
            start_ns = $realtime;
            if (KIND == RESET) begin
                #(RESET_AT_NS);
                rst_n = 1'b0;
                #(RESET_LENGTH_NS + REF_PERIOD_NS * draw(index, 4));
                rst_n = 1'b1;
                start_ns = $realtime;
                done_ns = -1;
                error_ns = -1;
            end
        end

        always @(posedge done) begin
            done_ns = $realtime;
            code_at_done = trim;
        end

        always @(posedge error) error_ns = $realtime;

        always @(check) begin
            int best;
            real best_error;
            real code_error;
            real error_pct;
            real reach_low;
            real reach_high;
            real bound;
            real step_error;
            real took;
            string problem;

            problem = "";
            took = done_ns - start_ns;
            if (done_ns < 0) problem = "no done";
            else if (took > DONE_LIMIT_NS) problem = $sformatf("done after %.3f ms", took * 1e-6);
            else if (trim !== code_at_done) problem = $sformatf("trim moved from %0d to %0d after done", code_at_done, trim);

            if (problem == "" && (KIND == STOPPED || KIND == FAST)) begin
                if (error !== 1'b1 || error_ns != done_ns) problem = "no error with done";
                else if (trim !== 7'd64) problem = $sformatf("trim %0d after error, not 64", trim);
            end else if (problem == "") begin
                if (took > worst_done_ns) worst_done_ns = took;
                best = 0;
                best_error = 1e9;
                for (int code = 0; code < 128; code++) begin
                    code_error = frequency(C, DELAY, code) / TARGET_HZ - 1.0;
                    if ((code_error < 0 ? -code_error : code_error) < best_error) begin
                        best = code;
                        best_error = code_error < 0 ? -code_error : code_error;
                    end
                end
                code_error = frequency(C, DELAY, trim) / TARGET_HZ - 1.0;
                code_error = code_error < 0 ? -code_error : code_error;
                error_pct = 100.0 * code_error;

                // code 0 is judged on code 1's count plus a fixed step, which adds that step's own error
                bound = NEIGHBOUR_COUNTS;
                if (trim <= 1 && best <= 1) begin
                    step_error = (frequency(C, DELAY, 0) - frequency(C, DELAY, 1)) * WINDOW_S - ENGINE_CODE0_STEP;
                    bound += step_error < 0 ? -step_error : step_error;
                end

                reach_low = frequency(C, DELAY, 127);
                reach_high = frequency(C, DELAY, 0);
                if (error !== 1'b0)
                    problem = "error raised";
                else if (trim != best && (trim > best + 1 || trim + 1 < best))
                    problem = $sformatf("code %0d, best %0d", trim, best);
                else if (trim != best && (code_error - best_error) * TARGET_HZ * WINDOW_S >= bound)
                    problem = $sformatf("code %0d, best %0d, %.2f counts apart (bound %.2f)", trim, best,
                                        (code_error - best_error) * TARGET_HZ * WINDOW_S, bound);
                else if (reach_low <= TARGET_HZ && reach_high >= TARGET_HZ && error_pct > ERROR_LIMIT_PCT)
                    problem = $sformatf("error %.3f%% at code %0d", error_pct, trim);
                if (reach_low <= TARGET_HZ && reach_high >= TARGET_HZ && error_pct > worst_error_pct)
                    worst_error_pct = error_pct;
            end

            if (problem != "") begin
                failures++;
                $display("engine_bench: case %0d (RC factor %.4f, START %.1f us) fails: %s",
                         index, FACTOR, START_DELAY * 1e6, problem);
            end
        end
    end

    initial begin
        #(END_NS);
        ->check;
        #1;
        $display("cases = %0d", CASES);
        $display("worst_error_pct = %.3f", worst_error_pct);
        $display("worst_done_ms = %.4f", worst_done_ns * 1e-6);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
