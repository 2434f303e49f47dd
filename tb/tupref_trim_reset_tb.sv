// Reset test of the trim sequencer: every output is known after reset, whatever the inputs hold.
`timescale 1ns / 1ps

module tupref_trim_reset_tb;

    logic               clk = 1'b0;
    logic               rst_n, start, meas_valid;
    logic signed [21:0] meas_uv;
    logic        [15:0] step_cycles;
    logic        [23:0] wait_cycles;
    logic        [5:0]  trim;
    logic               trim_mode, meas_req, done, fail;

    always #500 clk = ~clk;

    tupref_trim sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .meas_valid(meas_valid), .meas_uv(meas_uv),
        .step_cycles(step_cycles), .wait_cycles(wait_cycles),
        .trim(trim), .trim_mode(trim_mode), .meas_req(meas_req), .done(done), .fail(fail)
    );

    // CHECK
    // Each port on its own: Icarus gives $isunknown of a concatenation as 1 even when every bit
    // is known.
    logic [4:0] unknown = '0;   // trim, trim_mode, meas_req, done, fail

    task automatic check(input string when);
        logic [4:0] now;
        now = {(^trim) === 1'bx, (^trim_mode) === 1'bx, (^meas_req) === 1'bx,
               (^done) === 1'bx, (^fail) === 1'bx};
        if (now != 5'b0)
            $display("  unknown %s: trim %b, trim_mode %b, meas_req %b, done %b, fail %b",
                     when, trim, trim_mode, meas_req, done, fail);
        unknown |= now;
    endtask

    // STEPS
    // rst_n goes 1 then 0, so the asynchronous reset sees an edge.
    int count;

    initial begin
        start       = 1'bx;
        meas_valid  = 1'bx;
        meas_uv     = 'x;
        step_cycles = 'x;
        wait_cycles = 'x;
        rst_n       = 1'b1;
        #1 rst_n    = 1'b0;
        #1 check("at reset, before any clock");

        repeat (3) @(posedge clk);
        #1 check("in reset, with clocks and unknown inputs");

        start       = 1'b0;
        meas_valid  = 1'b0;
        meas_uv     = '0;
        step_cycles = 16'd10;
        wait_cycles = 24'd100;
        #100 rst_n  = 1'b1;
        repeat (20) @(posedge clk);
        #1 check("after reset, idle");

        count = 0;
        for (int i = 0; i < 5; i++) count += unknown[i];
        $display("unknown_outputs = %0d", count);
        if (count > 0) $fatal(1, "%0d outputs unknown after reset", count);
        $finish;
    end

endmodule
