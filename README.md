# velum-sizer

velum-sizer finds the smallest-area sizing of a pseudo-differential modulator-driver chain on
IHP SG13G2 1.2 V CMOS (a triode-biased cascoded VGA, a source-follower pre-driver and an
open-drain main driver into 2 x 50 ohm) that meets the specification in
`signoff/linear_driver.limits.toml`. It renders the cells and ngspice benches from the design
point, draws the layout with the kit's KLayout PCells, and hands the result to sign-off.

The main driver, the VGA and the pre-driver are built through layout, extraction and sign-off's
drc, lvs and pex. The main driver is described in the manual's chapter Main driver
(`doc/main_driver.rst`), and the layouts of the VGA and the pre-driver, with the chain assembled
from the three extracted cells, in the chapter VGA and pre-driver layout (`doc/vga_predriver.rst`).
The bias cell with the gain-code DAC and the top cell `linear_driver` are built as a hand-sized
schematic, which sign-off holds to each row until the top cell has a layout; the chain's sizing and
margins are in the chapter Hand sizing (`doc/hand_sizing.rst`). The cells are listed once, in
`velum/cells.py`, each with its design keys, template, stage benches, layout module and wiring nets. The search of the whole chain, its batch
runner and its benchmark are in the chapter Search (`doc/search.rst`), and the report of the
last `make size` is the chapter Search report (`doc/sizing.rst`, generated). The hand models, the device table and the
corner screen of the VGA and the wiring estimate are in the chapter Equation layer (`doc/equations.rst`), and the
design review's findings with what covers each are in `doc/design_review.rst`. Every item
not built or not met yet is listed in `signoff/pending`, which `make test` prints, and every
failing test case is a strict xfail that pytest lists with its reason.

## Set-up

| Command | Does |
|---|---|
| `make size` | installs the Python packages into `.venv`, then searches `designs/linear_driver.search.toml` with a progress line (evaluations, feasible trials, best area), writes the best point, the journal, the CSV of every trial and the report to `build/size/`, and the report, CSV and plot into `doc/`; a killed run resumes from its journal, and `designs/linear_driver.toml` is left as committed |
| `.venv/bin/velum-sizer adopt build/size/best.toml` | copies the best point into `designs/linear_driver.toml`, changing only its own lines |
| `.venv/bin/velum-sizer main-driver designs/linear_driver.toml` | reports the hand-sized main driver at `tt`, each figure against its row |
| `make test` | installs, renders every netlist and bench, draws every layout, runs pytest, runs `signoff run signoff/linear_driver.toml` and prints `signoff/pending` |
| `make build` | renders `build/netlist/*.spice` and `build/benches/*.sp` and draws `build/gds/*.gds`, one for each cell that `velum-sizer cells --drawn` lists |
| `.venv/bin/velum-sizer options designs/main_driver.options.toml --samples 200` | compares what-if variants of the main driver on its schematic |
| `.venv/bin/velum-sizer stages designs/linear_driver.toml --corners tt slow` | prints the gain of each stage of the chain's schematic at codes 0 and 7 |
| `.venv/bin/velum-sizer thd-stages designs/linear_driver.toml --corners slow_lowres` | prints the THD and the signed third harmonic at the output of each stage at codes 0 and 7, and each stage's share |
| `.venv/bin/velum-sizer margins designs/linear_driver.toml --corners slow fast` | prints vds - vdsat of every bias, VGA and sink device of the chain's schematic at codes 0 and 7, least first, marking each current source or cascode below zero |
| `.venv/bin/velum-sizer bias-options designs/bias.options.toml --workers 2` | compares what-if variants of `[bias]` on the chain's schematic: DAC and cascode margin at `slow`, code 7, the most supply current over corners and codes, the least gain step at `slow_lowres` and `fast_highres`, the gain by code and the bias cell's device area |
| `.venv/bin/velum-sizer benchmark --count 40 --workers 2 --memory 200` | draws candidates from `designs/linear_driver.search.toml` and times the short `ac` and `dc` benches run once a point against the batch runner |
| `.venv/bin/velum-sizer estimate designs/linear_driver.toml` | writes the estimated wiring of every cell as a SPICE include (`build/estimate/wiring.spice`) and prints each net's capacitance; `--compare build/extracted/vga.spice` prints a drawn cell's estimate beside its extraction, for the cell that the netlist's `.subckt` names, and may be given once for each of `main_driver`, `vga` and `predriver` |
| `signoff extract signoff/linear_driver.toml main_driver vga predriver`, then `.venv/bin/velum-sizer chain-check designs/linear_driver.toml --workers 4` | runs the `ac`, `dc` and `thd` benches at every corner on the schematic, on the search's netlist (the schematic with the wiring estimate of every cell) and on the chain assembled from the extracted drawn cells (`main_driver`, `vga`, `predriver`) and the estimated rest, prints each binding row at its worst corner with its margin, and fails when the assembled chain misses a row's target or the schematic a limit; `--rst FILE` writes the tables |
| `.venv/bin/velum-sizer chain-table --source "..."` | tabulates the chain's gain by code, bandwidth, supply current and margins from the `ac` and `dc` runs that sign-off left |

