# Design point of the 0.7 V input sampler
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

    noise_target_uvrms 17
    settle_error 1e-4
    gate_rise_ns 7
    tau_fraction 0.83
    vgs_target_fraction 0.85
    vmax_v 1.8

    main_finger_w 2
    main_w_max 40
    cb_units_max 48

    wire_gate_fixed_ff 17.6
    wire_gate_follow_ff 4.0
    wire_top_fixed_ff 18.6
    wire_top_follow_ff 63.8
    wire_out_ff 59.8
    wire_clock_ff 18.6
    wire_doubler_ff 75.5
    wire_cdb_ff 72.3
}

# The noise target is that of the plan. At the kit's low capacitor corner a
# 6.75 um unit is 13.4 % under nominal, so 17 uVrms needs 4.15 units and the
# sizing takes five. An earlier settle bench read 0.034 % for five units on the
# extracted layout; that was charge from the input step in the readout of its
# own period, which the present bench leaves out (first sizing note, section
# Settle bench).
#
# The wiring allowance (fF per half) is the mean of the two halves of the
# sign-off extraction of commit 692f946, read by studies/sizing/wiring.tcl.
# It is calibrated once and kept here, so the sizing does not wait for a
# layout.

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
