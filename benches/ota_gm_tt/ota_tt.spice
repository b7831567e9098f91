* Unit OTA at tt, 27 C, vdd 3.3 V: models, bias, code 1 and the instance, for the OTA decks

.lib cornerMOShv.lib mos_tt

* iteration limits, as every deck of Fosic sets them
.options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1

* Newton alone never reaches the OTA's operating point from zero, so every op starts with gmin stepping
.options noopiter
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
