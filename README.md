# velum-sizer

velum-sizer finds the smallest-area sizing of a pseudo-differential modulator-driver chain on
IHP SG13G2 1.2 V CMOS (a triode-biased cascoded VGA, a source-follower pre-driver and an
open-drain main driver into 2 x 50 ohm) that meets the specification in
`signoff/linear_driver.limits.toml`. It renders the cells and ngspice benches from the design
point, draws the layout with the kit's KLayout PCells, and hands the result to sign-off.

The main driver is built so far, through layout, extraction and sign-off, and is described in
the manual's chapter Main driver. Every item not built or not met yet is listed
in `signoff/pending`, which `make test` prints.

## Set-up

| Command | Does |
|---|---|
| `make size` | installs the Python packages into `.venv`, then runs the sizer on `designs/linear_driver.toml`. Until the search is built, it reports the hand-sized main driver at `tt` |
| `make test` | installs, renders every netlist and bench, draws every layout, runs pytest, runs `signoff run signoff/linear_driver.toml` and prints `signoff/pending` |
| `make build` | renders `build/netlist/*.spice` and `build/benches/*.sp` and draws `build/gds/*.gds` |

The Python packages (numpy, scipy, optuna, pymoo, jinja2, gdstk, klayout, pytest) come from
PyPI, and every one was served. The flow also needs what the machine image provides: ngspice,
KLayout, Magic, Netgen, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), and the
installed `signoff` command.

## Sign-off

`signoff` is the project's sign-off. `make test` runs it whole on
`signoff/linear_driver.toml`, which includes the locked specification. Only a last line of
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, and CI accepts it while items are still being built.

## CI

`.ci/run` installs the system packages it uses, checks that the tools of the machine image are
present, and runs `make install`, `make build` and `make test`, timing each step. It must end
within 60 minutes on two cores.

| CI step | Budget on two cores | Measured |
|---|---|---|
| install (apt-get, then `make install`) | 4 min | 6 s and 58 s |
| build (netlists, layouts) | 3 min | 7 s |
| pytest | 8 min | 4 s |
| signoff run, checks | 25 min | 17 s |
| signoff run, faults | 18 min | none listed yet |

The measured column is from one run of `.ci/run` on a clean clone with an empty HOME, on the
8-core machine of the session of 2026-12-19, not on two cores.

One stage transient (`main_driver_tran`, 2 ns of settling and 4 periods at 1 GHz, `tt`, one thread)
took 0.69 s on the schematic of `main_driver` and 9.23 s on its RC-extracted netlist, a ratio
of 13. Both figures are from `velum-sizer time-tran` in the same CI run, which `make test`
runs after sign-off. Across seven such runs that session the extracted transient took 7.2 to
9.4 s and the schematic one 0.66 to 0.93 s.
