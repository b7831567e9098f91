# A candidate OTA for the budget: a 0.3 V mirror degeneration and a narrower follower range.
# Its shared noise leaves a white plus 1/f fit 47% off.
[ota]
follower_range_na = [20.0, 200.0]
nominal_follower_na = 30

[ota.n_degeneration]
drop_v = 0.3
