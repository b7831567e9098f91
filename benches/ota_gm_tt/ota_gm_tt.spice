* Unit OTA transconductance at every code and at full scale, tt, 27 C, vdd 3.3 V

.include ota_tt.spice

.control
set num_threads=1

* Gm at zero input for every code: the slope of i(o1p) - i(o1n) against v(inp) - v(inn)
alter @vcs1[dc] = 0
alter @vcs0[dc] = 0
dc vid -10m 10m 1m
let gm = deriv(i(vo1p) - i(vo1n))
meas dc gm_code0 find gm at=0

alter @vcs1[dc] = 0
alter @vcs0[dc] = 3.3
dc vid -10m 10m 1m
let gm = deriv(i(vo1p) - i(vo1n))
let gm_copy = deriv(i(vo2p) - i(vo2n))
meas dc gm_code1 find gm at=0
meas dc gm_code1_copy2 find gm_copy at=0

alter @vcs1[dc] = 3.3
alter @vcs0[dc] = 0
dc vid -10m 10m 1m
let gm = deriv(i(vo1p) - i(vo1n))
meas dc gm_code2 find gm at=0

alter @vcs1[dc] = 3.3
alter @vcs0[dc] = 3.3
dc vid -10m 10m 1m
let gm = deriv(i(vo1p) - i(vo1n))
meas dc gm_code3 find gm at=0

* full scale at code 1: each output wire at 0.35 of its branch current off its rest value,
* so i(o1p) - i(o1n) = 2 x 0.35 x 0.5 uA
alter @vcs1[dc] = 0
alter @vcs0[dc] = 3.3
dc vid -300m 300m 1m
let idiff = i(vo1p) - i(vo1n)
let gm = deriv(idiff)
meas dc vid_fs_pos find v(vid) when idiff=0.35u
meas dc vid_fs_neg find v(vid) when idiff=-0.35u
meas dc gm_zero find gm at=0
meas dc gm_fs_pos find gm when idiff=0.35u
meas dc gm_fs_neg find gm when idiff=-0.35u
let gm_fs_ratio = gm_fs_pos / gm_zero
print gm_fs_ratio
.endc

.end
