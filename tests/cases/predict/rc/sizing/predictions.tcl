# Hand figures of the resistor-capacitor stand-in, written by hand for tests/predict.test
array set ::prediction {
    ron_process fs  ron_temp -40  ron_cap low
    ron_vin {0.1 0.225 0.35 0.475 0.6}
    ron_ohm {10000 10000 10000 10000 10000}
    tau_process fs  tau_temp -40  tau_cap low
    tau_vin 0.6
    tau_ns 7.0
    vgs_process sf  vgs_temp 85  vgs_cap low
    vgs_vin {0.1 0.6}
    vgs_v {0.625 0.575}
}
