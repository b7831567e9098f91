# Budget of the filter

Before anything more is drawn, `fosic size` closes a budget of the whole filter on the sized OTA and writes it to `build/flf7/budget.md` and `build/flf7/budget.json`; `fosic budget designs/flf7.toml` prints the budget that the build holds, and with `--json` one object. `make` computes it once per build, and the tests read that build's figures. The budget chooses the feedback weights, sets the full scale, counts the supply current and computes the dynamic range at every corner and cut-off. It then predicts, before layout, every other row of the specification that the filter bench will measure: the tuning range through the bias cell's servo, the ripple under mismatch, the excess phase, the output conductance, the capacitors, the headroom, the range that each CMFB must provide and the detector threshold of the overload recovery. Each line states its value, its limit and whether it holds, and `fosic budget --json` lists the lines by name in `lines`.

Every line reads what ngspice gives for the sized OTA, so that any candidate sizing can be judged: the noise spectra as simulated, the Gm over frequency as simulated and the THD from transients. A run that cannot give its figure, such as a device whose operating point leaves the gm/ID tables or an OTA that does not work at a corner, stops only the cases that need it. The line then fails, keeps the figure of the cases that ran and names each stopped case with its reason under `stopped`, and the budget goes on. `fosic size` exits 0 whenever it wrote a budget, and prints one line per corner and run while it works.

## How each line is computed

**Runs.** Every run is one ngspice process with one thread in a folder of its own, and no run has a time-out in seconds. Each deck sets ngspice's iteration limits: 100 Newton iterations for an operating point (itl1), 50 for each DC sweep point and each gmin or source step (itl2), 10 for each time point before its step is cut (itl4), and ngspice's adaptive gmin and source stepping (a count of 1 for each). These are ngspice's defaults written out, so the figures are those of the earlier builds. The OTA's operating point needs gmin stepping at every corner and setting, because Newton alone does not reach it from zero (not in 3000 iterations at tt), and the adaptive stepping solves it in 160 to 605 iterations in all. So the OTA's decks skip the plain Newton attempt (`noopiter`): the budget's twelve lines stay the same to seven digits and the budget took 292 s instead of 330 s on two cores (runs made for git commit e01b177). The fixed ladders that counts above 1 select (gminsteps of 5, 10 or 20 with srcsteps of 20 or 50) left it unsolved at 9 or all of the 10 corners and settings, so they are not used. With every limit halved (itl1 50, itl2 25, itl4 5) the budget gave the same twelve lines to seven digits, and the tables with the limits written out are bit-identical to those without (runs made for git commit 7727de1, on the sizing of git commit 10dd5a5). A run that ngspice ends without its result fails its case with ngspice's line, such as `Timestep too small` for a transient that runs away (`tests/cases/runaway_transient.spice`) or an operating point that no stepping solves (`tests/cases/unsolvable_op.spice`). ngspice 45 has no limit on a transient's number of time points (it reports `itl5` as unsupported), so a transient ends at its stop time or at ngspice's smallest step. The noise, THD and headroom runs are spread over corners and settings by one runner (`fosic/runner.py`), at most `--jobs` at a time.

**The OTA's netlist.** Every deck of the budget runs the sized OTA's schematic netlist with the wiring capacitances of its own extracted layout added. For each sizing that it judges, `fosic size` draws the OTA's layout with the same writer as `fosic write` (under `build/flf7/budget/layout/`), extracts it with `signoff extract`, pointing the configuration's build variable at that folder, and annotates the netlist with every internal net's total and every capacitance between two nets of which one is internal, so the decks carry the extraction's own network, couplings between the two halves of a pair included. Where the layout cannot be drawn or its extraction cannot be read, the noise and THD runs stop at every corner with that reason and the lines that need them fail; the operating points of the headroom line need no wiring (its capacitors are open) and run on the bare schematic. `designs/ota_parasitics.toml` is the committed record of the design file's OTA: `fosic parasitics --write` generates it and `fosic parasitics --check` (in `make check`) fails when a net or a pair of a fresh extraction moves by more than 10% or 10 fF. The reference budget's own extraction agrees with it to 0.005 fF on every net (runs made for git commit 9e95f8e). On the reference OTA at ss_hot the excess pole of the annotated schematic is 26.7 MHz at the low setting and 2.06 MHz at the top, against 27.8 MHz and 2.07 MHz on the extracted cell and 2.2 MHz and 9.7 MHz on the bare schematic (`tests/test_parasitics.py`). Each candidate sizing is run with the wiring of its own layout: the first hand sizes, with 0.5/16 um MR halves, carry less wiring on the MR gate nets than the reference with its longer ones (`tests/test_budget.py`).

