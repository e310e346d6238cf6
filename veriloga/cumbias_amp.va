// cumbias_amp behavioural model

`include "constants.vams"
`include "disciplines.vams"

module cumbias_amp(VDD, VSS, INP, INN, OUT, IREF);
    inout VDD, VSS, INP, INN, OUT, IREF;
    electrical VDD, VSS, INP, INN, OUT, IREF;
    electrical first, second;

    // Figures at tt and 27 C after extraction
    parameter real dc_gain_db = 70.04066 from (0:inf);         // dc_gain, 70.04 dB
    parameter real ugf = 29.05633e6 from (0:inf);              // ugf, 29.06 MHz
    parameter real phase_margin_deg = 77.2973 from (0:90);     // phase_margin, 77.30 deg
    parameter real slew_rate = 13.530274e6 from (0:inf);       // slew_rate, 13.53 V/us
    parameter real supply_current = 159.249e-6 from [0:inf);   // supply_current, 202.258 uA less the load's 33.000 uA and IREF's 10.009 uA
    parameter real iref = 10.009e-6 from [0:inf);              // iref_value at 1.0 V, 10.009 uA
    parameter real swing_high = 15.32e-3 from [0:inf);         // not characterised: measured once below VDD on the extracted netlist by benches/model/swing.sp
    parameter real swing_low = 0 from [0:inf);                 // not characterised: measured there at 7 nV above VSS, so at the rail

    // Ratios to tt at 27 C, at 0, 27 and 120 C, set for each corner by benches/model/cumbias_amp.spice
    parameter real dc_gain_ratio_0 = 1 from (0:inf);
    parameter real dc_gain_ratio_27 = 1 from (0:inf);
    parameter real dc_gain_ratio_120 = 1 from (0:inf);
    parameter real ugf_ratio_0 = 1 from (0:inf);
    parameter real ugf_ratio_27 = 1 from (0:inf);
    parameter real ugf_ratio_120 = 1 from (0:inf);
    parameter real phase_margin_ratio_0 = 1 from (0:inf);
    parameter real phase_margin_ratio_27 = 1 from (0:inf);
    parameter real phase_margin_ratio_120 = 1 from (0:inf);
    parameter real slew_rate_ratio_0 = 1 from (0:inf);
    parameter real slew_rate_ratio_27 = 1 from (0:inf);
    parameter real slew_rate_ratio_120 = 1 from (0:inf);
    parameter real supply_current_ratio_0 = 1 from (0:inf);
    parameter real supply_current_ratio_27 = 1 from (0:inf);
    parameter real supply_current_ratio_120 = 1 from (0:inf);
    parameter real iref_ratio_0 = 1 from (0:inf);
    parameter real iref_ratio_27 = 1 from (0:inf);
    parameter real iref_ratio_120 = 1 from (0:inf);

    // Internal scale
    localparam real first_c = 1e-12;
    localparam real second_r = 1e3;
    localparam real clamp_g = 1e-2;
    localparam real clamp_v = 5e-3;
    localparam real split_i = 1e-9;
    localparam real headroom = 0.1;

    // Keep the output resistance at 1 ohm: the characterised gain and poles already hold the
    // 5 pF and 50 kohm bench load, so a real output resistance would count that load twice.
    localparam real output_r = 1;

    real celsius, gain, crossing, margin, slope, quiescent, reference;
    real angle_sum, angle_spread, first_pole, second_pole;
    real first_r, transconductance, slew_i, second_c;
    real knee, drive, span, rest, high, low, out_i, spread_i;

    // Ratio at a temperature in C
    // Interpolate linearly between 0, 27 and 120 C, and hold the end ratio outside that range.
    analog function real ratio_at;
        input cold, room, hot, celsius;
        real cold, room, hot, celsius;
        begin
            if (celsius <= 0)
                ratio_at = cold;
            else if (celsius <= 27)
                ratio_at = cold + (room - cold) * celsius / 27;
            else if (celsius <= 120)
                ratio_at = room + (hot - room) * (celsius - 27) / 93;
            else
                ratio_at = hot;
        end
    endfunction

    analog begin
        // Scale the figures to the temperature
        celsius = $temperature - `P_CELSIUS0;
        gain = pow(10, dc_gain_db / 20) * ratio_at(dc_gain_ratio_0, dc_gain_ratio_27, dc_gain_ratio_120, celsius);
        crossing = ugf * ratio_at(ugf_ratio_0, ugf_ratio_27, ugf_ratio_120, celsius);
        margin = phase_margin_deg * ratio_at(phase_margin_ratio_0, phase_margin_ratio_27, phase_margin_ratio_120, celsius);
        slope = slew_rate * ratio_at(slew_rate_ratio_0, slew_rate_ratio_27, slew_rate_ratio_120, celsius);
        quiescent = supply_current * ratio_at(supply_current_ratio_0, supply_current_ratio_27, supply_current_ratio_120,
                                              celsius);
        reference = iref * ratio_at(iref_ratio_0, iref_ratio_27, iref_ratio_120, celsius);

        // Derive both poles from gain, crossing and margin
        // cos(a1) cos(a2) = 1/gain and a1 + a2 = 180 - margin, where a = atan(crossing / pole).
        angle_sum = `M_PI * (180 - margin) / 180;
        angle_spread = acos(2 / gain - cos(angle_sum));
        first_pole = crossing / tan((angle_sum + angle_spread) / 2);
        second_pole = crossing / tan((angle_sum - angle_spread) / 2);

        // Scale the first stage
        first_r = 1 / (2 * `M_PI * first_pole * first_c);
        transconductance = gain / first_r;
        slew_i = slope * first_c;
        second_c = 1 / (2 * `M_PI * second_pole * second_r);

        // Set the rest point and swing
        // Move each clamp's knee outward so that the full slew current holds the node at its limit.
        knee = -clamp_v * ln(exp(slew_i / (clamp_g * clamp_v)) - 1);
        span = V(VDD, VSS);
        rest = span / 2;
        high = span - swing_high + knee;
        low = swing_low - knee;

        // Limit the first stage's current
        drive = transconductance * V(INP, INN) / slew_i;
        I(VSS, first) <+ slew_i * drive / sqrt(sqrt(1 + pow(drive, 4)));

        // Integrate on the first pole
        I(first, VSS) <+ (V(first, VSS) - rest) / first_r + ddt(first_c * V(first, VSS));

        // Clamp at the swing limits
        I(first, VSS) <+ clamp_g * clamp_v * ln(1 + limexp((V(first, VSS) - high) / clamp_v));
        I(first, VSS) <+ -clamp_g * clamp_v * ln(1 + limexp((low - V(first, VSS)) / clamp_v));

        // Follow on the second pole
        I(second, VSS) <+ (V(second, VSS) - V(first, VSS)) / second_r + ddt(second_c * V(second, VSS));

        // Source from VDD, sink into VSS
        out_i = (V(second, VSS) - V(OUT, VSS)) / output_r;
        spread_i = sqrt(out_i * out_i + split_i * split_i);
        I(VDD, OUT) <+ (spread_i + out_i) / 2;
        I(OUT, VSS) <+ (spread_i - out_i) / 2;

        // Draw the quiescent current and source IREF
        // Both fade out below 0.1 V of headroom, a guard for supply ramps rather than a measured knee.
        I(VDD, VSS) <+ quiescent * tanh(span / headroom);
        I(VDD, IREF) <+ reference * tanh(V(VDD, IREF) / headroom);
    end
endmodule
