* Unit OTA characterisation: Gm over the codes and the follower range, supply current, THD at full scale, excess phase
* {{note}}

* iteration limits of every analysis
{{options}}

* Newton alone never reaches the OTA's operating point from zero (3000 iterations tried at tt),
* so every operating point starts with gmin stepping
.options noopiter

* supply; the OTA's own current is read in Vmeas
Vdd vdd 0 {vdd}
Vmeas vdd vdd_ota 0

* tail bias: a diode of the tail stack, fed with the branch current
Ibias vbp 0 {{branch}}
XMBT vbp vbp tb vdd sg13_hv_pmos w={{tail_w}} l={{tail_l}} ng=1 m=1
XMBD tb 0 vdd vdd sg13_hv_pmos w={{tail_degeneration_w}} l={{tail_degeneration_l}} ng=1 m=1

* follower current: a diode of the follower sink, fed as the bias cell's servo will feed vtune
Itune vdd vtune {{follower_nominal}}
XMBS vtune vtune 0 0 sg13_hv_nmos w={{follower_sink_w}} l={{follower_sink_l}} ng=1 m=1

* cascode gates
Vcp vdd vcp {{vcp_below_vdd}}
Vcn vcn 0 {{vcn}}

* code, set from the control block
Vcs1 cs1 0 0
Vcs0 cs0 0 0

* differential input about vcm, outputs held at vcm
Vcm cm 0 {{vcm}}
Vid vid 0 dc 0 ac 1 sin(0 1m {{tone_hz}})
Einp inp cm vid 0 0.5
Einn inn cm vid 0 -0.5
Vo1p o1p 0 {{vcm}}
Vo1n o1n 0 {{vcm}}
Vo2p o2p 0 {{vcm}}
Vo2n o2n 0 {{vcm}}

X1 inp inn o1p o1n o2p o2n vtune cs1 cs0 vbp vcp vcn vdd_ota 0 ota

.control
set num_threads=1
op
let supply_now = v(vdd)
set supply = $&supply_now

* Gm at zero input: every code at both ends of the follower range, and the nominal setting
foreach end 0 1
  if $end = 0
    alter @itune[dc] = {{follower_low}}
  else
    alter @itune[dc] = {{follower_high}}
  end
  foreach code 0 1 2 3
    let level1 = floor($code / 2) * $supply
    let level0 = ($code - 2 * floor($code / 2)) * $supply
    alter @vcs1[dc] = level1
    alter @vcs0[dc] = level0
    dc vid {{gm_sweep}}
    wrdata gm_{$end}_{$code}.txt i(vo1p) i(vo1n) i(vo2p) i(vo2n)
  end
end
alter @itune[dc] = {{follower_nominal}}
alter @vcs1[dc] = {{nominal_bit1}} * $supply
alter @vcs0[dc] = {{nominal_bit0}} * $supply
dc vid {{gm_sweep}}
wrdata gm_nominal.txt i(vo1p) i(vo1n) i(vo2p) i(vo2n)

* supply current at the top setting (highest code and follower current), zero input
alter @itune[dc] = {{follower_high}}
alter @vcs1[dc] = $supply
alter @vcs0[dc] = $supply
op
wrdata supply_top.txt i(vmeas)

* the two ends of the tuning: the lowest code at the lowest follower current, and the top setting
foreach end 0 1
  if $end = 0
    alter @itune[dc] = {{follower_low}}
  else
    alter @itune[dc] = {{follower_high}}
  end
  let level = $end * $supply
  alter @vcs1[dc] = level
  alter @vcs0[dc] = level

  * phase of Gm
  ac dec 20 1k 10meg
  wrdata ac_{$end}.txt i(vo1p) i(vo1n)

  * input amplitude for the full-scale output current at the tone: a first guess from a DC
  * sweep, then a fixed number of tone runs, each scaling the amplitude by the peak it gave
  dc vid -600m 600m 2m
  let idiff = i(vo1p) - i(vo1n)
  meas dc amplitude_pos find v(vid) when idiff={{full_scale}}
  meas dc amplitude_neg find v(vid) when idiff=-{{full_scale}}
  let amplitude = (abs(amplitude_pos) + abs(amplitude_neg)) / 2
  set amplitude = $&amplitude
  foreach pass {{tone_passes}}
    alter @vid[sin] = [ 0 $amplitude {{tone_hz}} ]
    tran {{tone_step}} {{tone_stop}} 0 {{tone_step}}
    let idiff = i(vo1p) - i(vo1n)
    meas tran peak_high max idiff from={{tone_last_period}} to={{tone_stop}}
    meas tran peak_low min idiff from={{tone_last_period}} to={{tone_stop}}
    let amplitude = $amplitude * 2 * {{full_scale}} / (peak_high - peak_low)
    set amplitude = $&amplitude
  end
  linearize i(vo1p) i(vo1n)
  wrdata tone_{$end}.txt i(vo1p) i(vo1n)
  alter @vid[sin] = [ 0 1m {{tone_hz}} ]
end
.endc

.end
