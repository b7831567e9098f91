# A candidate OTA for the budget: vcm at 1.3 V with a 0.45 V mirror degeneration. At ss_hot the
# follower's source would sit below vss, off the gm/ID tables.
[bias]
vcm = 1.3

[ota.n_degeneration]
drop_v = 0.45
