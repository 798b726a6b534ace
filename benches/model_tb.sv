`timescale 1ns / 1fs

// Icarus 13 cannot bind a string parameter that is passed on by name, so the
// file names come in as macros (-DROUT_FILE=\"path\")
`ifndef ROUT_FILE
`define ROUT_FILE ""
`endif
`ifndef CODE_FILE
`define CODE_FILE ""
`endif

module model_tb #(
    parameter real IBR = 1.19e-6,
    parameter real ICH = 1.8e-6,
    parameter real C = 1.68e-12,
    parameter real TD = 10e-9,
    parameter real START = 5e-6,
    parameter int PERIODS = 20
);

    logic       en = 1'b0;
    logic [6:0] trim;
    logic       clk;
    int         code;
    realtime    enabled, first, last;

    spreadtrim_model #(
        .ROUT_FILE(`ROUT_FILE), .IBR(IBR), .ICH(ICH), .C(C), .TD(TD), .START(START),
        .CODE_FILE(`CODE_FILE)
    ) dut (
        .en(en), .trim(trim), .clk(clk)
    );

    // code from the command line, en after 1 us
    initial begin
        if (!$value$plusargs("code=%d", code) || code < 0 || code > 127)
            $fatal(1, "model_tb: give +code=0 to 127");
        trim = code[6:0];
        #1000;
        en = 1'b1;
        enabled = $realtime;

        // the first rising edge opens the window
        @(posedge clk);
        first = $realtime;
        repeat (PERIODS) @(posedge clk);
        last = $realtime;
        $display("code = %0d", code);
        $display("start_us = %.9g", (first - enabled) * 1e-3);
        $display("period_ns = %.9g", (last - first) / PERIODS);
        $display("freq_mhz = %.9g", 1e3 * PERIODS / (last - first));
        $finish;
    end

    // a model that never starts must not hang the bench
    initial begin
        #(1000 + START * 1e9 + 100 * PERIODS * 1000);
        $fatal(1, "model_tb: the clock did not run");
    end

endmodule
