`timescale 1ns / 1fs

// real-number model of the spreadtrim oscillator at one corner and temperature
module spreadtrim_model #(
    parameter string ROUT_FILE = "",  // ROUT in ohm, one line a code from 0 to 127
    parameter real IBR = 1.19e-6,     // current into ROUT (A)
    parameter real ICH = 1.8e-6,      // charge current (A)
    parameter real C = 1.68e-12,      // timing capacitor, parasitics included (F)
    parameter real TD = 10e-9,        // comparator and latch delay, hysteresis included (s)
    parameter real START = 5e-6,      // enable to the first ramp (s)
    parameter string CODE_FILE = ""   // optional IBR, ICH, C and TD per code, one line a code
) (
    input  logic       en,
    input  logic [6:0] trim,
    output logic       clk
);

    real rout [0:127];
    real ibr [0:127];
    real ich [0:127];
    real c [0:127];
    real td [0:127];
    real half_period;
    int  phase;

    // routpair dc table
    initial begin
        int file;
        int code;
        if (ROUT_FILE == "") $fatal(1, "spreadtrim_model: ROUT_FILE is not set");
        file = $fopen(ROUT_FILE, "r");
        if (file == 0) $fatal(1, "spreadtrim_model: cannot open %s", ROUT_FILE);
        for (code = 0; code < 128; code++)
            if ($fscanf(file, "%f", rout[code]) != 1 || rout[code] <= 0.0)
                $fatal(1, "spreadtrim_model: %s has no positive ROUT for code %0d", ROUT_FILE, code);
        $fclose(file);
    end

    // IBR, ICH, C and TD, per code when CODE_FILE is given
    initial begin
        int file;
        int code;
        for (code = 0; code < 128; code++) begin
            ibr[code] = IBR;
            ich[code] = ICH;
            c[code] = C;
            td[code] = TD;
        end
        if (CODE_FILE != "") begin
            file = $fopen(CODE_FILE, "r");
            if (file == 0) $fatal(1, "spreadtrim_model: cannot open %s", CODE_FILE);
            for (code = 0; code < 128; code++)
                if ($fscanf(file, "%f %f %f %f", ibr[code], ich[code], c[code], td[code]) != 4
                    || ibr[code] <= 0.0 || ich[code] <= 0.0 || c[code] <= 0.0 || td[code] < 0.0)
                    $fatal(1, "spreadtrim_model: %s has no IBR, ICH, C and TD for code %0d", CODE_FILE, code);
            $fclose(file);
        end
    end

    // T = 2 (C VTH / ICH + TD), VTH = ROUT IBR, trim read at the start of each ramp
    function automatic real half_period_s(input logic [6:0] code);
        real vth;
        vth = rout[code] * ibr[code];
        return c[code] * vth / ich[code] + td[code];
    endfunction

    initial clk = 1'b0;

    // clk is high while C1 charges, and en low stops it at once
    always begin
        clk = 1'b0;
        wait (en === 1'b1);
        phase = 0;
        fork : running
            begin
                #(START * 1e9);
                forever begin
                    clk = (phase == 0);
                    half_period = half_period_s(trim);
                    #(half_period * 1e9);
                    phase = 1 - phase;
                end
            end
            begin
                wait (en !== 1'b1);
            end
        join_any
        disable running;
    end

endmodule
