# Fosic

Fosic sizes current-mode follow-the-leader-feedback (FLF) Gm-C filters on the IHP
SG13G2 open PDK and writes their views. The filters are built from one unit OTA, a
fully balanced cell with two inputs and four outputs, on the kit's 3.3 V devices
(sg13_hv_nmos, sg13_hv_pmos) and MIM capacitors (cap_cmim). They serve as
microwatt anti-alias filters for sensor interfaces.

The reference design is `flf7`, the seventh-order linear-phase low-pass with gain
boost, tuned around 100 kHz. Its design file is `designs/flf7.toml`. Fosic reads it
and writes the xschem schematic and symbol of each cell, netlists them with xschem
and the kit's xschemrc, and draws the layout with Magic's IHP device generators.

So far Fosic has its synthesis step (coefficient matching, the normalised model, the
ideal response and the measurement functions of the benches), and the unit OTA
(`ota`) is built, sized from gm/ID tables of the kit's devices, to a clean layout, with a
characterisation bench that signoff runs on the extracted cell at every corner (Gm
range, supply current, THD and excess phase). In `doc/`, the design note *Synthesis
and the normalised model* describes the first, *gm/ID tables and the sizing of the
unit OTA* the sizing, *Budget of the filter* the budget, *Unit OTA* the cell, its hand calculation and its
characterisation, and *Design review* keeps the findings of the
design review with the tests that cover them. The filter itself, its bias,
common-mode and boost cells and their benches follow.

Every open item is a row of `signoff/pending`, which CI prints. The rows named
`flf7:` are rows of the specification that still fail. The rows named `fosic:` are
the project's own open items (cells, benches, faults and review cases not built
yet, and the lines of the budget that do not hold), and `dsm2:` stands for the next release.

## Use