`velum-sizer --help` and the help of each command list the arguments and the corners of the
specification.

The Python packages (numpy, scipy, optuna, pymoo, jinja2, gdstk, klayout, matplotlib, and pytest and
docutils for the tests) come from PyPI. The flow also needs what the machine image provides:
ngspice, KLayout, Magic, Netgen, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`, for
the Makefile and `velum-sizer` alike), and the installed `signoff` command.

## Sign-off

`signoff` is the project's sign-off. `make test` runs it whole on
`signoff/linear_driver.toml`, which includes the locked specification. Only a last line of
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, and CI accepts it while items are still being built.

A row of the specification holds at every corner on the extracted netlist. The corners are the
specification's five, at 1.2 V. Slow transistors are held at 85 C and fast ones at 0 C, and no
other temperature is held. Slow transistors at 0 C with bcs `rsil` fail the `thd` limit at code 0.
Until `linear_driver` has a layout, sign-off also judges each row on its schematic, and that item
must pass. A stretch row (`stretch = true`) is measured and printed the same way but gates
nothing. The stage rows of the main driver are stretch rows with `cell = "main_driver"`.

The chain's `ac` bench writes one sweep for each gain code, and its post script
(`python -m velum.measure ac`) prints the gains, the bandwidth, the peaking, the lower -3 dB
frequency and the least gain step between adjacent codes. Two rows of the project's own are
binding: `gain_step` (above 0 dB) and `low_cutoff` (at most 20 MHz).

## CI

`.ci/run` installs the system packages it uses, checks that the tools of the machine image are
present, and runs `make install`, `make build` and `make test`, timing each step. It must end
within 60 minutes on two cores.

| CI step | Budget on two cores | Measured |
|---|---|---|
| install (apt-get, then `make install`) | 4 min | 6 s and 61 s |
| build (netlists, layouts of main_driver, vga and predriver) | 3 min | 20 s |
| pytest | 8 min | 452 s |
| signoff run, checks | 25 min | spec 122 s, drc 24 s, pex 12 s, lvs 5 s, as each group printed |
| signoff run, faults | 18 min | 212 s for seven faults |

The measured column is from one run of `.ci/run` on a clean clone of commit 9c939ed with an
empty HOME, held to two cores with `taskset -c 0,1`; `make test` took 818 s and the whole
`signoff run` 336 s. Sign-off's drc, lvs and pex passed there for `main_driver`, `vga` and
`predriver` (areas 4589.9, 4361.6 and 2535.1 um2, wiring 304.0, 290.1 and 201.7 fF), and the
fault `vga_load_cut` was caught by the VGA's lvs. The chain's benches run on its schematic there,
since `linear_driver` has no layout yet; `velum-sizer chain-check` runs them on the chain
assembled from the three extracted cells, outside CI. In the same run `velum-sizer time-tran`,
which `make test` runs after sign-off, timed one stage transient (`main_driver_tran`, 2 ns of
settling and 4 periods at 1 GHz, `tt`, one thread) at 2.01 s on the schematic of `main_driver`
and 5.15 s on its RC-extracted netlist, and one ngspice run holding a single transient of the
chain's `thd` bench (code 0, `tt`, models loaded included) at 1.98 s on the schematic. The `thd`
bench runs 8 to 16 such transients a corner.
