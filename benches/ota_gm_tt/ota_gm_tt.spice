* Unit OTA transconductance and operating point at tt, 27 C, vdd 3.3 V

.lib cornerMOShv.lib mos_tt
.include ota.spice

* Bias set by sweeps at tt: vbp for 0.5 uA in each tail, vtune for 5 nA in each follower sink
Vdd vdd 0 3.3
Vbp vbp 0 1.662
Vcp vcp 0 1.1
Vcn vcn 0 1.25
Vtune vtune 0 0.499

* code 1 (cs[1] low, cs[0] high)
Vcs1 cs1 0 0
Vcs0 cs0 0 3.3

* inputs about 1.5 V, outputs held at 1.5 V
Vcm cm 0 1.5
Vid vid 0 0
Einp inp cm vid 0 0.5
Einn inn cm vid 0 -0.5
Vo1p o1p 0 1.5
Vo1n o1n 0 1.5
Vo2p o2p 0 1.5
Vo2n o2n 0 1.5

X1 inp inn o1p o1n o2p o2n vtune cs1 cs0 vbp vcp vcn vdd 0 ota

.control
set num_threads=1

* operating point at zero input, code 1
op
echo
echo "device     id          vgs         vds         vth         vdsat       gm          gds"
echo "MINA1   $&@n.x1.xmina1.nsg13_hv_pmos[ids] $&@n.x1.xmina1.nsg13_hv_pmos[vgs] $&@n.x1.xmina1.nsg13_hv_pmos[vds] $&@n.x1.xmina1.nsg13_hv_pmos[vth] $&@n.x1.xmina1.nsg13_hv_pmos[vdss] $&@n.x1.xmina1.nsg13_hv_pmos[gm] $&@n.x1.xmina1.nsg13_hv_pmos[gds]"
echo "MTAILA1 $&@n.x1.xmtaila1.nsg13_hv_pmos[ids] $&@n.x1.xmtaila1.nsg13_hv_pmos[vgs] $&@n.x1.xmtaila1.nsg13_hv_pmos[vds] $&@n.x1.xmtaila1.nsg13_hv_pmos[vth] $&@n.x1.xmtaila1.nsg13_hv_pmos[vdss] $&@n.x1.xmtaila1.nsg13_hv_pmos[gm] $&@n.x1.xmtaila1.nsg13_hv_pmos[gds]"
echo "MTDEGA1 $&@n.x1.xmtdega1.nsg13_hv_pmos[ids] $&@n.x1.xmtdega1.nsg13_hv_pmos[vgs] $&@n.x1.xmtdega1.nsg13_hv_pmos[vds] $&@n.x1.xmtdega1.nsg13_hv_pmos[vth] $&@n.x1.xmtdega1.nsg13_hv_pmos[vdss] $&@n.x1.xmtdega1.nsg13_hv_pmos[gm] $&@n.x1.xmtdega1.nsg13_hv_pmos[gds]"
echo "MR1S0P  $&@n.x1.xmr1s0p.nsg13_hv_pmos[ids] $&@n.x1.xmr1s0p.nsg13_hv_pmos[vgs] $&@n.x1.xmr1s0p.nsg13_hv_pmos[vds] $&@n.x1.xmr1s0p.nsg13_hv_pmos[vth] $&@n.x1.xmr1s0p.nsg13_hv_pmos[vdss] $&@n.x1.xmr1s0p.nsg13_hv_pmos[gm] $&@n.x1.xmr1s0p.nsg13_hv_pmos[gds]"
echo "MR1S1P  $&@n.x1.xmr1s1p.nsg13_hv_pmos[ids] $&@n.x1.xmr1s1p.nsg13_hv_pmos[vgs] $&@n.x1.xmr1s1p.nsg13_hv_pmos[vds] $&@n.x1.xmr1s1p.nsg13_hv_pmos[vth] $&@n.x1.xmr1s1p.nsg13_hv_pmos[vdss] $&@n.x1.xmr1s1p.nsg13_hv_pmos[gm] $&@n.x1.xmr1s1p.nsg13_hv_pmos[gds]"
echo "MR1S2P  $&@n.x1.xmr1s2p.nsg13_hv_pmos[ids] $&@n.x1.xmr1s2p.nsg13_hv_pmos[vgs] $&@n.x1.xmr1s2p.nsg13_hv_pmos[vds] $&@n.x1.xmr1s2p.nsg13_hv_pmos[vth] $&@n.x1.xmr1s2p.nsg13_hv_pmos[vdss] $&@n.x1.xmr1s2p.nsg13_hv_pmos[gm] $&@n.x1.xmr1s2p.nsg13_hv_pmos[gds]"
echo "MFP     $&@n.x1.xmfp.nsg13_hv_nmos[ids] $&@n.x1.xmfp.nsg13_hv_nmos[vgs] $&@n.x1.xmfp.nsg13_hv_nmos[vds] $&@n.x1.xmfp.nsg13_hv_nmos[vth] $&@n.x1.xmfp.nsg13_hv_nmos[vdss] $&@n.x1.xmfp.nsg13_hv_nmos[gm] $&@n.x1.xmfp.nsg13_hv_nmos[gds]"
echo "MFSP    $&@n.x1.xmfsp.nsg13_hv_nmos[ids] $&@n.x1.xmfsp.nsg13_hv_nmos[vgs] $&@n.x1.xmfsp.nsg13_hv_nmos[vds] $&@n.x1.xmfsp.nsg13_hv_nmos[vth] $&@n.x1.xmfsp.nsg13_hv_nmos[vdss] $&@n.x1.xmfsp.nsg13_hv_nmos[gm] $&@n.x1.xmfsp.nsg13_hv_nmos[gds]"
echo "MNCA1   $&@n.x1.xmnca1.nsg13_hv_nmos[ids] $&@n.x1.xmnca1.nsg13_hv_nmos[vgs] $&@n.x1.xmnca1.nsg13_hv_nmos[vds] $&@n.x1.xmnca1.nsg13_hv_nmos[vth] $&@n.x1.xmnca1.nsg13_hv_nmos[vdss] $&@n.x1.xmnca1.nsg13_hv_nmos[gm] $&@n.x1.xmnca1.nsg13_hv_nmos[gds]"
echo "MNMA1U0 $&@n.x1.xmnma1u0.nsg13_hv_nmos[ids] $&@n.x1.xmnma1u0.nsg13_hv_nmos[vgs] $&@n.x1.xmnma1u0.nsg13_hv_nmos[vds] $&@n.x1.xmnma1u0.nsg13_hv_nmos[vth] $&@n.x1.xmnma1u0.nsg13_hv_nmos[vdss] $&@n.x1.xmnma1u0.nsg13_hv_nmos[gm] $&@n.x1.xmnma1u0.nsg13_hv_nmos[gds]"
echo "MNDA1U0 $&@n.x1.xmnda1u0.nsg13_hv_nmos[ids] $&@n.x1.xmnda1u0.nsg13_hv_nmos[vgs] $&@n.x1.xmnda1u0.nsg13_hv_nmos[vds] $&@n.x1.xmnda1u0.nsg13_hv_nmos[vth] $&@n.x1.xmnda1u0.nsg13_hv_nmos[vdss] $&@n.x1.xmnda1u0.nsg13_hv_nmos[gm] $&@n.x1.xmnda1u0.nsg13_hv_nmos[gds]"
echo "MOCO1P  $&@n.x1.xmoco1p.nsg13_hv_nmos[ids] $&@n.x1.xmoco1p.nsg13_hv_nmos[vgs] $&@n.x1.xmoco1p.nsg13_hv_nmos[vds] $&@n.x1.xmoco1p.nsg13_hv_nmos[vth] $&@n.x1.xmoco1p.nsg13_hv_nmos[vdss] $&@n.x1.xmoco1p.nsg13_hv_nmos[gm] $&@n.x1.xmoco1p.nsg13_hv_nmos[gds]"
echo "MOMO1PA1 $&@n.x1.xmomo1pa1.nsg13_hv_nmos[ids] $&@n.x1.xmomo1pa1.nsg13_hv_nmos[vgs] $&@n.x1.xmomo1pa1.nsg13_hv_nmos[vds] $&@n.x1.xmomo1pa1.nsg13_hv_nmos[vth] $&@n.x1.xmomo1pa1.nsg13_hv_nmos[vdss] $&@n.x1.xmomo1pa1.nsg13_hv_nmos[gm] $&@n.x1.xmomo1pa1.nsg13_hv_nmos[gds]"
echo "MPCO1P  $&@n.x1.xmpco1p.nsg13_hv_pmos[ids] $&@n.x1.xmpco1p.nsg13_hv_pmos[vgs] $&@n.x1.xmpco1p.nsg13_hv_pmos[vds] $&@n.x1.xmpco1p.nsg13_hv_pmos[vth] $&@n.x1.xmpco1p.nsg13_hv_pmos[vdss] $&@n.x1.xmpco1p.nsg13_hv_pmos[gm] $&@n.x1.xmpco1p.nsg13_hv_pmos[gds]"
echo "MPMO1P  $&@n.x1.xmpmo1p.nsg13_hv_pmos[ids] $&@n.x1.xmpmo1p.nsg13_hv_pmos[vgs] $&@n.x1.xmpmo1p.nsg13_hv_pmos[vds] $&@n.x1.xmpmo1p.nsg13_hv_pmos[vth] $&@n.x1.xmpmo1p.nsg13_hv_pmos[vdss] $&@n.x1.xmpmo1p.nsg13_hv_pmos[gm] $&@n.x1.xmpmo1p.nsg13_hv_pmos[gds]"
echo "MPDO1P  $&@n.x1.xmpdo1p.nsg13_hv_pmos[ids] $&@n.x1.xmpdo1p.nsg13_hv_pmos[vgs] $&@n.x1.xmpdo1p.nsg13_hv_pmos[vds] $&@n.x1.xmpdo1p.nsg13_hv_pmos[vth] $&@n.x1.xmpdo1p.nsg13_hv_pmos[vdss] $&@n.x1.xmpdo1p.nsg13_hv_pmos[gm] $&@n.x1.xmpdo1p.nsg13_hv_pmos[gds]"
echo
echo "node voltages"
print v(x1.sa1) v(x1.ta1) v(x1.vgp) v(x1.vgn) v(x1.ga2p) v(x1.da1) v(x1.ca1) v(x1.ra1) v(x1.qo1p) v(x1.po1p)
echo "output currents at zero input"
print i(vo1p) i(vo1n) i(vo2p) i(vo2n) i(vdd)
echo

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
let vg_mean = (v(x1.vgp) + v(x1.vgn)) / 2
meas dc vid_fs_pos find v(vid) when idiff=0.35u
meas dc vid_fs_neg find v(vid) when idiff=-0.35u
meas dc gm_zero find gm at=0
meas dc gm_fs_pos find gm when idiff=0.35u
meas dc gm_fs_neg find gm when idiff=-0.35u
meas dc vg_mean_zero find vg_mean at=0
meas dc vg_mean_fs find vg_mean when idiff=0.35u
let gm_fs_ratio = gm_fs_pos / gm_zero
let vg_mean_shift = vg_mean_fs - vg_mean_zero
print gm_fs_ratio vg_mean_shift
.endc

.end
