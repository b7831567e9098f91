# gm/ID tables and the sizing of the unit OTA

Fosic sizes the unit OTA from tables of the kit's own devices instead of from hand estimates. `fosic tables` sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice at each corner of the specification, and `fosic size` turns the design file's choices for each device role into W and L, checks both ends of the tuning range, and reports the OTA at every corner. `fosic write` then draws the schematic and the layout from the sizing it wrote (`build/flf7/sizing.json`), so both views carry the same sizes and no size is typed by hand. `make` runs the three steps in this order.

## Tables

Each table holds, for one device at one corner (process and temperature) and one width, the drain current, gm, gds, gmb and cgg per um of W and the threshold voltage over a grid of L, |VGS|, |VDS| and |VSB|. Magnitudes are stored, so NMOS and PMOS read alike.

| axis | points |
|---|---|
| W | 0.5, 1 and 10 um, one finger, one table each |
| L | the minimum (0.45 um NMOS, 0.4 um PMOS), then 0.5 to 256 um in octaves |
| \|VGS\| | 0 to 1.6 V in 25 mV, then to 3.6 V in 50 mV |
| \|VDS\| | 0 to 0.5 V in 25 mV, 0.6 to 1.2 V in 0.1 V, 1.5 to 3.6 V in 0.3 V |
| \|VSB\| | 0 to 2 V in 0.125 V |

The lengths reach 256 um because a triode degeneration device with its gate at the rail needs about 200 um at 0.5 um width for a 0.4 V drop at 250 nA. The voltages reach 3.6 V, the supply at ff_cold. Each device, corner and width is one ngspice run in its own folder under `build/tables/runs/`, with one thread, a nested DC sweep per |VSB| step and the device's operating-point values saved by name. Its output is read with numpy, and a run fails on an ngspice error, on a missing file, on a table with the wrong number of rows or columns, or on grid columns out of order, so a sweep cut short never becomes a table. On this machine the 30 runs take about 6 minutes of CPU, so about 3 minutes on two cores. `fosic tables` prints a line as each table is written (device, corner and width) and the count at the end, and `--device` and `--corner` build only some of the tables.

Between grid points a table interpolates in log L, and linearly in the voltages, with the current and cgg in their logarithm and gm, gds and gmb as their ratio to the current. A point off the grid is refused. The kit's current per um of W moves with W: at L = 16 um in weak inversion a 0.5 um device carries 17% less per um than a 1 um device, and a 10 um device 25% more. So a device of any width takes the blend, in log W, of the two tables around it, and above 10 um the 10 um table. With a single 1 um table the sizing read the lowest Gm well below what the bench then measured, because the 0.5 um MR halves conduct more per um than the 1 um device; the blend in W closes that gap (see Results).

`tests/test_tables.py` holds the tables to the physics and to ngspice. In deep weak inversion gm/ID must equal 1/(n UT), with n read from the table's own slope of ln(id), to within 2%, and n must lie between 1.2 and 1.8 at every corner. A grid point must match a direct ngspice operating point of the same device to 1e-3, a blend between widths a direct operating point at 0.7, 3 and 20 um to 4%, and a width found for a chosen gm/ID must simulate to its current and gm/ID within 3%.

## Choices in the design file

| role | kind | choice | value |
|---|---|---|---|
| input | saturated | gm/ID, L | 19.4 /V, 1 um |
| tail | saturated | gm/ID, L | 3.3 /V, 10 um |
| tail_degeneration | triode, gate at vss | drop, W | 0.26 V, 0.5 um |
| p_mirror, p_degeneration | copies | the tail's sizes, since they share vbp | |
| p_cascode | saturated | gm/ID, L | 7.1 /V, 2 um |
| n_cascode | saturated | gm/ID, L | 20.8 /V, 1 um |
| n_mirror | saturated | gm/ID, L | 10.8 /V, 4 um |
| n_degeneration | triode, gate at vdd | drop, W | 0.07 V, 0.5 um |
| mr | triode | W, range of L | 0.5 um, 8 to 64 um |
| follower | fixed | W, L | 0.5 um, 16 um |
| follower_sink | saturated | gm/ID, L | 26 /V, 4 um |
| switch_n, switch_p | fixed | W, L | 0.5 um, 0.45 um and 0.5 um |

The gm/ID values and drops are those of the first hand-sized OTA, read back from the tables, so the sizing keeps its bias and changes only what the tuning ends ask for. Beside them the design file gives the branch current (0.5 uA), the nominal setting (code 1, 10 nA), the follower range (5 to 500 nA) and the full-scale modulation (0.35).

## How the OTA is sized

Every device is sized at tt. A saturated device gets the W at which its gm/ID and L carry its current, at the drain and source voltages that its neighbours give, found in a few fixed passes because the NMOS diode, its cascode and the input device set each other's voltages. A degeneration device gets the L at which its W carries its current with the chosen drop. W and L are rounded up to 0.05 um.

