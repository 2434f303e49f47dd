// Sweep of the Tupref model over every trim code and temperature, and its filter's step response.
`timescale 1ns / 1ps

module tupref_model_sweep;

    localparam real STEP_NS = 1000.0;

    real        vdd, temp_c;
    logic [5:0] trim;
    logic       trim_mode;
    real        vout;

    // The model reads tupref_model.par from the working folder. Icarus takes a string
    // parameter's override only as a literal, never as another parameter.
    tupref_model #(.STEP_NS(STEP_NS)) model (
        .vdd(vdd), .temp_c(temp_c), .trim(trim), .trim_mode(trim_mode), .vout(vout)
    );

    localparam int  SETTLE_STEPS = 4;

    real supply;
    real temperatures [3];
    real start, final_value, jump, level, previous, now_ns, previous_ns, crossing_ns;
    int  steps;

    initial begin
        if (!$value$plusargs("vdd=%f", supply)) $fatal(1, "tupref_model_sweep: no +vdd=VOLTS");
        vdd       = supply;
        temp_c    = 27.0;
        trim      = 6'd0;
        trim_mode = 1'b1;
        temperatures = '{-40.0, 27.0, 105.0};

        // TRIM MODE SWEEP
        // Samples half a step after the model's own step, so the two never race.
        #(STEP_NS / 2.0);
        foreach (temperatures[t]) begin
            temp_c = temperatures[t];
            for (int code = 0; code < 64; code++) begin
                trim = 6'(code);
                #(SETTLE_STEPS * STEP_NS);
                $display("vout %0.2f %0d %0.9f", temp_c, code, vout);
            end
        end

        // FILTER STEP RESPONSE
        // From code 0 in trim mode to code 63 in normal mode at 27 C. After the floor's jump the
        // rest rises as 1 - exp(-t/tau), so tau is where it reaches 1 - 1/e of the remainder.
        temp_c    = 27.0;
        trim      = 6'd0;
        #(SETTLE_STEPS * STEP_NS);
        start     = vout;
        trim      = 6'd63;
        trim_mode = 1'b0;
        #(STEP_NS);
        final_value = model.target;
        jump        = (vout - start) / (final_value - start);
        level       = vout + (final_value - vout) * (1.0 - $exp(-1.0));
        previous    = vout;
        previous_ns = 0.0;
        crossing_ns = -1.0;
        steps       = 0;
        while (crossing_ns < 0.0 && steps < 100_000_000) begin
            #(STEP_NS);
            steps++;
            now_ns = steps * STEP_NS;
            if ((vout - level) * (final_value - start) >= 0.0)
                crossing_ns = previous_ns + (now_ns - previous_ns) * (level - previous) / (vout - previous);
            previous    = vout;
            previous_ns = now_ns;
        end
        if (crossing_ns <= 0.0) $fatal(1, "tupref_model_sweep: the filter's step never settled");
        $display("step_pole_hz %0.6f", 1e9 / (2.0 * 3.14159265358979 * crossing_ns));
        $display("step_floor %0.6f", jump);
        $finish;
    end

endmodule
