# First sizes of the 0.7 V sampler, hand-calculated and then adjusted by the prototype runs in doc/first_sizing.md; empis size replaces them
array set ::size {
    unit_w 6.75
    cs_units 4
    cb_units 12
    cd_units 6
    main_w 10
    main_l 0.35
    main_fingers 5
    plate_w 4
    body_w 0.42
    connect_w 4
    connect_l 1
    helper_w 2
    discharge_w 5
    clamp_w 16
    clamp_l 1
    recharge_w 3
    nor_n_w 0.42
    nor_p_w 1.5
    bottom_w 3
    doubler_clamp_w 2
    doubler_up_w 2
    doubler_down_w 8
    inv1_n_w 3
    inv1_p_w 8
    inv2_n_w 3
    inv2_p_w 3
    inv3_n_w 0.42
    inv3_p_w 0.84
    inv7_n_w 2
    inv7_p_w 4
    inv4_n_w 2
    inv4_p_w 6
    nand_n_w 3
    nand_p_w 3
}
