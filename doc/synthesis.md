# Synthesis and the normalised model

The filter is a chain of unit OTAs in the current-mode follow-the-leader-feedback (FLF) structure with output summation. OTA k senses node k and drives node k+1, returns F_k times its output current to node 1 with inverted sign, and adds beta_k times its current to the output. With every Gm equal to 1 and a capacitance tau_k on node k, the node equations are

```
tau_1 s V_1 = I_in - (F_1 V_1 + ... + F_n V_n)
tau_k s V_k = V_(k-1)                                for k = 2 to n
I_out       = beta_0 I_in + beta_1 V_1 + ... + beta_n V_n
```

Solving the chain gives D(s) = b_n s^n + ... + b_1 s + 1 with b_j = F_(n-j) tau_(n-j+1) ... tau_n (F_0 = F_n = 1), and node k carries V_k/I_in = (b_(n-k)/F_k) s^(n-k)/D(s). So for a numerator N(s) = a_m s^m + ... + a_0 the output weights are beta_k = F_k a_(n-k)/b_(n-k). A numerator of the denominator's own degree needs the input current fed forward: beta_0 = a_n/b_n takes the s^n term, and the rest of N(s) - beta_0 D(s) falls to the nodes. In a real filter a capacitor is C_k = tau_k Gm/(2 pi f_unit), where f_unit is the frequency that s = 1 stands for.

`fosic synth DESIGN` prints tau_k, F_k and beta_k for the design file's `[prototype]`, and `--json` prints them as one object (`tau` and `feedback` as lists from OTA 1, `beta` as an object from index to value).

## The prototype in the design file

| key | meaning |
|---|---|
| `denominator` | D(s), from the highest power of s down; every coefficient must be positive |
| `numerator` | N(s), from the highest power of s down; its degree may not exceed that of D(s) |
| `feedback` | F_1 to F_n, each positive, F_n = 1 |
| `normalised_at_hz` | only for polynomials in s in rad/s: s is divided by 2 pi times this frequency first |

Fosic divides both polynomials by the constant term of D(s). Any fault ends in one error line that names the file and, for a coefficient, its power of s (for example `the s^4 coefficient of the denominator is -2.55418`).

## The reference filter

`designs/flf7.toml` holds the seventh-order equiripple linear-phase low-pass with two real zeros for gain boost of "A CMOS current-mode FLF seventh-order linear phase filter" (section III): D(s) from its equation (6) and N(s) = s^2 - 1. The reference lists beta_7 = +1, but with both output weights positive N(s) would be s^2 + 1, which puts a notch at the cut-off, so the two output paths are summed with opposite signs. `fosic synth designs/flf7.toml` on git commit b373dac gives

| k | tau_k, unit weights | tau_k, F = 1, 1, 1.5, 2.5, 2.5, 2, 1 | beta_k, unit weights | beta_k, those weights |
|---|---|---|---|---|
| 1 | 0.191062 | 0.191062 | | |
| 2 | 0.265680 | 0.265680 | | |
| 3 | 0.428966 | 0.643449 | | |
| 4 | 0.600147 | 1.000245 | | |
| 5 | 0.910025 | 0.910025 | +0.213826 | +0.534564 |
| 6 | 1.472443 | 1.177954 | | |
| 7 | 3.176156 | 1.588078 | -1 | -1 |

The unit-weight column equals the reference's equation (8) to its five decimals. Other weights change tau and beta but not H(s), which `tests/test_ideal.py` and `tests/test_model.py` check against the design file's N(s)/D(s). The cut-off fc, the -3 dB point of the boost-off response -1/D(s), is 1.00003 rad/s.

## The third-order case

`tests/cases/flf3_butterworth.toml` holds the 100 kHz Butterworth low-pass of "Reconfigurable third-order FLF-OS filters" (section 2, coefficients (2), in s in rad/s). With C = 1 nF on each node, gm_k = C 2 pi (100 kHz)/tau_k gives 1.2600 mS, 628.0 uS and 314.0 uS, the transconductances of its section 4. For each transfer function of its Table 1, coefficient matching with unit feedback weights gives the magnitudes of the current gains B1 to B4 (B1 on the input current, B2 to B4 on the output copies of OTAs 1 to 3), and the fully differential version halves each of them:

| transfer function | numerator | beta_0 to beta_3 |
|---|---|---|
| LP 3rd-order | b_0 | 0, 0, 0, +1 |
| HP 3rd-order | s^3 | +1, -1, -1, -1 |
| BP 3rd-order A | b_2 s^2 | 0, +1, 0, 0 |
| BP 3rd-order B | b_1 s | 0, 0, +1, 0 |
| BP 2nd-order | b_2 s^2 + b_1 s | 0, +1, +1, 0 |

