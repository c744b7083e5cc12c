# Predictions written by hand for tests/predict.test, in the form that bin/empis size generates
array set ::prediction {
    ron_process fs  ron_temp -40  ron_cap low
    ron_vin {0.1 0.225 0.35 0.475 0.6}
    ron_ohm {2400 2400 2400 2400 2400}
    tau_process fs  tau_temp -40  tau_cap low
    tau_vin 0.6
    tau_ns 1.4
    vgs_process sf  vgs_temp 85  vgs_cap low
    vgs_vin {0.1 0.6}
    vgs_v {0.63 0.62}
}
