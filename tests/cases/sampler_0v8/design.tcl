# Test design point of the sampler at 0.8 V and a 2 MHz clock, for the testbench and post-processor tests
array set ::design {
    vdd 0.8
    vcm 0.4
    clock_hz 2e6
    band_hz 10e3
    osr 100
    input_peak_diff 0.5
    input_low 0.15
    input_high 0.65
    temp_low -40
    temp_high 85
    ph1_rise_ns 0
    ph1_fall_ns 240
    ph2_rise_ns 250
    ph2_fall_ns 490
    edge_ns 1

    noise_target_uvrms 17
    settle_error 1e-4
    gate_rise_ns 7
    tau_fraction 0.83
    vgs_target_fraction 0.85
    vmax_v 1.8

    main_finger_w 2
    main_w_max 40
    cb_units_max 48

    wire_gate_fixed_ff 16.5
    wire_gate_follow_ff 4.2
    wire_top_fixed_ff 18.0
    wire_top_follow_ff 63.8
    wire_out_ff 59.9
    wire_clock_ff 18.6
    wire_doubler_ff 75.5
    wire_cdb_ff 72.3
}

# Sizes that the equations leave alone: the clock drivers, the doubler and the
# boost network's small devices, as repaired in the boost-network note
array set ::fixed {
    unit_w 6.75
    cd_units 6
    main_l 0.35
    plate_w 4
    body_w 0.42
    connect_w 4
    connect_l 0.5
    helper_w 2
    discharge_w 5
    clamp_w 8
    clamp_l 0.5
    recharge_w 3
    nor_n_w 0.42
    nor_p_w 1.5
    bottom_w 3
    doubler_clamp_w 2
    doubler_clamp_l 0.5
    doubler_up_w 2
    doubler_up_l 0.5
    doubler_down_w 8
    inv1_n_w 3
    inv1_p_w 9
    inv1_p_l 0.35
    inv2_n_w 3
    inv2_p_w 4
    inv2_p_l 0.4
    inv3_n_w 0.42
    inv3_p_w 0.84
    inv3_p_l 0.35
    inv7_n_w 2
    inv7_p_w 5
    inv7_p_l 0.4
    inv4_n_w 2
    inv4_p_w 6
    nand_n_w 3
    nand_p_w 2
    nand_p_l 0.35
    nand_keeper_w 0.42
    nand_keeper_l 1
    finger_w_max 5
}
