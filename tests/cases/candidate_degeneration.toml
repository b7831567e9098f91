# A candidate OTA for the budget: NMOS mirror degeneration at the plan's 0.45 V. Its noise
# spectra leave a white plus 1/f fit 39% off, and its Gm phase at 1.5 MHz is beyond one pole.
[ota.n_degeneration]
drop_v = 0.45
