# Predictions of the figures tests, the noise and boost-current figures of the 0.7 V sizing
array set ::prediction {
    noise_temp 85
    noise_cap low
    noise_uvrms 17.3189
    current_process fs
    current_temp 85
    current_cap low
    current_ua 4.50742
}