**OTA noise.** An ngspice noise run of the OTA at each of the five corners, at the lowest Gm setting (code 0 at the bottom of the follower range) and the highest (code 3 at the top), gives the output noise of the first copy and of the difference of the two copies. The difference holds twice each copy's own noise (mirrors and their degeneration), so the rest of the copy's noise is the part both copies share (input pair, MR, followers, tails). The spectra themselves are kept, from 1 Hz to 1 MHz at 10 points a decade, and between the two settings each point is taken linearly in log Gm of log density. A white level and a 1/f term are still fitted by non-negative least squares and reported with their deviation, but nothing is computed from them except the check below. A corner whose simulated Gm falls below a tenth of the tables' at either setting is reported as an OTA that does not work there.

**Noise at the output.** The normalised model injects every OTA's noise where its copies deliver current: the shared part of OTA k coherently into every copy with that copy's gain and sign, each copy's own part alone, scaled by its number of unit devices. The densities are the simulated spectra, interpolated linearly in log-log between the sweep's points, and the output density is integrated from 1 Hz to the cut-off with the boost on. An ngspice noise run of the ideal netlist checks the sum: its sources can only be a + b/f, so the check gives both sides the fits at the search case, the model's side sampled on the noise sweep as the spectra are. The budget also reports how far the spectra's rms noise lies from the fits'.

**Feedback weights.** Each F_k is a ratio n/m of unit output devices, with n and m from 1 to 8: the feedback copy has n units and the forward copy m, so OTA k's node swings F_k times less, its capacitor grows with m and each unit costs supply. Starting from unit weights, two coordinate passes try every ratio on each of F_1 to F_6 and keep the one with the highest dynamic range at ss_hot and 150 kHz, within the supply limit and with the smallest capacitor above the node parasitics over 0.3. τ_k and β_k = F_k a_(n-k)/b_(n-k) are recomputed from the chosen ratios.

**Full scale.** The modulation limit is the modulation of the output pair (its peak over twice the branch current) at which the THD of harmonics 2 to 9 of a 10 kHz tone reaches 0.7%, from ngspice transients of the OTA at both settings of every corner. Each case runs a DC transfer for its first amplitudes, then tones in a bracketing search on the input amplitude, at most 12 of them, and takes the limit in log-log between the two steps around 0.7%. THD is measured as the characterisation bench measures it, with 250 steps a period over two periods, which reads within 0.6% of the bench's 2000 steps over three (`tests/test_thd.py`). The least limit over the cases sets the allowed full scale, which keeps every OTA within it from DC to fc, and the declared full scale (the design file's `full_scale_na`) must not exceed it. The sizing's quasi-static estimate at 0.35 is reported beside the transient's THD at 0.35. The feedback-weights line compares the declared full scale with the one that weights equalising every OTA's peak would allow.

**Supply current.** Each OTA's four tails and two followers at the top of the follower range, two PMOS sources of the branch current for each output unit, the boost OTA, and allowances for the CMFB, bias and recovery cells and for `iref` and `itune`, which are not built yet.

**Dynamic range.** The rms output of a full-scale tone at low frequency over the rms output noise from 1 Hz to the cut-off, less a noise allowance of 0.5 dB for the cells not built yet, at each corner and at 60, 100 and 150 kHz. The Gm at each cut-off is the nominal Gm scaled by the cut-off and by the corner's MIM capacitance (+10% at ss_hot, -10% at ff_cold).