Two commands do all the set-up and checking, from the repository's root:

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables, sizes the OTA, closes the filter's budget once and builds every view of the reference design from `designs/flf7.toml` into `build/` |
| `make check` | runs the build, the tests (pytest, which read the build's tables and budget), `signoff run signoff/flf7.toml` and the check of the committed wiring capacitances |

Both commands first make the project's own Python environment in `.venv` when it is
missing, with the packages that `pyproject.toml` lists and nothing else, and run
Fosic and pytest from it. The system's python3 must be 3.11 or newer and have the
venv module, and no Python package needs to be installed by hand.

`fosic synth designs/flf7.toml` prints the time constants tau_k, feedback weights
F_k and output weights beta_k that coefficient matching gives for the design file's
`[prototype]` (D(s), N(s) and F_1 to F_n), and `--json` prints them as one JSON
object. The index 0 of beta stands for the input current fed forward, which a
numerator of the denominator's degree needs.

`make` first runs `fosic tables`, which sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice
at every corner of the specification (about 6 minutes of CPU, with two runs at a time), then
`fosic size designs/flf7.toml`, which turns the design file's choices into W and L, prints the
OTA's Gm range, follower currents and quasi-static THD estimate at every corner, and closes the
filter's budget on the sized OTA's schematic with the wiring capacitances of its own layout,
which it draws and extracts through `signoff extract` for every sizing it judges. The budget runs the OTA in ngspice at every corner (noise spectra, Gm over frequency,
THD transients, operating points and switch leakage), and its lines read those results as
simulated: feedback weights, full scale, supply current, dynamic range, excess phase, output
conductance, capacitors, headroom, tuning, matching, common-mode range and the recovery
threshold. `fosic size` prints one line per corner and run while it works, and exits 0
whenever it wrote a budget, whatever holds. A run that stops (a device off the tables, an
ngspice run that does not converge) fails the lines that need it, with its reason, and the
budget goes on. Then `fosic write designs/flf7.toml` draws the views from that sizing.
`fosic tables` prints a line for each table as it is written and the count at the end, and
`--device` and `--corner` build only some of them.
`fosic budget designs/flf7.toml` prints the budget that the build holds again, and with
`--json` as one object.

No run that Fosic starts has a time-out in seconds, so a slow machine cannot turn a sound run
into a failure. Every deck that Fosic writes sets ngspice's iteration limits on an `.options`
line, a deck without them is refused before ngspice starts, and a run that ngspice ends
without its result fails its case with ngspice's own line. Magic, xschem and the extraction
run to their own end. The budget note, *Budget of the filter*, gives the limits and why they
hold (How each line is computed, Runs).

`fosic parasitics --write` extracts the OTA's layout through signoff and writes the
capacitance of every internal net, and of every pair of nets that meet in the wiring, into
`designs/ota_parasitics.toml`, which is committed and generated: the record of the design
file's OTA, whose figures the notes quote. `fosic parasitics --check`, the last step of `make check`, extracts again and fails
when a net or a pair has moved by more than 10% or 10 fF, whichever is larger; the file must
then be regenerated and committed.

The build writes:

| file | contents |
|---|---|
| `build/tables/*.npz` | gm/ID tables, one per device, corner and width |
| `build/flf7/sizing.json` | the OTA's W and L for every role, and the sizing report of every corner |
| `build/flf7/budget.md`, `budget.json` | the filter's budget, each line with its value, limit and whether it holds, and the figures behind it |
| `build/flf7/budget/` | the budget's ngspice runs (noise, THD, headroom and leakage, one folder per corner and setting), and the sized OTA's own layout (`layout/`) and its extraction (`extracted/`) |
| `build/flf7/xschem/ota.sch`, `ota.sym` | the OTA's schematic and symbol, with the kit's sg13g2_pr symbols |
| `build/spice/ota.spice` | xschem's netlist of the OTA, `.subckt ota` |
| `build/flf7/magic/ota.tcl` | the Magic script that draws the OTA |
| `build/gds/ota.gds` | the OTA's layout, every port labelled on metal4 in the top cell |
| `build/flf7/benches/ota_char.spice`, `ota_char.json` | the OTA's characterisation deck and the settings of its script, which signoff runs at every corner |

The views are made in a staging folder inside `build/` and moved into place only when
xschem and Magic have both succeeded, so a failed build leaves the earlier views as
they were. The failed attempt, with its tool logs, is kept in `build/.failed-write/`.
Magic exits 0 even after an error in its script, so Fosic reads every line that
Magic prints and fails on any line that is neither routine progress nor one of the
harmless lines listed with their reasons in `fosic/magic.py`.

The schematic and symbol are also committed in `xschem/`. They are generated, and
the sign-off holds them equal to a fresh build, so change the design file and
rebuild rather than editing them.

## Tools

The project needs these on the machine:

| tool | use |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` | models, xschem symbols, Magic technology and generators, KLayout decks |
| xschem | netlisting, with the kit's xschemrc (it needs `$HOME/.xschem` to exist) |
| Magic | layout, through the kit's device generators |
| ngspice | benches |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows |
| Python 3.11 or newer, with its venv module | Fosic itself; `make` installs numpy, scipy, sympy and pytest from `pyproject.toml` into `.venv` |

`signoff run signoff/flf7.toml` judges the design against the locked specification
in `signoff/flf7.limits.toml`. Its last line is the verdict. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is a row
of `signoff/pending`, and the design is not signed off.

## Repository

| folder | contents |
|---|---|
| `fosic/` | the Python package: design file reader, synthesis, normalised model, ideal netlist, measurement functions, OTA device list, xschem and Magic writers, bench decks and the OTA bench's script, ngspice runs and the runner over corners and settings, command line |
| `designs/` | design files, and the OTA's wiring capacitances that `fosic parasitics --write` generates |
| `xschem/` | generated schematics and symbols, committed |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `benches/` | ngspice benches run by hand, and probes; the characterisation deck is generated from `fosic/templates/` |
| `tests/` | pytest, with own inputs in `tests/cases/` and outside files in `tests/fixtures/` |
| `doc/` | design notes and the design review table |
