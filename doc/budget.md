# Budget of the filter

Before anything more is drawn, `fosic size` closes a budget of the whole filter on the sized OTA and writes it to `build/flf7/budget.md`; `fosic budget designs/flf7.toml` prints the same table, and with `--json` one object. This first part of the budget chooses the feedback weights, sets the full scale, counts the supply current and computes the dynamic range at every corner and cut-off. Each line states its value, its limit and whether it holds.

## How each line is computed

**OTA noise.** An ngspice noise run of the sized OTA's schematic at each of the five corners, at the lowest Gm setting (code 0 at the bottom of the follower range) and the highest (code 3 at the top), gives the output noise of the first copy and of the difference of the two copies. The difference holds twice each copy's own noise (mirrors and their degeneration), so the rest of the copy's noise is the part both copies share (input pair, MR, followers, tails). Each part is fitted with a white level and a 1/f term over 1 Hz to 1 MHz. Between the two settings the densities are taken in log-log against Gm.

**Noise at the output.** The normalised model injects every OTA's noise where its copies deliver current: the shared part of OTA k coherently into every copy with that copy's gain and sign, each copy's own part alone, scaled by its number of unit devices. The output density is integrated from 1 Hz to the cut-off with the boost on. An ngspice noise run of the ideal netlist, with one noise current per OTA feeding all its copies, checks the sum for the chosen weights.

**Feedback weights.** Each F_k is a ratio n/m of unit output devices, with n and m from 1 to 8: the feedback copy has n units and the forward copy m, so OTA k's node swings F_k times less, its capacitor grows with m and each unit costs supply. Starting from unit weights, two coordinate passes try every ratio on each of F_1 to F_6 and keep the one with the highest dynamic range at ss_hot and 150 kHz, within the supply limit and with the smallest capacitor above the node parasitics over 0.3. τ_k and β_k = F_k a_(n-k)/b_(n-k) are recomputed from the chosen ratios.

**Full scale.** The modulation limit is where the OTA's THD reaches 0.7%, from the sizing's estimate at a modulation of 0.35 at both tuning ends and every corner, with THD rising as the square of the modulation. The allowed full scale keeps every OTA within that limit from DC to fc, and the declared full scale (the design file's `full_scale_na`) must not exceed it. The feedback-weights line compares it with the full scale that weights equalising every OTA's peak would allow.

**Supply current.** Each OTA's four tails and two followers at the top of the follower range, two PMOS sources of the branch current for each output unit, the boost OTA, and allowances for the CMFB, bias and recovery cells and for `iref` and `itune`, which are not built yet.

**Dynamic range.** The rms output of a full-scale tone at low frequency over the rms output noise from 1 Hz to the cut-off, less a noise allowance of 0.5 dB for the cells not built yet, at each corner and at 60, 100 and 150 kHz. The Gm at each cut-off is the nominal Gm scaled by the cut-off and by the corner's MIM capacitance (+10% at ss_hot, -10% at ff_cold).

**Excess phase, output conductance and capacitors.** These are the first lines of the budget's second part. The noise runs also sweep the phase of Gm and read the conductance of one output. The excess pole is the single pole whose phase at 1.5 MHz has the size of the OTA's, as the characterisation bench takes it, at ss_hot and 150 kHz (between the two settings in log-log against Gm), against 40 fc; the model gives the group-delay ripple with one such pole on every OTA. The output conductance of every feedback unit on node 1 is compared with 1% of OTA 1's forward Gm, at the worst corner and setting. The capacitors C_k = tau_k m_k Gm/(2 pi f_unit) are compared with the node parasitic allowance of the design file (the parasitics must stay below 30% of the smallest C_k), and their MIM area counts a capacitor on each side of each node at the kit's 1.5 fF/um^2.

**Headroom.** An ngspice operating point of the OTA's schematic at every corner, at both settings, gives VDS less the saturation voltage of every input device, tail, PMOS source, cascode, NMOS mirror unit and follower sink, at rest and with the input difference at the full-scale swing (the modulation limit times the branch current over the low setting's Gm) and each output half that swing above or below vcm. The least margin at the design file's vcm and vcp must be at least 0.2 V. The same runs try vcm from 1.2 V to 1.5 V and vcp from 1.9 V to 2.2 V below vdd, and the line names the pair with the largest least margin.