**Excess phase and capacitors.** The noise runs also sweep the first copy's Gm from 1 kHz to 10 MHz. The model takes that Gm, normalised to its value at 1 kHz, on every OTA, interpolated by cubic splines in log frequency of its log magnitude and its phase, and between the two settings linearly in log Gm, in place of one equivalent pole. At tt and 100 kHz a bounded least-squares fit of the seven capacitors (factors from 0.5 to 2, at most 50 steps) brings the boost-off response back to the ideal one from fc/100 to fc. The factors are kept at every corner and cut-off, and the line is the largest group-delay ripple, boost off, at every corner and at 60, 100 and 150 kHz, against 2%, so that nominal ripple and mismatch share the specification's 5%. A case whose response peaks before it falls 3 dB has no cut-off of its own, and its ripple is taken up to the ideal cut-off. With one pole at 30 fc on every OTA the tabulated path gives 3.078%, as the model's pole does (`tests/test_phase.py`). The capacitors C_k = tau_k m_k Gm/(2 pi f_unit), times the fitted factors, are compared with the node parasitic allowance of the design file (the parasitics must stay below 30% of the smallest C_k), and their MIM area counts a capacitor on each side of each node at the kit's 1.5 fF/um^2.

**Output conductance.** The noise runs read the conductance of one output. The output conductance of every feedback unit on node 1 is compared with 1% of OTA 1's forward Gm, at the worst corner and setting.

