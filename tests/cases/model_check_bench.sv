// Drives the Tupref model through a dead supply, a low supply and a normal-mode settle.
`timescale 1ns / 1ps

module model_check_bench;

    localparam real STEP_NS = 1000.0;

    real        vdd, temp_c;
    logic [5:0] trim;
    logic       trim_mode;
    real        vout;

    tupref_model #(.STEP_NS(STEP_NS)) model (
        .vdd(vdd), .temp_c(temp_c), .trim(trim), .trim_mode(trim_mode), .vout(vout)
    );

    initial begin
        temp_c    = 27.0;
        trim      = 6'd0;
        trim_mode = 1'b1;

        vdd = 0.0;
        #(4.5 * STEP_NS);
        $display("dead_trim %0.9f", vout);
        trim_mode = 1'b0;
        #(4 * STEP_NS);
        $display("dead_normal %0.9f", vout);

        vdd = 0.9;
        trim_mode = 1'b1;
        #(4 * STEP_NS);
        $display("low_trim %0.9f", vout);

        vdd = 1.8;
        #(4 * STEP_NS);
        $display("trim %0.9f", vout);
        trim_mode = 1'b0;
        #(200_000 * STEP_NS);
        $display("normal %0.9f", vout);
        $finish;
    end

endmodule
