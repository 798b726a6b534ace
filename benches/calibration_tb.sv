`timescale 1ns / 1fs

// Icarus binds a string parameter override only to a literal, so the table names are macros
`ifndef ROUT_FILE
`define ROUT_FILE ""
`endif
`ifndef CODE_FILE
`define CODE_FILE ""
`endif

module calibration_tb #(
    parameter real IBR = 1.19e-6,
    parameter real ICH = 1.8e-6,
    parameter real C = 1.68e-12,
    parameter real TD = 10e-9,
    parameter real START = 5e-6,
    parameter int PERIODS = 100
);

    localparam real REF_HALF_NS = 15.625;
    localparam real RUN_NS = 8e6;
    localparam int NOMINAL_CODE = 52;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic [6:0] trim;
    logic       done, error;
    logic       clk, clk_untrimmed;
    realtime    started, finished;

    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    // the engine and the oscillator it trims, start tied to en
    cal_engine engine (
        .ref_clk(ref_clk), .rst_n(rst_n), .start(en), .osc_clk(clk),
        .trim(trim), .done(done), .error(error)
    );

    spreadtrim_model #(
        .ROUT_FILE(`ROUT_FILE), .IBR(IBR), .ICH(ICH), .C(C), .TD(TD), .START(START),
        .CODE_FILE(`CODE_FILE)
    ) oscillator (
        .en(en), .trim(trim), .clk(clk)
    );

    // the same part left at the nominal code
    spreadtrim_model #(
        .ROUT_FILE(`ROUT_FILE), .IBR(IBR), .ICH(ICH), .C(C), .TD(TD), .START(START),
        .CODE_FILE(`CODE_FILE)
    ) untrimmed (
        .en(en), .trim(7'(NOMINAL_CODE)), .clk(clk_untrimmed)
    );

    function automatic real error_pct(input real freq_mhz);
        return 100.0 * (freq_mhz - 1.0);
    endfunction

    task automatic mean_freq_mhz(input bit trimmed, output real freq_mhz);
        realtime first;
        if (trimmed) begin
            @(posedge clk) first = $realtime;
            repeat (PERIODS) @(posedge clk);
        end else begin
            @(posedge clk_untrimmed) first = $realtime;
            repeat (PERIODS) @(posedge clk_untrimmed);
        end
        freq_mhz = 1e3 * PERIODS / ($realtime - first);
    endtask

    // reset, then en and start together at a time off the reference grid
    initial begin
        real untrimmed_mhz, trimmed_mhz;
        #(200.0) rst_n = 1'b1;
        #(1000.3) en = 1'b1;
        started = $realtime;
        mean_freq_mhz(1'b0, untrimmed_mhz);

        fork : search
            begin
                @(posedge done);
                finished = $realtime;
            end
            begin
                #(RUN_NS);
                $display("calibration_tb: done not asserted within %.3f ms", RUN_NS * 1e-6);
                $fatal(1);
            end
        join_any
        disable search;

        mean_freq_mhz(1'b1, trimmed_mhz);
        $display("code = %0d", trim);
        $display("engine_error = %0d", error);
        $display("done_ms = %.6f", (finished - started) * 1e-6);
        $display("untrimmed_freq_mhz = %.6f", untrimmed_mhz);
        $display("untrimmed_error_pct = %.4f", error_pct(untrimmed_mhz));
        $display("freq_mhz = %.6f", trimmed_mhz);
        $display("signed_error_pct = %.4f", error_pct(trimmed_mhz));
        $display("error_pct = %.4f", error_pct(trimmed_mhz) < 0 ? -error_pct(trimmed_mhz) : error_pct(trimmed_mhz));
        $finish;
    end

endmodule