**Tuning.** The bias cell's replica servo sets the follower current so that the replica's signal current, its Gm times the drive V made from `iref`, equals a fraction of `itune`. The replica is `replica_units` unit pairs in parallel with `replica_segments` MR segments on whatever the code, so its Gm, and with it every OTA's MR gate, follows `itune` alone, and each code scales the unit Gm from there. The design file's `[tuning]` table declares the `itune` range, the fraction, V, the replica and its NMOS mirror, and the band of cut-offs of each code. For every corner the line finds, from the gm/ID tables, the follower current at both ends of the `itune` range and the cut-off that each code gives there, with the capacitors sized for the tt corner's nominal Gm at 100 kHz and the corner's MIM capacitance. It then repeats this with the replica's three-sigma errors, which raise the low end and lower the top end: the input pair's offset over V, and the tails' and mirrors' current errors and the error of the copy of `itune` over the replica's signal current, all from the kit's mismatch parameters (below). The items are each code's band reached within 60 to 150 kHz, neighbouring codes overlapping by at least 10%, and the follower current within the OTA's range at both ends, with and without the errors. The line's value is the least margin of all of them, in percent, and it holds at 0 or above.

**Mismatch.** The kit gives one-sigma parameters for every device: a threshold error of 7 mV um (NMOS) and 4.5 mV um (PMOS) over the square root of W L, a mobility error of 0.5% um and 0.4% um, and W and L errors of 3 nm. A saturated device's current error is gm/ID times its threshold error together with the mobility, W and L errors. A triode device's conductance error takes its threshold error over its overdrive. A device degenerated by a triode device at the rail has its own errors divided by 1 + gm R and the resistor's error multiplied by gm R / (1 + gm R), with gm R its gm/ID times the drop. Each unit output copies half of a diode of two mirror units on each of the four input drains, so its gain error is half the ratio error of one unit, and the ratio error is the unit's current error times the square root of 1.5. The OTA's Gm error comes from the 2(1 + code) MR halves of each pair, from the followers, whose threshold and sink current shift the MR gates of both pairs together, and from the tails, through the input devices' share of 1/Gm. A short ngspice Monte Carlo of one pair with the kit's mismatch library checks the current error of a device pair (pytest).

**Matching.** The normalised model gives the growth of the group-delay ripple, boost off, for a 1% gain error of each forward and feedback copy and of each OTA's Gm. The ripple grows for an error of either sign about the flat design, so each sensitivity is the larger of the two one-sided slopes. Each copy of u unit outputs has the unit copy's error over the square root of u. The three-sigma estimate is the ripple without mismatch plus three times the root sum of squares of sensitivity times sigma, at tt and 100 kHz and at ff_cold and 60 kHz, with the code that the design file declares for the cut-off and the follower current that reaches it. The limit is the specification's 5% of the mismatch rows. A Monte Carlo of the model with 200 draws checks the root sum of squares against the rms growth of the ripple (pytest).

## Results

From `fosic budget designs/flf7.toml` on git commit 7b35636 (the excess phase, output conductance and capacitors on git commit 2886f3c, and the headroom on git commit 2eb5667, where the other figures are the same), with the OTA as sized in the design note *gm/ID tables and the sizing of the unit OTA*.

| line | value | limit | holds |
|---|---|---|---|
| supply | 54.0 uA | at most 54 uA | yes |
| full_scale | 28 nA declared | at most 29.4 nA allowed | yes |
| feedback_weights | 10.8 dB below the equalised full scale | at most 3 dB | no |
| dynamic_range | 27.2 dB at ff_cold and 150 kHz | at least 45 dB | no |
| excess_phase | 7.77 MHz at ss_hot and 150 kHz | at least 6 MHz | yes |
| output_conductance | 0.044% of Gm at ss_hot, low setting | at most 1% | yes |
| headroom | -0.083 V (follower sink MFSP at ss_hot) | at least 0.2 V | no |
| capacitors | parasitics 0.20 of the smallest C_k (1.01 pF) | at most 0.3 | yes |

