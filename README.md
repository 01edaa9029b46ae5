# bafle

bafle (Bias-Aware Feedback LNA Estimator) sizes, draws and characterises the UWB receiver front end of the
project on IHP SG13G2: a 3.1 to 10.6 GHz LNA and the 6-bit bias DAC that sets its current. It turns the
specification into sizes with closed-form equations, writes netlists from templates, draws the blocks with
gdstk, extracts them with its own klayout.db code and hands every figure to `signoff`.

The six LNA spirals (L1, Lg, Ls, L2, L3, L4) are modelled, drawn, extracted and signed off, and so is a
library of the LNA's other devices (MOS, rppd, cap_cmim and the input pair in its guard ring) at their
least sizes, sizes between and the largest of design/lna.toml (doc/layout_rules.rst). The
equations that size the LNA are in place as functions: the ECMA-368 noise budget, gm/ID tables swept
from the kit's 1.2 V devices, the Miller transform of the feedback into the input network, and shunt and
series peaking. The LNA's schematic is built in the two-branch form that the headroom study chose
(doc/lna_headroom.rst), with its bias input, and its RF elements and spirals are chosen with optuna on
the tool's small-signal model of the whole block (doc/lna_rf.rst). The dc, sp, noise, two-tone iip3 and
supply-to-output benches hold the schematic to the specification's rows at every corner, and the mismatch
rows over 40 samples. The whole LNA is drawn as one block by its signal path, the spirals at their nodes
(doc/lna_layout.rst), clean in the kit's DRC and LVS, and extracted by bafle's own code with the wiring's capacitance, coupling and resistance, on which
signoff runs every bench; its gain, flatness, input match and noise figure are missed after extraction.
The extraction's capacitance is compared with klayout-pex net by net. The bias DAC is not built yet, and signoff/pending lists every
part of the specification that is still open.

## 1. Use

On a fresh clone, two commands are needed.

| Command | What it does |
|---|---|
| `make` | installs the package, reads design/lna.toml, writes the netlists and benches, draws and extracts the spirals and the block lna (printing the capacitance of its RF nodes by origin, each RF terminal's resistance to its route, the cuts of every stack on a branch current and the block against its wiring budget), compares the block's capacitance with klayout-pex, draws the block's floorplan picture and the device library and runs the project's own layout rules (guard ring, LU.b, space beside wide metal) on every drawn cell, sweeps the gm/ID tables, prints the spiral table, the noise budget, the LNA's operating point and headroom verdict, and the model's and ngspice's S-parameters and NF at tt (with build/lna_tt.s2p and build/lna_tt.png) |
| `make test` | builds everything from source, runs the own layout rules on every drawn cell, rebuilds design/lna.toml beside the committed one from the search's committed choices, runs pytest, runs `signoff run signoff/lna.toml` and prints signoff/pending |

`make size` runs the search over the bias, the RF elements and the spirals, with the number of trials,
the seed and the first trial that design/lna_sizing.toml names, and takes each candidate's least margin to
the design's own targets at every corner and 3-sigma point as its objective (about three seconds a trial
on one core). It writes its choices to design/lna_choices.toml, the sized design to design/lna.toml and
the front of least S21 against IDD to design/lna_front.png. search.method in the sizing file, or
`--method de`, runs scipy's differential evolution over every variable's whole range instead of optuna's
TPE, and `--layout` draws and extracts every trial's own block in its worker's run folder and evaluates the
model on that extraction (doc/sizing_benchmark.rst sections 3 and 4). The search's path depends on the
last digits of the tables, which differ from machine to machine, so CI never repeats it. `bafle design` rebuilds design/lna.toml from the committed choices and
fresh tables instead, and writes every figure that the tables set coarsely enough to come out the same on
any machine. `make views` then copies freshly rendered netlists, benches and the spiral model over the
committed ones. netlist/lna.spice is the LNA, flat with its bias devices at its top level, and
netlist/lna_bias.spice is its bias input alone, rendered from the same template for the DAC's benches.
`bafle rf --corner NAME` prints the model beside ngspice at any locked corner, and `--corner all` at
every one with the worst corner of each row. `bafle mismatch` fits the kit's mismatch from device pairs,
checks the MB to M1 mirror against a Monte Carlo run and prints each figure at its own 3-sigma point
(doc/lna_rf.rst section 6).
`bafle margins` prints every row that the model predicts at every corner and at each figure's own
3-sigma point, against the design's own targets in design/lna_sizing.toml, with the least margin of each.
`bafle headroom` prints every condition of the headroom study, and `python3 benches/lna_dc_crossings.py`
runs the dc bench at the corner crossings outside CI.
`python3 benches/lna_crossings.py` runs all five benches at the six crossings of doc/lna_crossings.rst and
judges them against the limits file, also outside CI (about ten minutes on two cores).
`make tables` sweeps the gm/ID tables into build/gmid on its own. A table is swept again only when its
sweep deck changes.
`bafle compare` (`make compare`) extracts the block with klayout-pex as well and prints the capacitance of
every RF node beside the project's own, by its part to the substrate and to each other net above 2 fF
(about three minutes).
`bafle parasitics` (`make parasitics`) fits the device metal per µm of finger width and the MIM plates
per area and edge on the block's extraction and writes design/lna_parasitics.toml (doc/lna_rf.rst
section 9).
`make tolerance` runs the LNA at tt with every spiral's L and every rppd's R scaled by ten percent, in the
seven cases of doc/lna_tolerance.rst, by ngspice and by the model. It is not part of `make`.

## 2. Tools

The project needs the tools below, which come with the machine and are not installed by the project.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: kit DRC and LVS, extraction checks, the specification table and the planted faults |
| ngspice 45 | reference simulator, run with the kit's .spiceinit beside every deck |
| KLayout, Magic, netgen | called by `signoff` |
| the ihp-sg13g2 kit under `$PDK_ROOT` | models, DRC and LVS decks and the stack file sg13g2_typ.itf |
| Python 3.13 at /usr/bin/python3.13 | the venv of klayout-pex |

klayout-pex 0.6.12 is installed by the project from PyPI into a venv of its own under build/kpex
(`make kpex`, and `.ci/run`), because it needs a newer Python than the project's own.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending. The Python packages (numpy, scipy, optuna, scikit-rf, jinja2, gdstk, klayout, matplotlib and pytest)
are all served by PyPI and are installed from pyproject.toml.

## 3. Layout of the repository

Sources, small views and short reports are committed. GDS, waveforms and extraction output are built under
build/ and never committed.

| Path | Content |
|---|---|
| bafle/ | the package, with the layout generators in bafle/layout/ and the own layout rules in bafle/rules/ |
| templates/ | jinja2 templates of netlists, the spiral model and decks |
| design/ | the sizing choices (lna_sizing.toml) and the sizes chosen by the tool (lna.toml) |
| netlist/ | schematic netlists rendered from templates, and the device library's one-device schematics |
| models/ | inductor2.lib, the spiral model generated from the kit's stack file |
| signoff/ | lna.toml, the locked limits and pending |
| benches/ | ngspice benches and their post scripts |
| doc/ | design review table, device cells and layout rules, LNA headroom and bias, LNA RF performance, LNA linearity and supply rejection, LNA tolerance table, spiral inductance, sizing benchmark, CI budget |
| tests/ | pytest, with tests/cases/ (planted layouts drawn at test time), tests/fixtures/ and tests/faults/ |
