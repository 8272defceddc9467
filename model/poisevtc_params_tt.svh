// poisevtc model parameters, tt example
.GAIN(0.935),
.TAU_TRACK(45e-9),
.VCM_RATIO(0.65),
.CAP_P(2.06e-12),
.CAP_N(2.06e-12),
.I_SINK('{
    3.216e-05, 3.35e-05, 3.484e-05, 3.618e-05, 3.752e-05, 3.886e-05, 4.02e-05, 4.154e-05,
    4.288e-05, 4.422e-05, 4.556e-05, 4.69e-05, 4.824e-05, 4.958e-05, 5.092e-05, 5.226e-05,
    5.36e-05, 5.494e-05, 5.628e-05, 5.762e-05, 5.896e-05, 6.03e-05, 6.164e-05, 6.298e-05,
    6.432e-05, 6.566e-05, 6.7e-05, 6.834e-05, 6.968e-05, 7.102e-05, 7.236e-05, 7.37e-05
}),
.LAMBDA_SINK(0.2),
.WARM_TAU(150e-9),
.TRIP_RATIO_P(0.5),
.TRIP_RATIO_N(0.5),
.DELAY_P(1.5e-9),
.DELAY_N(1.5e-9),
.TRK_CLOSE(2e-9),
.TRK_OPEN(0.5e-9),
.WIN_RISE(2.5e-9),
.WIN_FALL(1e-9),
.OUT_DELAY(0.3e-9)
