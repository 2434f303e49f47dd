// Self-checking bench of the trim sequencer: one production trim on the behavioural model.
`timescale 1ns / 1ps

module tupref_trim_tb;

    // TESTER TIMING
    // A 1 MHz clock. Trim mode follows a code within microseconds, so 100 us is ample. Normal mode
    // waits five time constants of the slowest pole, 6 Hz at the slow corner: 133 ms.
    localparam int STEP_CYCLES = 100;
    localparam int WAIT_CYCLES = 133000;

    localparam real TEMP_C       = 27.0;
    localparam real TARGET       = 1.200;
    localparam int  LIMIT_UV     = 3000;
    localparam int  LATENCY      = 4;        // meter cycles
    localparam int  HOLD_CYCLES  = 2000;
    localparam int  MAX_CYCLES   = 4 * WAIT_CYCLES + 20 * STEP_CYCLES + 10000;
    localparam int  TIE_UV       = 100;      // filter residue after five time constants
    localparam real PART_STEP_NS = 1000.0;
    localparam real TABLE_STEP_NS = 1.0e6;

    // CASE
    // Every model reads tupref_model.par from the working folder, because Icarus takes a string
    // parameter's override only as a literal.
    string name;
    real   supply, celsius;
    int    reset_at;     // cycles after start, 0 for no reset
    int    failures = 0;

    logic        [15:0] step_cycles;
    logic        [23:0] wait_cycles;

    initial begin
        if (!$value$plusargs("case=%s", name)) $fatal(1, "tupref_trim_tb: no +case=NAME");
        if (!$value$plusargs("vdd=%f", supply)) $fatal(1, "tupref_trim_tb: no +vdd=VOLTS");
        if (!$value$plusargs("reset_at=%d", reset_at)) reset_at = 0;
        celsius     = TEMP_C;
        step_cycles = 16'(STEP_CYCLES);
        wait_cycles = 24'(WAIT_CYCLES);
    end

    logic clk = 1'b0;

    always #500 clk = ~clk;

    // PART UNDER TRIM
    real                vout;
    logic               rst_n, start, meas_valid, meas_req, trim_mode, done, fail;
    logic signed [21:0] meas_uv;
    logic        [5:0]  trim;

    tupref_model #(.STEP_NS(PART_STEP_NS)) part (
        .vdd(supply), .temp_c(celsius), .trim(trim), .trim_mode(trim_mode), .vout(vout)
    );

    tupref_trim sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .meas_valid(meas_valid), .meas_uv(meas_uv),
        .step_cycles(step_cycles), .wait_cycles(wait_cycles),
        .trim(trim), .trim_mode(trim_mode), .meas_req(meas_req), .done(done), .fail(fail)
    );

    // METER
    // Rounded to 1 uV and saturated to the 22-bit word.
    function automatic int reading_uv(input real volts);
        real microvolts;
        microvolts = (volts - TARGET) * 1.0e6;
        if (microvolts >= 2097151.0) return 2097151;
        if (microvolts <= -2097152.0) return -2097152;
        return $rtoi($floor(microvolts + 0.5));
    endfunction

    function automatic int magnitude(input int value);
        return value < 0 ? -value : value;
    endfunction

    logic requested;
    int   latency_left;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            requested    <= 1'b0;
            latency_left <= 0;
            meas_valid   <= 1'b0;
            meas_uv      <= '0;
        end else begin
            requested  <= meas_req;
            meas_valid <= 1'b0;
            if (latency_left == 1) begin
                meas_uv    <= 22'(reading_uv(vout));
                meas_valid <= 1'b1;
            end
            if (latency_left > 0) latency_left <= latency_left - 1;
            else if (meas_req && !requested) latency_left <= LATENCY;
        end
    end

    // EXPECTED VOUT AT EVERY CODE
    // A model for each code and mode, stepped once a millisecond, settles while the trim runs.
    real trim_table [64];
    real normal_table [64];
    real last_trim_table [64];
    real last_normal_table [64];
    event sample_tables;

    for (genvar k = 0; k < 64; k++) begin : at_code
        real trim_vout, normal_vout;

        tupref_model #(.STEP_NS(TABLE_STEP_NS)) in_trim_mode (
            .vdd(supply), .temp_c(celsius), .trim(6'(k)), .trim_mode(1'b1), .vout(trim_vout)
        );
        tupref_model #(.STEP_NS(TABLE_STEP_NS)) in_normal_mode (
            .vdd(supply), .temp_c(celsius), .trim(6'(k)), .trim_mode(1'b0), .vout(normal_vout)
        );

        always @(sample_tables) begin
            last_trim_table[k]   = trim_table[k];
            last_normal_table[k] = normal_table[k];
            trim_table[k]        = trim_vout;
            normal_table[k]      = normal_vout;
        end
    end

    // PROCEDURE ON THE TABLES
    int expected_found, expected_centre, expected_code, best_code;

    task automatic expect_result();
        int found, trial, least;

        found = 0;
        for (int b = 5; b >= 0; b--) begin
            trial = found | (1 << b);
            if (reading_uv(trim_table[trial]) <= 0) found = trial;
        end
        expected_found  = found;
        expected_centre = found;
        if (found < 63 && magnitude(reading_uv(trim_table[found + 1])) < magnitude(reading_uv(trim_table[found])))
            expected_centre = found + 1;

        expected_code = expected_centre;
        least = magnitude(reading_uv(normal_table[expected_centre]));
        if (expected_centre > 0 && magnitude(reading_uv(normal_table[expected_centre - 1])) < least) begin
            expected_code = expected_centre - 1;
            least = magnitude(reading_uv(normal_table[expected_code]));
        end
        if (expected_centre < 63 && magnitude(reading_uv(normal_table[expected_centre + 1])) < least)
            expected_code = expected_centre + 1;

        best_code = 0;
        for (int c = 1; c < 64; c++)
            if (magnitude(reading_uv(normal_table[c])) < magnitude(reading_uv(normal_table[best_code])))
                best_code = c;
    endtask

    // MONITOR
    // Blocking assignments throughout: the monitor reads every pin before the edge's updates.
    int   cycle = 0, changed_at = 0, readings = 0, restart = 0;
    int   read_code [32];
    logic read_mode [32];
    logic sampled_req = 1'b0;
    logic [6:0] sampled_pins = '0;

    task automatic miss(input string what);
        failures++;
        $display("  %s: %s", name, what);
    endtask

    always @(posedge clk) begin
        cycle++;

        if ({trim_mode, trim} != sampled_pins) begin
            changed_at = cycle;
            if (sampled_req && meas_req)
                miss($sformatf("code changed to %0d during a reading", trim));
        end

        if (meas_req && !sampled_req) begin
            if (trim_mode && cycle - changed_at < STEP_CYCLES)
                miss($sformatf("code %0d read %0d cycles after it was set in trim mode", trim, cycle - changed_at));
            if (!trim_mode && cycle - changed_at < WAIT_CYCLES)
                miss($sformatf("code %0d read %0d cycles after it was set in normal mode", trim, cycle - changed_at));
            if (readings < 32) begin
                read_code[readings] = int'(trim);
                read_mode[readings] = trim_mode;
            end
            readings++;
        end

        sampled_req  = meas_req;
        sampled_pins = {trim_mode, trim};
    end

    // READINGS OF THE LAST TRIM
    // Trim mode for the search and the pair, then exactly the centre and its neighbours, clamped
    // to 0 and 63, each once.
    task automatic check_readings();
        int first, last, centre, normal, expected_count;
        int seen [64];

        last = readings < 32 ? readings : 32;
        first = -1;
        for (int i = restart; i < last; i++)
            if (!read_mode[i] && first < 0) first = i;
        if (first < 0) begin
            miss("no reading in normal mode");
            return;
        end

        expected_count = expected_found < 63 ? 8 : 7;
        if (first - restart != expected_count)
            miss($sformatf("%0d readings in trim mode, expected %0d", first - restart, expected_count));

        centre = read_code[first];
        expected_count = 1 + (centre > 0 ? 1 : 0) + (centre < 63 ? 1 : 0);
        if (last - first != expected_count)
            miss($sformatf("%0d readings in normal mode about code %0d, expected %0d", last - first, centre, expected_count));

        for (int c = 0; c < 64; c++) seen[c] = 0;
        for (int i = first; i < last; i++) begin
            normal = read_code[i];
            if (read_mode[i])
                miss("trim mode set again after the search");
            else if (normal < centre - 1 || normal > centre + 1)
                miss($sformatf("code %0d read in normal mode, outside the clamped neighbours of %0d", normal, centre));
            else if (seen[normal] > 0)
                miss($sformatf("code %0d read twice in normal mode", normal));
            seen[normal]++;
        end

        if (magnitude(reading_uv(trim_table[centre])) > magnitude(reading_uv(trim_table[expected_centre])) + TIE_UV)
            miss($sformatf("search kept code %0d, expected %0d", centre, expected_centre));
    endtask

    // STEPS
    task automatic pulse_start();
        @(posedge clk);
        #100 start = 1'b1;
        @(posedge clk);
        #100 start = 1'b0;
    endtask

    task automatic wait_done();
        int waited;
        waited = 0;
        while (done !== 1'b1 && waited < MAX_CYCLES) begin
            @(posedge clk);
            waited++;
        end
        if (done !== 1'b1) miss($sformatf("no done within %0d cycles", MAX_CYCLES));
    endtask

    task automatic check_hold();
        logic [8:0] held;
        held = {done, fail, trim_mode, trim};
        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            if ({done, fail, trim_mode, trim} !== held || meas_req !== 1'b0) begin
                miss("outputs moved after done");
                return;
            end
        end
    endtask

    task automatic check_reset_values();
        if (trim !== 6'd32 || trim_mode !== 1'b0 || meas_req !== 1'b0 || done !== 1'b0 || fail !== 1'b0)
            miss($sformatf("reset gives trim %0d, trim_mode %b, meas_req %b, done %b, fail %b",
                           trim, trim_mode, meas_req, done, fail));
    endtask

    function automatic real real_magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Two samples a table step apart agree within 10 nV.
    task automatic settle_tables();
        int   tries;
        logic moving;
        tries  = 0;
        moving = 1'b1;
        -> sample_tables;
        while (moving && tries < 1000) begin
            #(TABLE_STEP_NS);
            -> sample_tables;
            #1;
            moving = 1'b0;
            for (int c = 0; c < 64; c++)
                if (real_magnitude(trim_table[c] - last_trim_table[c]) > 1.0e-8
                    || real_magnitude(normal_table[c] - last_normal_table[c]) > 1.0e-8)
                    moving = 1'b1;
            tries++;
        end
        if (moving) miss("the model's VOUT did not settle at every code");
    endtask

    // RUN
    int   kept, kept_uv, expected_uv, best_uv;
    logic kept_fail;

    initial begin
        start      = 1'b0;
        rst_n      = 1'b1;
        #1 rst_n   = 1'b0;
        repeat (3) @(posedge clk);
        check_reset_values();
        #100 rst_n = 1'b1;

        pulse_start();

        if (reset_at > 0) begin
            repeat (reset_at) @(posedge clk);
            if (trim_mode !== 1'b1) miss("reset comes after the search");
            #123 rst_n = 1'b0;
            #1 check_reset_values();
            repeat (5) @(posedge clk);
            #100 rst_n = 1'b1;
            restart = readings;
            pulse_start();
        end

        wait_done();
        kept      = int'(trim);
        kept_fail = fail;
        check_hold();

        settle_tables();
        expect_result();
        check_readings();

        kept_uv     = reading_uv(normal_table[kept]);
        expected_uv = reading_uv(normal_table[expected_code]);
        best_uv     = reading_uv(normal_table[best_code]);
        if (magnitude(kept_uv) > magnitude(expected_uv) + TIE_UV)
            miss($sformatf("kept code %0d, expected %0d", kept, expected_code));
        if (kept_fail !== (magnitude(kept_uv) > LIMIT_UV))
            miss($sformatf("fail is %b with an error of %0d uV", kept_fail, kept_uv));

        $display("case %-16s kept code %2d, error %9.3f mV, fail %b; expected code %2d (%9.3f mV), best of 64 code %2d (%9.3f mV)",
                 name, kept, kept_uv / 1000.0, kept_fail, expected_code, expected_uv / 1000.0,
                 best_code, best_uv / 1000.0);
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "%0d failures", failures);
        $finish;
    end

endmodule
