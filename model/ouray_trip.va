// Ouray-Trip behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Smooth logic level between 0 and 1
`define level(x, width) (0.5 * (1.0 + tanh((x) / (width))))

// Escape force, which is a Verilog-A keyword
module ouray_trip(VDD, VSS, VDDC, trim0, trim1, trim2, trim3, trim4,
                  scode0, scode1, scode2, scode3, scode4, \force , test_en, rst_n, flag,
                  ov_en, ov_trim0, ov_trim1, ov_trim2, ov_trim3, ov_trim4, ov, flag_ov);

inout VDD, VSS, VDDC, trim0, trim1, trim2, trim3, trim4;
inout scode0, scode1, scode2, scode3, scode4, \force , test_en, rst_n, flag;
inout ov_en, ov_trim0, ov_trim1, ov_trim2, ov_trim3, ov_trim4, ov, flag_ov;
electrical VDD, VSS, VDDC, trim0, trim1, trim2, trim3, trim4;
electrical scode0, scode1, scode2, scode3, scode4, \force , test_en, rst_n, flag;
electrical ov_en, ov_trim0, ov_trim1, ov_trim2, ov_trim3, ov_trim4, ov, flag_ov;

// State nodes, each a level between 0 and 1
electrical decision, valid, output_lag, decision_ov, output_lag_ov;

// Placement of one part, added to both trips of its channel
(* type="instance", units="V" *) parameter real trip_offset = 0.0;
(* type="instance", units="V" *) parameter real trip_offset_ov = 0.0;

// The fitted defaults are the tt figures of an earlier circuit and do not describe
// this one. Take the parameters at each corner from the card that the model
// bench writes (model_parameters.spice in its run folder). The lockout
// channel's defaults are the tt figures that the model bench wrote in
// signoff sim signoff/ouray_trip.toml model --corner tt --samples 0 on commit
// d3d6b0b, before the half divider string of commit b1fe17a.

// Core balance on a 1 mV/us rail ramp behind the divider's source resistance, less the release delay
(* units="V" *) parameter real vb_star = 1.03365 from (0:inf);

// Rail over base at code 0 in lockout, and what each segment adds
parameter real ratio_code0 = 2.618232 from (1:inf);
parameter real ratio_bit0 = 0.01169589 from [0:inf);
parameter real ratio_bit1 = 0.02335555 from [0:inf);
parameter real ratio_bit2 = 0.04670323 from [0:inf);
parameter real ratio_bit3 = 0.09342721 from [0:inf);
parameter real ratio_bit4 = 0.1869207 from [0:inf);
parameter real ratio_half = 0.005832174 from [0:inf);
parameter real ratio_hyst = 0.111666 from [0:inf);

// Supply detector
(* units="V" *) parameter real valid_rise = 2.171724 from (0:inf);
(* units="V" *) parameter real valid_fall = 1.90038 from (0:inf);

// Core and output stage into 1 pF, 100 mV past a trip, to half the rail
(* units="s" *) parameter real release_delay = 6.292e-07 from (0:inf);
(* units="s" *) parameter real lockout_delay = 4.967e-07 from (0:inf);

// Rail current, the bias taken at 3.3 V
(* units="S" *) parameter real divider_conductance = 7.22708e-07 from [0:inf);
(* units="A" *) parameter real bias_current = 1.075855e-05 from [0:inf);

// Overvoltage channel, its own core balance at 3.50 V and divider_ov's ratios
// Defaults are the tt figures of the same bench on the drawn divider_ov, set
// when the window was added in commit 7291ee8, before the channel had its own
// output stage
(* units="V" *) parameter real vb_star_ov = 1.038031 from (0:inf);
parameter real ratio_code0_ov = 3.202023 from (1:inf);
parameter real ratio_bit0_ov = 0.0117857 from [0:inf);
parameter real ratio_bit1_ov = 0.02355669 from [0:inf);
parameter real ratio_bit2_ov = 0.04690153 from [0:inf);
parameter real ratio_bit3_ov = 0.09364247 from [0:inf);
parameter real ratio_bit4_ov = 0.1871879 from [0:inf);
parameter real ratio_half_ov = 0.006002711 from [0:inf);
parameter real ratio_hyst_ov = 0.1112282 from [0:inf);

// Second core and output stage into 1 pF, ov asserted and released
(* units="s" *) parameter real assert_delay_ov = 9.681e-07 from (0:inf);
(* units="s" *) parameter real release_delay_ov = 4.235e-07 from (0:inf);

// Rail current of divider_ov and the second core while ov_en is high, and of
// the second output stage alone while it is low
(* units="S" *) parameter real divider_conductance_ov = 1.135322e-06 from [0:inf);
(* units="A" *) parameter real bias_current_ov = 6.301438e-06 from [0:inf);
(* units="A" *) parameter real idle_current_ov = 1.289969e-06 from [0:inf);

// Numerical shape, not fitted
(* units="V" *) parameter real trip_width = 0.1e-3 from (0:inf);
(* units="V" *) parameter real logic_width = 0.05 from (0:inf);
(* units="s" *) parameter real decision_time = 20e-9 from (0:inf);
(* units="Ohm" *) parameter real output_resistance = 1e3 from (0:inf);

real rail, core_rail, bit0, bit1, bit2, bit3, bit4, search;
real ratio, shorted, trip, released, tau, toward;
real enabled, bit0_ov, bit1_ov, bit2_ov, bit3_ov, bit4_ov;
real ratio_ov, shorted_ov, trip_ov, asserted_ov, tau_ov, toward_ov;
real node_capacitance;

analog begin
    rail = V(VDD, VSS);
    core_rail = V(VDDC, VSS);
    node_capacitance = 1e-12;

    // Read the pins, search when force and test_en are both high
    // A lost VDDC ends the search here, while the circuit keeps its last
    // force level for as long as test_en stays high.
    search = `level(V(\force , VSS) - 0.5 * core_rail, logic_width)
             * `level(core_rail - 0.5, logic_width)
             * `level(V(test_en, VSS) - 0.5 * rail, logic_width);
    bit0 = (1.0 - search) * `level(V(trim0, VSS) - 0.5 * rail, logic_width)
           + search * `level(V(scode0, VSS) - 0.5 * core_rail, logic_width);
    bit1 = (1.0 - search) * `level(V(trim1, VSS) - 0.5 * rail, logic_width)
           + search * `level(V(scode1, VSS) - 0.5 * core_rail, logic_width);
    bit2 = (1.0 - search) * `level(V(trim2, VSS) - 0.5 * rail, logic_width)
           + search * `level(V(scode2, VSS) - 0.5 * core_rail, logic_width);
    bit3 = (1.0 - search) * `level(V(trim3, VSS) - 0.5 * rail, logic_width)
           + search * `level(V(scode3, VSS) - 0.5 * core_rail, logic_width);
    bit4 = (1.0 - search) * `level(V(trim4, VSS) - 0.5 * rail, logic_width)
           + search * `level(V(scode4, VSS) - 0.5 * core_rail, logic_width);

    // Divider ratio of the active code, half-LSB segment in the string while searching
    ratio = ratio_code0 + bit0 * ratio_bit0 + bit1 * ratio_bit1 + bit2 * ratio_bit2
            + bit3 * ratio_bit3 + bit4 * ratio_bit4 + search * ratio_half;

    // Overvoltage code, from its own straps or from the shared search code
    enabled = `level(V(ov_en, VSS) - 0.5 * rail, logic_width);
    bit0_ov = (1.0 - search) * `level(V(ov_trim0, VSS) - 0.5 * rail, logic_width)
              + search * `level(V(scode0, VSS) - 0.5 * core_rail, logic_width);
    bit1_ov = (1.0 - search) * `level(V(ov_trim1, VSS) - 0.5 * rail, logic_width)
              + search * `level(V(scode1, VSS) - 0.5 * core_rail, logic_width);
    bit2_ov = (1.0 - search) * `level(V(ov_trim2, VSS) - 0.5 * rail, logic_width)
              + search * `level(V(scode2, VSS) - 0.5 * core_rail, logic_width);
    bit3_ov = (1.0 - search) * `level(V(ov_trim3, VSS) - 0.5 * rail, logic_width)
              + search * `level(V(scode3, VSS) - 0.5 * core_rail, logic_width);
    bit4_ov = (1.0 - search) * `level(V(ov_trim4, VSS) - 0.5 * rail, logic_width)
              + search * `level(V(scode4, VSS) - 0.5 * core_rail, logic_width);
    ratio_ov = ratio_code0_ov + bit0_ov * ratio_bit0_ov + bit1_ov * ratio_bit1_ov + bit2_ov * ratio_bit2_ov
               + bit3_ov * ratio_bit3_ov + bit4_ov * ratio_bit4_ov + search * ratio_half_ov;

    // Supply detector, bistable between its two levels
    I(valid) <+ node_capacitance * ddt(V(valid));
    I(valid) <+ node_capacitance / decision_time
                * (V(valid) - `level(rail - valid_rise + (valid_rise - valid_fall) * V(valid), trip_width));

    // Comparator with the hysteresis segment shorted once released
    // The segment's share feeds the decision back into its own trip, which
    // makes this node bistable between the two trips without any event.
    shorted = V(decision) * V(valid) * (1.0 - search);
    trip = vb_star * (ratio - ratio_hyst * shorted) + trip_offset;
    I(decision) <+ node_capacitance * ddt(V(decision));
    I(decision) <+ node_capacitance / decision_time * (V(decision) - `level(rail - trip, trip_width));

    // Output delay, lockout and release each with its own time constant
    released = V(decision) * V(valid) * (1.0 - search);
    toward = `level(released - V(output_lag), 0.01);
    tau = (toward * release_delay + (1.0 - toward) * lockout_delay) / ln(2.0);
    I(output_lag) <+ node_capacitance * ddt(V(output_lag));
    I(output_lag) <+ node_capacitance / tau * (V(output_lag) - released);

    // Overvoltage comparator, built as the lockout one
    // With ov_en low the string is open and the second core has no base, so
    // the decision rests low whatever the rail.
    shorted_ov = V(decision_ov) * V(valid) * (1.0 - search);
    trip_ov = vb_star_ov * (ratio_ov - ratio_hyst_ov * shorted_ov) + trip_offset_ov;
    I(decision_ov) <+ node_capacitance * ddt(V(decision_ov));
    I(decision_ov) <+ node_capacitance / decision_time
                      * (V(decision_ov) - enabled * `level(rail - trip_ov, trip_width));

    // Overvoltage output delay, assert and release each with its own time constant
    asserted_ov = V(decision_ov) * V(valid) * (1.0 - search);
    toward_ov = `level(asserted_ov - V(output_lag_ov), 0.01);
    tau_ov = (toward_ov * assert_delay_ov + (1.0 - toward_ov) * release_delay_ov) / ln(2.0);
    I(output_lag_ov) <+ node_capacitance * ddt(V(output_lag_ov));
    I(output_lag_ov) <+ node_capacitance / tau_ov * (V(output_lag_ov) - asserted_ov);

    // Outputs, rst_n and ov on the rail, flag and flag_ov on the core supply
    I(rst_n, VSS) <+ (V(rst_n, VSS) - rail * V(output_lag)) / output_resistance;
    I(flag, VSS) <+ (V(flag, VSS) - core_rail * V(decision) * V(valid)) / output_resistance;
    I(ov, VSS) <+ (V(ov, VSS) - rail * V(output_lag_ov)) / output_resistance;
    I(flag_ov, VSS) <+ (V(flag_ov, VSS) - core_rail * V(decision_ov) * V(valid)) / output_resistance;

    // Rail current of both dividers and the bias
    I(VDD, VSS) <+ divider_conductance * rail + bias_current * `level(rail - 1.0, 0.2);
    I(VDD, VSS) <+ enabled * (divider_conductance_ov * rail + bias_current_ov * `level(rail - 1.0, 0.2))
                   + (1.0 - enabled) * idle_current_ov * `level(rail - 1.0, 0.2);
end

endmodule