The search keeps unit weights except F_1 = 2/5, which it needs only to lift the smallest capacitor (C_1, 0.51 pF with unit weights) above 0.67 pF. With unit weights the supply would be 49 uA and the dynamic range at the search case 28.6 dB, against 28.4 dB with the chosen weights. The plan's weights F = 1, 1, 1.5, 2.5, 2.5, 2, 1 take 28 output units in place of 14 and would need 63 uA.

| corner | DR at 60 kHz (dB) | at 100 kHz (dB) | at 150 kHz (dB) |
|---|---|---|---|
| tt | 30.0 | 28.6 | 27.4 |
| ss_hot | 30.7 | 29.3 | 27.9 |
| ff_cold | 29.5 | 28.3 | 27.2 |
| sf | 30.0 | 28.7 | 27.5 |
| fs | 29.9 | 28.6 | 27.3 |

| OTA | peak modulation, DC to fc | at 1.5 fc | stability edge (Gm factor) |
|---|---|---|---|
| 1 | 0.006 | 0.042 | 0.7005 |
| 2 | 0.043 | 0.209 | 0.8317 |
| 3 | 0.101 | 0.325 | 0.8245 |
| 4 | 0.169 | 0.360 | 0.7300 |
| 5 | 0.185 | 0.264 | 0.4558 |
| 6 | 0.126 | 0.120 | none above 0.05 |
| 7 | 0.056 | 0.025 | none above 0.05 |

The excess-phase line holds on the schematic, with 1.43% ripple in the model, but the characterisation bench on the extracted cell puts the pole at 2.07 MHz at ss_hot (design note *Unit OTA*), because the wiring of the input-drain nets is not in the schematic; the line will read the extracted cell once its noise deck runs on it. The capacitors take 26977 um^2 of MIM.

The headroom line fails at ss_hot (vdd = 3.0 V) on two sides. At the top setting, 500 nA in the follower takes the MR gate node, and with it the follower sink's drain, too low: -0.083 V at vcm 1.5 V and -0.167 V at 1.2 V. At both settings the PMOS output sources have no margin: 0.002 V with vcp 2.2 V below vdd and less with vcp higher, and at vcm 1.5 V the tails are 30 mV out of saturation as well (the design review's finding 18). No pair tried closes it. A lower top of the follower range or a follower sink with a lower saturation voltage would free the NMOS side, and lower saturation voltages of the tails and PMOS sources (a higher gm/ID than 3.3 /V, at the price of their matching and noise) the PMOS side.

The noise sum agrees with the ngspice run of the ideal netlist to 0.01%. The OTA's white noise is 2.9 to 3.2 times 4kT Gm at the top setting and 13 to 16 times at the low setting, where the copies' own noise does not fall with Gm, and its 1/f corner lies between 6 and 11 kHz.

At ff_cold the nominal Gm scaled to 60 kHz with the MIM capacitance 10% low is 0.899 uS, just below the lowest Gm of the sized OTA there (0.917 uS), so the 60 kHz end is not reached at that corner. The dynamic range takes the low setting's noise there. The tuning line of the budget's second part will size the range for this.

## What would move the lines that do not hold

The dynamic range is 17.8 dB short, and no single change closes it.

- The full scale is held to a modulation of 0.194 by the low-end THD estimate (2.27% at 0.35 at ss_hot). An OTA that met 0.7% at 0.35 at both ends would raise the full scale, and the dynamic range, by 5.1 dB.
- Weights that equalise the peaks would allow 10.8 dB more full scale, but their forward and feedback units do not fit in the 54 uA supply. Supply freed elsewhere, for example by a lower follower current at the top of the range, would let the search move.
- Over half of the white noise is each copy's own, from the NMOS mirror units and their degeneration, which drop only 0.07 V. The plan's 0.4 V to 0.5 V would lower it several times.
- The 1/f corner between 6 and 11 kHz puts much of the noise below the cut-off; larger mirror and source devices would lower it.
- More branch current raises the full scale in proportion and the noise as its square root, about 3 dB for each doubling, against the supply.
