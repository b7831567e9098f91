* Unit OTA operating point and MR gate drive at tt, 27 C, vdd 3.3 V (schematic netlist)

.include ota_tt.spice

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

* MR gate drive at full scale, code 1: the mean of the two follower nodes
alter @vcs1[dc] = 0
alter @vcs0[dc] = 3.3
dc vid -300m 300m 1m
let idiff = i(vo1p) - i(vo1n)
let vg_mean = (v(x1.vgp) + v(x1.vgn)) / 2
meas dc vg_mean_zero find vg_mean at=0
meas dc vg_mean_fs find vg_mean when idiff=0.35u
let vg_mean_shift = vg_mean_fs - vg_mean_zero
print vg_mean_shift
.endc

.end
