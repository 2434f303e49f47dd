// Real-number model of the Tupref reference macro: trimmed VREF, filter and trim bypass.
`timescale 1ns / 1ps

// PARAMETER FILE
// Bare numbers, one a line, in this order (temperatures in C, voltages in V):
//   1       vdd_reference      supply the fit is centred on
//   2       temp_reference     temperature the fit is centred on
//   3       vref_code0         VREF at code 0, reference supply and temperature
//   4       vref_tc1           first-order temperature coefficient of vref_code0, V/C
//   5       vref_tc2           second-order temperature coefficient of vref_code0, V/C^2
//   6       vref_supply        supply slope of vref_code0, V/V
//   7..12   weight[0..5]       VREF step of each trim bit at the reference point
//   13..18  weight_tc1[0..5]   first-order correction of each weight to PTAT, 1/C
//   19..24  weight_tc2[0..5]   second-order correction of each weight to PTAT, 1/C^2
//   25      weight_supply      relative change of every weight with supply, 1/V
//   26      delta              normal-mode VOUT less trim-mode VOUT at the reference point
//   27      delta_tc1          first-order temperature coefficient of delta, V/C
//   28      delta_tc2          second-order temperature coefficient of delta, V/C^2
//   29      delta_supply       supply slope of delta, V/V
//   30      pole_hz            filter pole
//   31      zero_hz            filter zero; pole_hz / zero_hz is the high-frequency floor
module tupref_model #(
    parameter string PARAM_FILE = "tupref_model.par",
    parameter real   STEP_NS    = 1000.0
) (
    input  real        vdd,
    input  real        temp_c,
    input  logic [5:0] trim,
    input  logic       trim_mode,
    output real        vout
);

    localparam int  COUNT  = 31;
    localparam real KELVIN = 273.15;
    localparam real PI     = 3.14159265358979;

    // PARAMETERS
    real vdd_reference, temp_reference;
    real vref_code0, vref_tc1, vref_tc2, vref_supply;
    real weight [6];
    real weight_tc1 [6];
    real weight_tc2 [6];
    real weight_supply;
    real delta, delta_tc1, delta_tc2, delta_supply;
    real pole_hz, zero_hz;

    real floor_gain, decay;    // filter constants for one step

    real values [COUNT];
    int  file, status;
    real extra;

    initial begin
        file = $fopen(PARAM_FILE, "r");
        if (file == 0) $fatal(1, "tupref_model: cannot open %s", PARAM_FILE);
        for (int i = 0; i < COUNT; i++) begin
            status = $fscanf(file, "%f", values[i]);
            if (status != 1)
                $fatal(1, "tupref_model: %s holds %0d numbers, %0d expected", PARAM_FILE, i, COUNT);
        end
        status = $fscanf(file, "%f", extra);
        if (status == 1) $fatal(1, "tupref_model: %s holds more than %0d numbers", PARAM_FILE, COUNT);
        $fclose(file);

        vdd_reference  = values[0];
        temp_reference = values[1];
        vref_code0     = values[2];
        vref_tc1       = values[3];
        vref_tc2       = values[4];
        vref_supply    = values[5];
        for (int k = 0; k < 6; k++) begin
            weight[k]     = values[6 + k];
            weight_tc1[k] = values[12 + k];
            weight_tc2[k] = values[18 + k];
        end
        weight_supply = values[24];
        delta         = values[25];
        delta_tc1     = values[26];
        delta_tc2     = values[27];
        delta_supply  = values[28];
        pole_hz       = values[29];
        zero_hz       = values[30];
        if (pole_hz <= 0.0 || zero_hz <= pole_hz)
            $fatal(1, "tupref_model: %s needs 0 < pole_hz < zero_hz", PARAM_FILE);
        floor_gain = pole_hz / zero_hz;
        decay      = $exp(-2.0 * PI * pole_hz * STEP_NS * 1e-9);
    end

    // CORE VREF
    // The bit weights are PTAT, because each is the core's PTAT branch current in a segment of
    // the string, with a small correction for the switches and the amplifier.
    function automatic real core_vref(input real supply, input real celsius, input logic [5:0] code);
        real rise, step, ptat, sum;
        rise = celsius - temp_reference;
        step = supply - vdd_reference;
        ptat = (celsius + KELVIN) / (temp_reference + KELVIN);
        sum  = vref_code0 + vref_tc1 * rise + vref_tc2 * rise * rise + vref_supply * step;
        for (int k = 0; k < 6; k++)
            if (code[k])
                sum += weight[k] * ptat * (1.0 + weight_tc1[k] * rise + weight_tc2[k] * rise * rise)
                       * (1.0 + weight_supply * step);
        return sum;
    endfunction

    function automatic real offset(input real supply, input real celsius);
        real rise;
        rise = celsius - temp_reference;
        return delta + delta_tc1 * rise + delta_tc2 * rise * rise + delta_supply * (supply - vdd_reference);
    endfunction

    function automatic real within_supply(input real value, input real supply);
        real top;
        top = supply > 0.0 ? supply : 0.0;
        if (value > top) return top;
        if (value < 0.0) return 0.0;
        return value;
    endfunction

    // FILTER
    // H(s) = (1 + s/wz) / (1 + s/wp) = floor + (1 - floor) / (1 + s/wp), floor = wp/wz.
    // The lowpass state is stepped exactly for an input held over the step. In trim mode the
    // bypass holds it at VREF, as Cs keeps its equilibrium charge, so leaving trim mode moves
    // VOUT by delta alone.
    real vref, target, lowpass;

    task automatic step_filter();
        vref   = within_supply(core_vref(vdd, temp_c, trim), vdd);
        target = within_supply(vref + offset(vdd, temp_c), vdd);
        if (trim_mode === 1'b1) begin
            lowpass = vref;
            vout    = vref;
        end else begin
            lowpass = target + (lowpass - target) * decay;
            vout    = within_supply(floor_gain * target + (1.0 - floor_gain) * lowpass, vdd);
        end
    endtask

    // Starts from a dead part; the first step follows the parameter file.
    initial begin
        lowpass = 0.0;
        vout    = 0.0;
    end

    always #(STEP_NS) step_filter();

endmodule
