* Single-device figures of sg13_hv_pmos and sg13_hv_nmos at tt, 27 C, for the OTA hand calculation

.lib cornerMOShv.lib mos_tt

* iteration limits, as every deck of Fosic sets them
.options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1

* input device, 10/1, well at its source, drain 1.33 V below it
Vs1 s1 0 2.136
Vd1 d1 0 0.806
Vsg1 s1 g1 0
XMIN d1 g1 s1 s1 sg13_hv_pmos w=10u l=1u ng=1 m=1

* MR half segment, 0.5/16, at 10 mV across: well at vdd as drawn, and well at its source for comparison
Vs2 s2 0 2.136
Vd2 d2 0 2.126
Vd3 d3 0 2.126
Vdd vdd 0 3.3
Vsg2 s2 g2 0
XMRW d2 g2 s2 vdd sg13_hv_pmos w=0.5u l=16u ng=1 m=1
XMRS d3 g2 s2 s2 sg13_hv_pmos w=0.5u l=16u ng=1 m=1

* follower, 0.5/16, source at the MR gate node, drain at vdd
Vs4 s4 0 0.713
Vgs4 g4 s4 0
XMF vdd g4 s4 0 sg13_hv_nmos w=0.5u l=16u ng=1 m=1

.control
set num_threads=1

dc vsg1 0.2 1.0 1m
let id = i(vd1)
let vsg = v(s1) - v(g1)
meas dc vsg_1n find vsg when id=1n
meas dc vsg_10n find vsg when id=10n
meas dc vsg_500n find vsg when id=500n
let n_p = (vsg_10n - vsg_1n) / (0.025865 * ln(10))
print n_p

dc vsg2 0 2.5 2m
let g_well_vdd = i(vd2) / 10m
let g_well_source = i(vd3) / 10m
meas dc g_1v4 find g_well_vdd at=1.4
meas dc g_1v6 find g_well_vdd at=1.6
meas dc g_mr_well_vdd find g_well_vdd at=1.423
meas dc g_mr_well_source find g_well_source at=1.423
meas dc g_0v9 find g_well_source at=0.9
meas dc g_1v1 find g_well_source at=1.1
let kp_p = (g_1v6 - g_1v4) / 0.2 / (0.5 / 16)
let vt_p = 1.6 - g_1v6 / (g_1v6 - g_1v4) * 0.2
let kp_p0 = (g_1v1 - g_0v9) / 0.2 / (0.5 / 16)
let vt_p0 = 1.1 - g_1v1 / (g_1v1 - g_0v9) * 0.2
print kp_p vt_p kp_p0 vt_p0

dc vgs4 0.3 1.0 1m
let id = i(vs4)
let vgs = v(g4) - v(s4)
meas dc vgs_5n find vgs when id=5n
.endc

.end
