# Design point of the resistor-capacitor stand-in, written by hand for tests/predict.test
array set ::design {
    vdd 0.7
    vcm 0.35
    clock_hz 4e6
    band_hz 20e3
    osr 100
    input_peak_diff 0.5
    input_low 0.1
    input_high 0.6
    temp_low -40
    temp_high 85
    ph1_rise_ns 0
    ph1_fall_ns 115
    ph2_rise_ns 125
    ph2_fall_ns 240
    edge_ns 1
    boost_vgs_target 0.595
    wire_gate_fixed_ff 16
    wire_gate_follow_ff 4
    wire_top_fixed_ff 17
    wire_top_follow_ff 40
    wire_out_ff 50
    wire_doubler_ff 20
}