The table gives magnitudes only. The high-pass needs the input current against the three node copies, since s^3 b_3/D(s) = 1 - (b_2 s^2 + b_1 s + 1)/D(s).

## The normalised model

`fosic/model.py` writes the structure as a state-space model for the sizing's noise, swing and sensitivity work. It adds a gain on every output copy (forward, feedback and output), a Gm factor per OTA, and an optional excess pole per OTA, which every copy of that OTA shares. With the boost off only OTA n's output copy is summed. Cut-off and ripple are taken with the functions that the benches use (below), each against the cut-off of the same case. `pytest tests/test_model.py` on git commit 13e5d97 gives:

| case | design review | model |
|---|---|---|
| every weight ideal, ripple from fc/100 to fc, boost on or off | 0.47% | 0.466% |
| OTA 5's feedback copy 1% high | 4.1% to 4.6% | 4.108% at its own fc of 0.956 (4.60% at the ideal fc) |
| OTA 5's feedback copy 1% low | 4.1% to 4.6% | 5.16% at its own fc of 1.048, a listed miss |
| one excess pole per OTA at 30 fc, boost off | 3.1% | 3.08%, with fc at 1.192 |
| the same at 40 fc | | 2.00% |
| OTA 7's Gm halved | cut-off falls | 0.217 fc |
| OTA 3's Gm 20% low | cut-off rises 1.73 times | first -3 dB point at 0.905 fc, a listed miss |

Two figures of the review are not reproduced, and their tests stay in as expected failures. A 1% low feedback copy on OTA 5 gives more ripple than the review's range. For OTA 3, a Gm of 0.8 is already past its stability edge (0.8245 in the review's cases; the model has a pole in the right half-plane at 0.8 and none at 0.83), so the response peaks by 8.7 dB near 1.60 fc. The last -3 dB point lies at 1.73 fc, as the review says, but the first one, which the benches read, falls to 0.905 fc. Either way the planted MR fault belongs in OTA 7, where halving the Gm takes the cut-off down to 0.217 fc.

## The ideal netlist

`fosic/ideal.py` builds H(s) with sympy by solving the node equations above, not from the coefficients, and writes an ngspice netlist of the same structure with ideal elements. A current source feeds node 1, each copy is a VCCS, each node has its grounded capacitor, and the output current flows into a 0 V source. The integrator nodes have no DC path, so each node has a shunt of 1e9 over the unit Gm, which moves the response by about 1e-7 dB. On git commit fc8117c, an ngspice AC run of the reference netlist at 1 uS and a 100 kHz unit, 40 points a decade, stays within 1.1e-7 dB and 1.2e-6 degrees of H(s) from fc/100 to 3 fc. `tests/test_ideal.py` holds it to 0.01 dB and 0.1 degree. The netlist is a check of the synthesis and never a part of a signed-off block.

## Measurement functions

`fosic/measure.py` holds the functions that every bench script uses. Each fails with a message, never with a number, on a table that is missing, empty, garbled, not finite or cut off inside a line, and on a sweep that cannot give the figure.

| function | figure | what it refuses |
|---|---|---|
| `cut_off_hz` | first frequency above 100 Hz where the gain is 3.01 dB (half power) below its gain at 100 Hz, interpolated in log frequency | a sweep that starts above 100 Hz or never falls 3 dB, and a response that rises more than 0.5 dB before it falls, which is boosted |
| `group_delay_ripple_pct` | (max - min)/min of -d(phase)/d(omega) from fc/100 to fc | a sweep that does not cover the band, fewer than 40 points in it, a delay that is not positive |
| `harmonics`, `thd_percent` | THD of harmonics 2 to 9 over whole periods at the end of a uniformly sampled transient | fewer than two periods, a step that does not divide the period, 18 or fewer samples a period |
| `tune` | the setting whose boost-off cut-off comes nearest a target, by bisection in at most a given number of runs, the two ends first | a target outside the ends, a cut-off that does not rise with the setting |

Tuning must run with the boost off. With the boost on, the reference's response peaks near 1.32 fc and falls to -3 dB only at 2.33 fc, so a target of 100 kHz would land near 43 kHz. `cut_off_hz` refuses such a response, and a test tunes a synthetic filter family on its boost-off runs and shows that the boosted run of the same setting would read 2.33 times the target. At 20 points a decade, the linear interpolation reads the reference's cut-off up to 0.3% low, and 0.012% at 100 points a decade, so the filter benches should sweep at about 100 points a decade.

## Not done here

The synthesis does not yet write `build/flf7/synthesis.json`, and the feedback weights in the design file are chosen by hand. The sizing will choose them from ratios of unit devices, and the boost mirror's ratio will be derived from beta_5 when that cell is built.
