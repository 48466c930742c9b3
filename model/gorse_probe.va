// ==============================================================================
// gorse_probe.va   behavioural model of the gorse-probe channel
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module gorse_probe_model(VDD, VSS, VOUT, SLOPE0, SLOPE1, SLOPE2, SLOPE3, SLOPE4,
                         OFFSET0, OFFSET1, OFFSET2, OFFSET3, OFFSET4, HEAT);

    inout VDD, VSS, VOUT;
    input SLOPE0, SLOPE1, SLOPE2, SLOPE3, SLOPE4;
    input OFFSET0, OFFSET1, OFFSET2, OFFSET3, OFFSET4;
    inout HEAT;
    electrical VDD, VSS, VOUT;
    electrical SLOPE0, SLOPE1, SLOPE2, SLOPE3, SLOPE4;
    electrical OFFSET0, OFFSET1, OFFSET2, OFFSET3, OFFSET4;
    electrical HEAT;

    // --------------------------------------------------------------------------
    // Parameters
    // --------------------------------------------------------------------------

    // untrimmed line at codes 16 and the reference supply
    parameter real line_slope       = 2.0e-3   from (0:inf);     // V/K
    parameter real line_intercept   = 0.0;                       // V
    parameter real line_curvature   = 0.0;                       // V/K^2 about 298.15 K
    parameter real vdd_ref          = 1.8      from (0:inf);     // V

    // change of the line per volt of supply
    parameter real supply_slope     = 0.0;                       // V/K/V
    parameter real supply_intercept = 0.0;                       // V/V

    // trim network
    parameter real slope_step       = 4.545e-3 from [0:0.05];    // per code
    parameter real offset_step      = 1.891e-3 from [0:0.02];    // V per code at 298.15 K
    parameter real dac_shape        = 0.0      from [-1:1];      // m in (T/298.15)^m

    // thermal network from the power device, one volt on HEAT per kelvin
    parameter real r_th             = 25.0     from (0:inf);     // K/W
    parameter real c_th             = 0.2e-3   from [0:inf);     // J/K

    // supply ripple to the reading, four second-order sections with no DC gain
    parameter real ripple_frequency_1 = 1.0e3  from (0:inf);     // Hz
    parameter real ripple_damping_1   = 1.0    from (0:inf);
    parameter real ripple_first_1     = 0.0;                     // V/V
    parameter real ripple_second_1    = 0.0;                     // V/V
    parameter real ripple_frequency_2 = 1.0e3  from (0:inf);
    parameter real ripple_damping_2   = 1.0    from (0:inf);
    parameter real ripple_first_2     = 0.0;
    parameter real ripple_second_2    = 0.0;
    parameter real ripple_frequency_3 = 1.0e3  from (0:inf);
    parameter real ripple_damping_3   = 1.0    from (0:inf);
    parameter real ripple_first_3     = 0.0;
    parameter real ripple_second_3    = 0.0;
    parameter real ripple_frequency_4 = 1.0e3  from (0:inf);
    parameter real ripple_damping_4   = 1.0    from (0:inf);
    parameter real ripple_first_4     = 0.0;
    parameter real ripple_second_4    = 0.0;

    // output stage and supply
    parameter real r_out            = 100.0    from (0:inf);     // ohm
    parameter real idd              = 68.8e-6  from [0:inf);     // A, idd bench at tt
    parameter real bit_width        = 5.0e-3   from (0:inf);     // V

    // per section, the supply through the low-pass and its scaled rate
    electrical low_1, rate_1, low_2, rate_2, low_3, rate_3, low_4, rate_4;

    real vdd, t_junction, slope, offset, line, ripple, reading;

    // A code pin reads as a bit at half the supply. The tanh edge keeps the
    // model continuous, so no event functions are needed.
    analog function real bit;
        input level, supply, width;
        real level, supply, width;
        bit = 0.5 * (1.0 + tanh((level - 0.5 * supply) / width));
    endfunction

    analog begin

        // thermal pin: dissipation in, rise across R_TH parallel C_TH
        I(HEAT) <+ V(HEAT) / r_th;
        I(HEAT) <+ c_th * ddt(V(HEAT));

        // junction at ambient plus the rise
        t_junction = $temperature + V(HEAT);

        // codes, LSB first
        vdd    = V(VDD, VSS);
        slope  =  1.0 * bit(V(SLOPE0, VSS), vdd, bit_width)
               +  2.0 * bit(V(SLOPE1, VSS), vdd, bit_width)
               +  4.0 * bit(V(SLOPE2, VSS), vdd, bit_width)
               +  8.0 * bit(V(SLOPE3, VSS), vdd, bit_width)
               + 16.0 * bit(V(SLOPE4, VSS), vdd, bit_width);
        offset =  1.0 * bit(V(OFFSET0, VSS), vdd, bit_width)
               +  2.0 * bit(V(OFFSET1, VSS), vdd, bit_width)
               +  4.0 * bit(V(OFFSET2, VSS), vdd, bit_width)
               +  8.0 * bit(V(OFFSET3, VSS), vdd, bit_width)
               + 16.0 * bit(V(OFFSET4, VSS), vdd, bit_width);

        // Untrimmed line, whose slope and intercept move with the supply. The
        // small bow of VBE and of the mirror's output resistance is kept as a
        // square term, because the straight line alone missed by 0.24 C.
        line = (line_slope + supply_slope * (vdd - vdd_ref)) * t_junction
             + line_intercept + supply_intercept * (vdd - vdd_ref)
             + line_curvature * (t_junction - 298.15) * (t_junction - 298.15);

        // Supply ripple. Each section solves low + 2 z rate + ddt(rate) / w = vdd
        // with rate = ddt(low) / w, and passes first * s / w + second * s^2 / w^2
        // over the section's denominator. Neither term has DC gain, so the
        // static supply terms above keep the DC reading.
        I(rate_1) <+ V(rate_1) - ddt(V(low_1)) / (2.0 * `M_PI * ripple_frequency_1);
        I(low_1)  <+ V(low_1) + 2.0 * ripple_damping_1 * V(rate_1)
                   + ddt(V(rate_1)) / (2.0 * `M_PI * ripple_frequency_1) - vdd;
        I(rate_2) <+ V(rate_2) - ddt(V(low_2)) / (2.0 * `M_PI * ripple_frequency_2);
        I(low_2)  <+ V(low_2) + 2.0 * ripple_damping_2 * V(rate_2)
                   + ddt(V(rate_2)) / (2.0 * `M_PI * ripple_frequency_2) - vdd;
        I(rate_3) <+ V(rate_3) - ddt(V(low_3)) / (2.0 * `M_PI * ripple_frequency_3);
        I(low_3)  <+ V(low_3) + 2.0 * ripple_damping_3 * V(rate_3)
                   + ddt(V(rate_3)) / (2.0 * `M_PI * ripple_frequency_3) - vdd;
        I(rate_4) <+ V(rate_4) - ddt(V(low_4)) / (2.0 * `M_PI * ripple_frequency_4);
        I(low_4)  <+ V(low_4) + 2.0 * ripple_damping_4 * V(rate_4)
                   + ddt(V(rate_4)) / (2.0 * `M_PI * ripple_frequency_4) - vdd;
        ripple = ripple_first_1 * V(rate_1)
               + ripple_second_1 * (vdd - V(low_1) - 2.0 * ripple_damping_1 * V(rate_1))
               + ripple_first_2 * V(rate_2)
               + ripple_second_2 * (vdd - V(low_2) - 2.0 * ripple_damping_2 * V(rate_2))
               + ripple_first_3 * V(rate_3)
               + ripple_second_3 * (vdd - V(low_3) - 2.0 * ripple_damping_3 * V(rate_3))
               + ripple_first_4 * V(rate_4)
               + ripple_second_4 * (vdd - V(low_4) - 2.0 * ripple_damping_4 * V(rate_4));

        // the slope code scales the string, and the DAC adds below every tap
        reading = line * (1.0 + (slope - 16.0) * slope_step)
                + (offset - 16.0) * offset_step * pow(t_junction / 298.15, dac_shape)
                + ripple;

        // buffer output and supply current
        I(VOUT, VSS) <+ (V(VOUT, VSS) - reading) / r_out;
        I(VDD, VSS)  <+ idd;
    end

endmodule