**Headroom.** An ngspice operating point of the OTA's schematic at every corner, at both settings, gives VDS less the saturation voltage of every input device, tail, PMOS source, cascode, NMOS mirror unit and follower sink, at rest and with the input difference at the full-scale swing (the modulation limit times the branch current over the low setting's Gm) and each output half that swing above or below vcm. The least margin at the design file's vcm and vcp must be at least 0.2 V. The same runs try vcm from 1.2 V to 1.5 V and vcp from 1.9 V to 2.4 V below vdd (in steps of 0.1 V from the design file's vcp), and the line names the pair whose tightest device has the most margin. Each vcm and swing sign is one fresh operating point at the lowest vcp and a DC sweep of vcp from it: vcp moves only the PMOS output sources and their cascodes, whose outputs the deck holds, so each further point starts from a solved one, where a fresh operating point of this OTA takes about 700 iterations of gmin stepping (735 at tt, low setting, in a hand run of the budget's deck made for git commit 1337ed4). The ten decks of the reference sizing took 71 s of CPU in all, against 333 s for the same decks with a fresh operating point at every vcp (the form of git commit 9871824), and the margins and output currents of every point agree with the fresh ones to 0.2 mV and 0.1 nA, within ngspice's own tolerance of 1 mV per volt (runs made for git commit 1337ed4, one deck at a time on one core). `tests/test_headroom.py` holds a swept point to a fresh operating point at 2 mV. Where one device limits every pair alike, the pairs are compared on the next tightest device, and so on, and the chosen pair goes into the design file's `[bias]` table, which the OTA bench also uses.

**Tuning.** The bias cell's replica servo sets the follower current so that the replica's signal current, its Gm times the drive V made from `iref`, equals a fraction of `itune`. The replica is `replica_units` unit pairs in parallel with `replica_segments` MR segments on whatever the code, so its Gm, and with it every OTA's MR gate, follows `itune` alone, and each code scales the unit Gm from there. The design file's `[tuning]` table declares the `itune` range, the fraction, V, the replica and its NMOS mirror, and the band of cut-offs of each code. For every corner the line finds, from the gm/ID tables, the follower current at both ends of the `itune` range and the cut-off that each code gives there, with the capacitors sized for the tt corner's nominal Gm at 100 kHz and the corner's MIM capacitance. It then repeats this with the replica's three-sigma errors, which raise the low end and lower the top end: the input pair's offset over V, and the tails' and mirrors' current errors and the error of the copy of `itune` over the replica's signal current, all from the kit's mismatch parameters (below). The items are each code's band reached within 60 to 150 kHz, neighbouring codes overlapping by at least 10%, and the follower current within the OTA's range at both ends, with and without the errors. The line's value is the least margin of all of them, in percent, and it holds at 0 or above.

**Mismatch.** The kit gives one-sigma parameters for every device: a threshold error of 7 mV um (NMOS) and 4.5 mV um (PMOS) over the square root of W L, a mobility error of 0.5% um and 0.4% um, and W and L errors of 3 nm. A saturated device's current error is gm/ID times its threshold error together with the mobility, W and L errors. A triode device's conductance error takes its threshold error over its overdrive. A device degenerated by a triode device at the rail has its own errors divided by 1 + gm R and the resistor's error multiplied by gm R / (1 + gm R), with gm R its gm/ID times the drop. Each unit output copies half of a diode of two mirror units on each of the four input drains, so its gain error is half the ratio error of one unit, and the ratio error is the unit's current error times the square root of 1.5. The OTA's Gm error comes from the 2(1 + code) MR halves of each pair, from the followers, whose threshold and sink current shift the MR gates of both pairs together, and from the tails, through the input devices' share of 1/Gm. A short ngspice Monte Carlo of one pair with the kit's mismatch library checks the current error of a device pair (pytest).

**Matching.** The normalised model gives the growth of the group-delay ripple, boost off, for a 1% gain error of each forward and feedback copy and of each OTA's Gm. The ripple grows for an error of either sign about the flat design, so each sensitivity is the larger of the two one-sided slopes. Each copy of u unit outputs has the unit copy's error over the square root of u. The three-sigma estimate is the ripple without mismatch plus three times the root sum of squares of sensitivity times sigma, at tt and 100 kHz and at ff_cold and 60 kHz, with the code that the design file declares for the cut-off and the follower current that reaches it. The limit is the specification's 5% of the mismatch rows. A Monte Carlo of the model with 200 draws checks the root sum of squares against the rms growth of the ripple (pytest).

**Common-mode range.** Each unit output pair has a PMOS output source and an NMOS sink on each side, set by different bias chains, so their DC currents differ by corner. The headroom runs also write the current that each output drives into its node at vcm, and the common mode of a pair, (i_p + i_n)/2, is what the node's CMFB must correct. The random part takes the PMOS source's current error and the two NMOS mirror units' errors in power, and the pair's common mode averages its two outputs. A node sums the pairs that land on it: node 1 every feedback unit and one pair for the input (the previous stage), node k+1 the forward units of OTA k. The systematic parts add and the random ones add in power, at three sigma. The line compares the CMFB's correction range of the design file (`cmfb_range_na`, a side) with the largest sum over the nodes and corners, and asks for at least twice the sum.

**Recovery threshold.** The detector fires when an OTA's modulation reaches the threshold of the design file's `[recovery]` table. The line takes the least of four factors, each of which must be at least 1. The first two are the threshold over the largest modulation of any OTA at the declared full scale from DC to fc, so the reset never acts on a signal within full scale, and at 1.5 fc, so a full-scale interferer just above the band does not trip it either. The third is the modulation at which an OTA's describing-function Gm reaches a stability edge, over the threshold, so the detector fires before a clipping OTA can hold the filter in a limit cycle. The describing function comes from the sized OTA's large-signal model at the low and top settings of every corner, the pair clipping at its branch current. It is checked against the lower edge with the highest Gm factor (the OTA that can lose the least Gm) and against the upper edge with the lowest (the model's edges with Gm above 1, up to 2), because at the low setting the pair's gain expands before it clips. The fourth is 0.1% of a node's signal current, one unit copy at the lowest Gm of any corner at 60 kHz across the full-scale swing, over the leakage of an off reset switch (the design file's NMOS across the swing, gate and bulk at vss) from ngspice at the specification's 125 C corner and with the fast process at 125 C.

## Results

From `fosic size designs/flf7.toml` in a build of git commit 1970aa8, with the OTA as sized in the design note *gm/ID tables and the sizing of the unit OTA* and the wiring of its layout from `designs/ota_parasitics.toml`, and for the full-scale, feedback-weights, excess-phase, headroom and capacitors lines, the THD table and the weights in a build of git commit 7c6770d, where the off MR segments' gates are at vdd, the layout is placed by a floor plan of function groups (design note *Unit OTA*, Layout by function) and each sizing runs on its own extracted layout; the other lines read the same there to the digits shown. The declared full scale is 18.5 nA, below the 18.8 nA that the THD transients allowed on git commit 1970aa8 (19.8 nA on git commit 7c6770d); at the earlier 28 nA the full-scale line fails.

| line | value | limit | holds |
|---|---|---|---|
| supply | 54.0 uA | at most 54 uA | yes |
| full_scale | 18.5 nA declared | at most 19.8 nA allowed (18.8 nA on git commit 1970aa8) | yes |
| feedback_weights | 11.0 dB below the equalised full scale | at most 3 dB | no |
| dynamic_range | 23.6 dB at ff_cold and 150 kHz | at least 45 dB | no |
| excess_phase | 1.21% ripple at ss_hot and 150 kHz (3.67% on git commit 3904598, 5.32% on git commit 798bb79, 9.79% before it) | at most 2% | yes |
| output_conductance | 0.031% of Gm at ff_cold, low setting | at most 1% | yes |
| headroom | -0.070 V (follower sink MFSP at ss_hot) | at least 0.2 V | no |
| capacitors | parasitics 0.19 of the smallest C_k (1.05 pF) | at most 0.3 | yes |
| tuning | -100% (ss_hot, follower out of reach at the top of `itune` with the replica's errors) | at least 0% | no |
| matching | 42.3% three-sigma ripple at ff_cold and 60 kHz | at most 5% | no |
| common_mode_range | 2.23 times the 67.4 nA that node 1 needs at ff_cold | at least 2 | yes |
| recovery_threshold | 1.22 (OTA 4's upper edge at a modulation of 0.550 over the threshold of 0.45) | at least 1 | yes |

The THD transients set the full scale. At the low setting the 5 nA followers are too slow for the MR gates at 10 kHz, most of all at ss_hot, and the quasi-static estimate of the sizing reads that end low. The transient at ss_hot on the schematic with the layout's wiring gives 3.58% at a modulation of 0.35, against 3.69% from the characterisation bench on the extracted cell (design note *Unit OTA*, run of git commit 7c6770d) and 2.27% from the estimate.

| corner | modulation at 0.7% THD, low setting | top setting | THD at 0.35, low setting | quasi-static estimate at 0.35 |
|---|---|---|---|---|
| tt | 0.309 | 0.412 | 1.00% | 1.24% |
| ss_hot | 0.131 | 0.388 | 3.58% | 2.27% |
| ff_cold | 0.293 | 0.432 | 1.19% | 1.30% |
| sf | 0.358 | 0.409 | 0.65% | 0.86% |
| fs | 0.262 | 0.414 | 1.51% | 1.56% |

The search keeps unit weights except F_1 = 2/5, which it needs only to lift the smallest capacitor (C_1, 0.51 pF with unit weights) above 0.67 pF. With unit weights the supply would be 49 uA and the dynamic range at the search case 25.1 dB, against 24.9 dB with the chosen weights. The plan's weights F = 1, 1, 1.5, 2.5, 2.5, 2, 1 take 28 output units in place of 14 and would need 63 uA.

| corner | DR at 60 kHz (dB) | at 100 kHz (dB) | at 150 kHz (dB) |
|---|---|---|---|
| tt | 26.4 | 25.0 | 23.8 |
| ss_hot | 27.1 | 25.6 | 24.3 |
| ff_cold | 25.9 | 24.7 | 23.6 |
| sf | 26.4 | 25.1 | 23.9 |
| fs | 26.3 | 24.9 | 23.7 |

The dynamic range integrates the simulated spectra. Their rms noise at ss_hot and 150 kHz lies 1.2% above that of their white plus 1/f fits, and the noise sum agrees with the ngspice run of the ideal netlist to 0.01%.

| OTA | peak modulation, DC to fc | at 1.5 fc | stability edge (Gm factor) |
|---|---|---|---|
| 1 | 0.004 | 0.027 | 0.7005 |
| 2 | 0.029 | 0.138 | 0.8317 |
| 3 | 0.067 | 0.214 | 0.8245 |
| 4 | 0.111 | 0.238 | 0.7300 |
| 5 | 0.122 | 0.174 | 0.4558 |
| 6 | 0.083 | 0.079 | none above 0.05 |
| 7 | 0.037 | 0.017 | none above 0.05 |

The excess-phase line failed once the decks carried the layout's wiring, until the layout was placed by a floor plan of function groups (at the end of this section). At rest the MR carries no current, so its gate does not enter Gm, and at the low setting Gm leads through the capacitance on the pair sources across the MR's resistance (the design review's finding 26). Up to git commit 1337ed4 the off segments' gates were tied to the pair sources, so their gate nets, with 100 to 190 fF of wiring each, hung on them: Gm led by 19.4 degrees at 100 kHz at tt with its magnitude up by 9.9%, the capacitor fit at tt and 100 kHz stopped at its bound of twice C_1 (14.8% to 6.2% there), and the ripple was 1.1% to 9.8% over the corners and cut-offs. With the off gates at vdd (git commit 798bb79) the lead is 5.7 degrees and +1.3% (design note *Unit OTA*, Off segments gated to vdd), and at the top setting Gm lags 2.4 degrees at 100 kHz, as before; the capacitor fit took the ripple at tt and 100 kHz from 4.13% to 0.45% with C_1 raised by 1.39, and the ripple was 0.44% to 2.18% over the corners and cut-offs but at ss_hot and 150 kHz, where the response peaked before it fell 3 dB: 5.32%. With the layout placed by function and each internal net's trunk over its own devices (git commit 3904598) the internal wiring falls from 2991 fF to 1318 fF in all, the lead at the low setting to 1.6 degrees at tt and the lag at the top to 1.2 degrees. The capacitor fit then takes the ripple at tt and 100 kHz from 1.06% to 0.46% with C_1 raised by 1.09, and the ripple is 0.46% to 1.01% in 14 of the 15 corners and cut-offs and 3.67% at ss_hot and 150 kHz. On the bare schematic, without the wiring, the same line gave 0.45% to 1.14% (git commit 1970aa8). The capacitors, with the fitted factors, take 27380 um^2 of MIM (28809 um^2 on git commit 798bb79, 33671 um^2 before).

The headroom line fails at ss_hot (vdd = 3.0 V). At the top setting, 500 nA in the follower takes the MR gate node, and with it the follower sink's drain, too low: -0.083 V at vcm 1.5 V and -0.167 V at 1.2 V. At vcm 1.5 V the tails and the output cascodes are 30 mV out of saturation as well (the design review's finding 18). The PMOS output sources need vcp well below vdd: 0.007 V of margin with vcp 2.2 V below vdd and 0.15 V with 2.4 V, where the PMOS cascodes keep 0.09 V. The line chooses the pair whose tightest devices have the most margin, first the tightest, then the next, so vcm 1.5 V and vcp 2.4 V below vdd are now in the design file and the OTA bench. A lower top of the follower range or a follower sink with a lower saturation voltage would free the NMOS side, and lower saturation voltages of the tails (a higher gm/ID than 3.3 /V, at the price of their matching and noise) the PMOS side.

From the fits, which the budget reports but no longer integrates, the OTA's white noise is 2.7 to 3.1 times 4kT Gm at the top setting and 13 to 16 times at the low setting, where the copies' own noise does not fall with Gm, and its 1/f corner lies between 6 and 11 kHz. The fits leave 4% to 6% rms deviation from the shared spectrum at the low setting and 14% to 17% at the top.

At ff_cold the nominal Gm scaled to 60 kHz with the MIM capacitance 10% low is 0.899 uS, just below the lowest Gm of the sized OTA there (0.917 uS), so the 60 kHz end is not reached at that corner. The dynamic range takes the low setting's noise there.

The tuning line shows why, and that the servo makes it worse. The design file's replica is two unit pairs with two segments on, driven with 50 mV, with a 2/40 um NMOS mirror, and its signal current is half of `itune`. For an `itune` range of 0.35 to 0.49 uA the followers stay within 5 to 500 nA at every corner without errors, but the corners split that range between them.

| corner | followers at the `itune` ends (nA) | lowest fc (kHz) | with errors | highest fc (kHz) | with errors | replica error, three sigma |
|---|---|---|---|---|---|---|
| tt | 14.3 to 115 | 57.8 | 65.7 | 234.9 | 215.0 | 12.3% to 10.4% |
| ss_hot | 99.8 to 480 | 54.2 | 61.2 | 200.7 | 185.6 | 11.3% to 9.8% |
| ff_cold | 6.1 to 52.9 | 62.9 | 72.1 | 271.9 | 246.4 | 13.3% to 11.1% |
| sf | 9.6 to 92.2 | 57.7 | 65.6 | 235.3 | 215.3 | 12.3% to 10.4% |
| fs | 21.2 to 143 | 57.8 | 65.8 | 234.6 | 214.6 | 12.4% to 10.5% |

The servo holds Gm to `itune` at every corner, so the spread of Gm between ss_hot and ff_cold at a fixed follower current (about 1.6:1) is taken up by the follower current, and within two decades of it each code is left about 1.45:1 of Gm. The first two steps between the codes are larger (about 1.8 and 1.4, then 1.2), so even without errors the codes leave a gap (code 0 ends at 84 kHz and code 1 starts at 105 kHz at tt), and with the replica's errors of 10% to 13% neither 60 kHz nor the overlaps are reached and the followers leave their range at both ends. Closing it needs more codes with smaller steps, or a wider follower range than the plan allows, which is a change of the architecture for the design review. Without the servo too, the OTA's Gm at one setting moves further between 3.0 V at -40 C and 3.6 V at 125 C than the codes and two decades of follower current take up, so no fixed capacitor covers 60 to 150 kHz at those crossings.

The matching line takes the sized OTA's mirror units at their own operating point: gm/ID 10.8 with a degeneration drop of 0.07 V gives 2.1% (tt) to 2.8% (ff_cold) per unit, 1.3% to 1.7% per unit copy, and the Gm errors are 1.0% to 1.4%. With the model's sensitivities (the largest is OTA 5's feedback copy, 4.7% of ripple per 1% of gain) the three-sigma ripple is 32.2% at tt and 100 kHz and 42.3% at ff_cold and 60 kHz. The plan's 0.3% per copy would give 8.1%. The plan's degeneration drop of 0.4 V to 0.5 V divides the mirror device's threshold error by 5 to 6 rather than 1.8, at the price of the headroom that the line above already lacks.

The common-mode line holds. One unit output pair at rest is -0.18 nA to +0.55 nA out of balance, and its random part is 4.0 nA to 7.1 nA at one sigma, so node 1 with nine pairs needs 41 nA to 67 nA over the corners, and node 2 with OTA 1's five forward units 30 nA to 50 nA. A CMFB with 150 nA a side covers twice the worst.

The recovery-threshold line set the detector's threshold. With the MR nearly off at the 5 nA follower floor, the pair's describing-function Gm rises with the signal (to about 1.3 at ss_hot) before the input device turns off, and the model gives OTAs 3 to 6 upper stability edges at 1.37, 1.18, 1.22 and 1.44 times their Gm. At ss_hot OTA 4 reaches its edge at a modulation of 0.550, so the plan's threshold of about 0.85 would let a clipping OTA hold the filter in a limit cycle without a reset (0.648 on git commit b1e9265). The lower edge with the highest factor (OTA 2 at 0.832) is reached only above a modulation of 0.889 at the top setting, and at the clip at the low setting. With the declared 18.5 nA the full scale drives the OTAs to 0.122 up to fc and to 0.238 at 1.5 fc. The design file's threshold is therefore 0.45, which gives factors of 3.7, 1.89 and 1.22 on the full scale, the full scale at 1.5 fc and the edge. An off 0.5/2 um reset switch leaks 0.93 fA at ss_hot, 1e-5 of its allowance. A full scale raised towards the plan's modulation of 0.35 would leave no room between the two, so the expansion at the low setting is the item to move.

## Candidates that stopped the budget before

Three changes of the design file, kept in `tests/cases/`, each stopped the earlier budget: a 0.45 V NMOS mirror degeneration (its noise was 39% off a white plus 1/f fit), a 0.3 V degeneration with followers from 20 to 200 nA (47% off), and vcm 1.3 V with the 0.45 V degeneration (a follower source below vss at ss_hot, off the tables). The tests of the budget size each of them and write its budget, and every line carries a figure. From the run of those tests on git commit 1970aa8:

| line | 0.45 V degeneration | 0.3 V, followers 20 to 200 nA | vcm 1.3 V, 0.45 V |
|---|---|---|---|
| full_scale allowed (modulation limit) | 0.026, tt low | 0.279, sf top | 0.025, tt top |
| dynamic_range | 27.6 dB | 26.7 dB | 27.4 dB |
| excess_phase | 55.5% | 15.8% | 69.9% |
| output_conductance | 3.5% | 0.37% | 2.1% |
| headroom | -1.01 V | -0.79 V | -1.01 V |
| matching | 20.0% | 22.7% | 25.6% |
| common_mode_range | 0.11 | 0.47 | 0.11 |
| recovery_threshold | 1.23 | 1.89 | 0.11 |

Since each sizing is judged on its own layout (git commit 9e95f8e), the candidates' excess phase follows their own wiring. With the trunks at the cell's edge the two candidates with the 0.45 V degeneration, whose NMOS degeneration devices are 0.5/232 um against the reference's 0.5/38.7 um, gave a Gm at tt under which the group delay fell below zero in the band, so that line had no ripple to give; with the layout placed by function (git commit 3904598) they give 47.5% and 49.5%, and the candidate with followers from 20 to 200 nA 18.8% (105% before). The tests ran their budgets again on the floor plan of git commit 0ae57eb, each on its own layout, and every line gave a figure; those figures were not read for this note. None of them is a better OTA. The large mirror drops leave the input devices and the PMOS output sources out of saturation at 3.0 V, so at ss_hot (and at sf for the 0.45 V drop) the simulated Gm is a few pS against the tables' 0.5 to 1.6 uS. The budget names those corners as an OTA that does not work there, leaves their noise and THD out, and fails the lines that need them. The dynamic range of each is the figure at the corners that work, with the declared 18.5 nA, which none of them can carry.

## What would move the lines that do not hold

The dynamic range is 21.4 dB short, and no single change closes it.

- The full scale is held to a modulation of 0.124 by the THD transient at ss_hot at the low setting (4.14% at 0.35). An OTA that met 0.7% at 0.35 at both ends would raise the full scale, and the dynamic range, by 9.0 dB.
- Weights that equalise the peaks would allow 10.5 dB more full scale, but their forward and feedback units do not fit in the 54 uA supply. Supply freed elsewhere, for example by a lower follower current at the top of the range, would let the search move.
- Over half of the white noise is each copy's own, from the NMOS mirror units and their degeneration, which drop only 0.07 V. The plan's 0.4 V to 0.5 V would lower it several times.
- The 1/f corner between 6 and 11 kHz puts much of the noise below the cut-off; larger mirror and source devices would lower it.
- More branch current raises the full scale in proportion and the noise as its square root, about 3 dB for each doubling, against the supply.

With the layout placed by a floor plan of function groups (git commit 0ae57eb, and git commit 7c6770d for the placement of the tails and input devices) the pair-source nets carry 21 to 26 fF, the input-drain nets 14.2 to 14.6 fF and all internal nets 653 fF, against 1318 fF on git commit 3904598; at 100 kHz the low setting leads by 0.66 degrees at tt and 1.13 at ss_hot, and the top setting lags by 0.43 to 0.82 degrees. The capacitor fit takes the ripple at tt and 100 kHz from 0.57% to 0.46% with C_1 raised by 1.034, the ripple is 0.46% to 0.69% in 14 of the 15 corners and cut-offs and 1.21% at ss_hot and 150 kHz, and the line holds. The capacitors take 27123 um^2 of MIM. A higher follower floor or less wiring on the MR gate nets would help the low-end THD that holds the full scale.