The MR is the tuning element, and its length is searched. Gm of the OTA is

Gm = 2 / (R + 2/gm), R = 1 / (2 G_half (1 + code)),

where gm is the input device's transconductance and G_half the conductance of one MR half at VDS = 0, with its VSG equal to the input device's VSG plus the follower's VGS and its well at vdd. For 25 lengths across the design file's range, `fosic size` evaluates the highest Gm (code 3 at the top of the follower range) at ss_hot and the lowest (code 0 at the bottom) at ff_cold against the OTA rows of `signoff/flf7.toml` (at least 3.3 uS and at most 1.08 uS). It keeps the length whose worse end holds by the larger factor, and reports both factors. Where no length meets both, it keeps the best, marks the failing end and gives the factor by which it falls short.

For every corner the report gives the Gm range and the nominal Gm, the follower current that reaches each end's target, and at both tuning ends a THD estimate, the follower's pole with the MR gates that it drives, and its slew ratio (the follower current over the peak current that charges those gates at full scale). The THD estimate solves the degenerated pair at 32 points of a 10 kHz tone whose amplitude drives the output pair to the full-scale modulation. Each MR half is the difference of its forward and reverse currents, with the forward current a polynomial fitted to the table around the bias, and the MR gates follow the inputs through the follower's small-signal gain and a first-order lag at its pole. The model must be smooth: used directly, the tables' straight-line interpolation between grid points puts kinks into the transfer, which read as distortion and made the top-end THD come out far too high.

## Results

`fosic size designs/flf7.toml` gives (tables and sizing on git commit f0bcdbb):

| corner | Gm min (uS) | Gm max (uS) | Gm nominal (uS) | THD low end (%) | THD top (%) | follower pole, low end (kHz) | slew ratio, low end |
|---|---|---|---|---|---|---|---|
| tt | 0.828 | 4.852 | 1.665 | 1.24 | 0.480 | 141 | 3.5 |
| ss_hot | 0.545 | 3.701 | 1.136 | 2.27 | 0.518 | 123 | 2.8 |
| ff_cold | 0.919 | 5.749 | 1.874 | 1.30 | 0.439 | 157 | 3.8 |
| sf | 0.883 | 4.965 | 1.760 | 0.86 | 0.483 | 137 | 3.6 |
| fs | 0.769 | 4.728 | 1.564 | 1.56 | 0.476 | 146 | 3.5 |

The MR comes out at 0.5/24.7 um. The top end holds by a factor of 1.12 (3.70 uS at ss_hot, where 249 nA would reach 3.3 uS) and the low end by 1.17 (0.919 uS at ff_cold, where 14.7 nA would reach 1.08 uS).

| role | first hand size (W/L, um) | sized (W/L, um) |
|---|---|---|
| input | 10/1 | 10.65/1 |
| tail, p_mirror | 1/10 | 1.05/10 |
| tail_degeneration, p_degeneration | 0.5/24 | 0.5/23.7 |
| mr | 0.5/16 | 0.5/24.7 |
| follower_sink | 1/4 | 1.6/4 |
| n_cascode | 2/1 | 2.4/1 |
| n_mirror | 1/4 | 1.05/4 |
| n_degeneration | 0.5/40 | 0.5/38.7 |
| p_cascode | 1/2 | 1/2 |

Against the characterisation bench on the extracted cell (`signoff run signoff/flf7.toml` on the same commit), the predicted Gm at tt is within 0.7% at the nominal setting and at both ends, and within 2.3% at every corner (the lowest Gm at ss_hot, 0.545 against 0.557 uS). The THD estimate holds at the top end (0.48% against 0.49% at tt, 0.52% against 0.56% at ss_hot). At the low end it misses what the follower's speed adds: 2.27% against 4.23% at ss_hot and 1.24% against 1.32% at tt. `tests/test_ota_char.py` holds the predicted Gm at tt within 10% and the THD estimate within 35% of the bench on the schematic.

## What is still open

The sized OTA meets the Gm range and the supply current at every corner, on the extracted cell. Two rows of the OTA remain unmet and are pending with their figures. The low-end THD is set by the followers at the 5 nA floor driving the MR gates at 10 kHz, and the estimate above does not see it. The budget therefore takes its modulation limit from THD transients of the OTA with its layout's wiring, and keeps the estimate only as a reported figure (design note *Budget of the filter*). A higher floor or a smaller MR gate load is the next step, weighed against the lowest Gm and the supply. The excess phase at the top end comes from the wiring of the input-drain nets (design note *Unit OTA*, What would move the unmet rows), which the sizing does not model. The drops of the degeneration devices are those of the first OTA (0.07 V for the NMOS units), below the 0.4 V to 0.5 V that the plan asks for matching; the matching and headroom budgets will set them.
