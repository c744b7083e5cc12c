# Main switch of the resistor-capacitor stand-in, written by hand for tests/predict.test
array set ::size {
    main_w 10
    main_l 0.35
    main_fingers 5
}
