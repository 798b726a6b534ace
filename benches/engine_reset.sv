`timescale 1ns / 1fs

`ifndef ROUT_TABLE
`define ROUT_TABLE "rout_ideal.txt"
`endif

module engine_reset;

    localparam real REF_PERIOD_NS = 31.25;
    localparam real SEARCH_LIMIT_NS = 8e6;

    logic ref_clk = 1'b0;
    always #(REF_PERIOD_NS / 2) ref_clk = ~ref_clk;

    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       en = 1'b0;
    logic       osc_clk;
    logic [6:0] rtl_trim;
    logic       rtl_done;
    logic       rtl_error;
    logic [6:0] gate_trim;
    logic       gate_done;
    logic       gate_error;

    cal_engine rtl (
        .ref_clk(ref_clk), .rst_n(rst_n), .start(start), .osc_clk(osc_clk),
        .trim(rtl_trim), .done(rtl_done), .error(rtl_error)
    );

`ifdef NETLIST
    cal_engine_netlist gates (
        .ref_clk(ref_clk), .rst_n(rst_n), .start(start), .osc_clk(osc_clk),
        .trim(gate_trim), .done(gate_done), .error(gate_error)
    );
`else
    assign {gate_trim, gate_done, gate_error} = {rtl_trim, rtl_done, rtl_error};
`endif

    spreadtrim_model #(.ROUT_FILE(`ROUT_TABLE), .START(5e-6)) model (
        .en(en), .trim(rtl_trim), .clk(osc_clk)
    );

    // output bits seen unknown once the first reset has ended
    logic       checking = 1'b0;
    logic [8:0] rtl_unknown = '0;
    logic [8:0] gate_unknown = '0;
    int         mismatches = 0;

    function automatic logic [8:0] unknown_bits(input logic [8:0] value);
        for (int bit_index = 0; bit_index < 9; bit_index++)
            unknown_bits[bit_index] = value[bit_index] === 1'bx || value[bit_index] === 1'bz;
    endfunction

    always @(rtl_trim, rtl_done, rtl_error, negedge ref_clk)
        if (checking) rtl_unknown |= unknown_bits({rtl_trim, rtl_done, rtl_error});

    always @(gate_trim, gate_done, gate_error, negedge ref_clk)
        if (checking) gate_unknown |= unknown_bits({gate_trim, gate_done, gate_error});

    // Icarus miscounts $countones of an expression, so bits are counted here
    function automatic int ones(input logic [8:0] value);
        ones = 0;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if (value[bit_index] === 1'b1) ones++;
    endfunction

    // outputs settle well inside half a reference period, so both are compared on the falling edge
    always @(negedge ref_clk)
        if (checking && {gate_trim, gate_done, gate_error} !== {rtl_trim, rtl_done, rtl_error})
            mismatches++;

    task automatic search_to_done(input string name);
        fork : waiting
            wait (rtl_done === 1'b1 && gate_done === 1'b1);
            begin
                #(SEARCH_LIMIT_NS);
                $fatal(1, "engine_reset: %s search did not finish", name);
            end
        join_any
        disable waiting;
    endtask

    initial begin
        // first reset released between clock edges, start soon after
        #1010.3;
        rst_n = 1'b1;
        checking = 1'b1;
        #2017.1;
        en = 1'b1;
        start = 1'b1;
        search_to_done("first");
        #5000;

        // start falls and rises, then a reset in the middle of that search
        start = 1'b0;
        #3000;
        start = 1'b1;
        #2.5e6;
        rst_n = 1'b0;
        #1503.7;
        rst_n = 1'b1;
        search_to_done("second");
        #5000;

        $display("rtl_unknown_outputs = %0d", ones(rtl_unknown));
`ifdef NETLIST
        $display("netlist_unknown_outputs = %0d", ones(gate_unknown));
        $display("netlist_mismatches = %0d", mismatches);
`endif
        $display("code = %0d", rtl_trim);
        $display("unknown_outputs = %0d", ones(rtl_unknown | gate_unknown));
        $finish;
    end

endmodule
