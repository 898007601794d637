Search
======

The search finds the smallest summed device and resistor footprint that meets the binding rows at
every corner. It draws candidates from a search file, screens them with the corner screen of the
equation layer, simulates the survivors in batches and takes the worst value of every row over
corners and gain codes. The area is the footprint of every ``sg13_lv_nmos``, ``sg13_lv_pmos``,
``rsil``, ``rppd`` and ``cap_cmim`` instance of the cell, from a table of the kit's PCell boxes.

Search file
-----------

``designs/linear_driver.search.toml`` names the design point it starts from and lists each
variable as a key of that point with its lower and upper bound and its step. Counts step by whole
numbers, and M1 and M2 step by the replica ratio so that the replica keeps whole fingers. Lengths
lie on the kit's 5 nm grid. A key that changes how many instances the netlist holds, such as the
main driver's ``groups_per_side``, cannot be a variable and is refused when the file is read.

The ``[optimiser]`` table holds the engine, the seed, the budget as a count of evaluations, the
population, the corners, the benches run in the loop, the rows and a guard band for each row.
``screen_margin_db`` turns on the corner screen, which drops a candidate whose estimated gain
misses its row by more than that margin, and ``budget_file`` gives the gain of the stages after
the VGA that the screen adds to its own estimate. ``wiring = true`` gives every cell of the
searched netlist the wiring estimate of its floorplan (chapter Equation layer, section Wiring
estimate), whose capacitances are expressions of the batch parameters, so they follow each
candidate. ``start_from_design = true`` makes the design point the first trial, which needs each
of its values on a step of its variable.

The loop runs the ``ac`` and ``dc`` benches only. ``thd``, ``thd_swing`` and ``offset`` take a
transient or mismatch run of several seconds a corner, so a point is adopted only after
``velum-sizer chain-check`` has passed it (chapter Hand sizing, section Chain after extraction).
That command runs ``ac``, ``dc`` and ``thd`` at every corner on the schematic, on the search's
own netlist (the schematic with the wiring estimate of every cell) and on the chain assembled
from the extracted ``main_driver`` and the estimated rest, and it fails a point whose assembled
chain misses a row's target or whose schematic misses a limit.

Guard bands
-----------

Each band is the chain check's target for its row plus the margin that the search's netlist
showed over the assembled chain at the design point, so that a point that keeps its band in the
search keeps its target after the main driver is extracted. No band is lower than before the
neutralised driver, and none is lowered until the top cell is extracted. The differences are from
``velum-sizer chain-check designs/linear_driver.toml`` on the design point of commit b4953aa.

.. list-table:: Guard bands of the chain's search
   :header-rows: 1

   * - Row
     - Target
     - Search over assembled
     - Guard band
     - Reason
   * - ``gain_top``
     - 0.5 dB
     - +0.04 dB
     - 0.7 dB
     - The band was 0.7 dB before. It must stay at least 0.3 dB, because the ``thd`` bench caps
       the top code's drive at 80 mV pp and the 1 GHz gain sits about 0.23 dB under the
       100 MHz gain, so a point at 14.1 dB reaches only 0.395 V and misses ``thd_swing``
   * - ``gain_bottom``
     - 0.5 dB
     - -0.01 dB
     - 0.5 dB
     - The search's netlist reads lower than the assembled chain
   * - ``bandwidth``
     - 0.3 GHz (10 %)
     - +0.25 GHz
     - 0.55 GHz
     - The extracted driver, with the resistance of its wires, is slower than its estimate
   * - ``supply``
     - 0.5 mA
     - +0.08 mA
     - 0.58 mA
     - The extracted driver draws a little more
   * - ``gain_step``
     - none
     - 0
     - 0.2 dB
     - Kept from before
   * - ``low_cutoff``
     - none
     - 0
     - 2 MHz
     - Kept from before

THD has a target of at most 1.8 % on the assembled chain. The search does not compute it, and
the chain check holds it.

Batch runner
------------

Each cell renders in two forms from the same template. The sign-off form writes every size as a
number. The batch form writes each variable of the search file as a ``.param`` and each size
that depends on it as an expression of those parameters. ``velum/batch.py`` runs one ngspice
process a corner, on one thread in its own folder, which loads the models once. For each
candidate it sets the parameters with ``alterparam``, rebuilds the circuit with ``reset``, runs
the bench's own lines with every ``wrdata`` file written into the candidate's folder, then
destroys every vector, so that a failed analysis finds nothing of the last candidate to print.
Each candidate's lines lie between two ``echo`` markers, and ngspice runs under ``stdbuf`` so that
its error lines stay in order with its printed lines.

The benches set the gain code with ``alter`` on the unit sources of the gain bits, so a new code
needs no ``reset``. The ``ac`` and ``dc`` benches hold the operating point to a relative tolerance
of 1e-8 and print twelve digits. At the default tolerance of 1e-3 the two forms of one candidate,
whose sizes differ in the last bit, converged to operating points up to 5e-5 apart.

A candidate fails on every row when its block holds an error line, when a figure is missing,
repeated or not finite, or when the post script cannot read its files. A failed ``reset`` leaves
the circuit unparsed for every later candidate, so the candidates after a failure run again in a
new process. A process that stops inside a candidate fails that candidate and starts again after
it.

Worst corner and constraints
----------------------------

``velum/worst.py`` takes, for each row, the value with the least margin over corners and codes,
with the corner and code it came from. The margin is the distance inside the row's limits, the
nearer one for a row with both. A missing value or NaN anywhere is a miss with a margin of minus
infinity, whatever its position. The search's constraint for a row is the guard band less the
margin, over the larger bound's magnitude (1 for a bound at 0), so a row is met with its guard
band to spare when the constraint is at most zero.

Engines
-------

Two engines search the steps of the variables as integers, and the search file's ``engine``
chooses one (``velum-sizer size --engine`` overrides it). pymoo's genetic algorithm ranks
feasibility first and evaluates each population as one batch a corner. Optuna's TPE sampler takes
the same constraints, one for each row, and is asked and told in batches of the population size.
A candidate seen before is never run again, and the budget counts the candidates run. The result
is the feasible trial with the least area, the earlier one on a tie. When no trial is feasible,
the least violating one is reported as infeasible and the command fails.

Variables not in the search file keep the design point's values: the bias mirrors and the gate
replicas, the lengths, the gate bias resistors, the VGA's input capacitors, the M4 sink and the
main driver's group count, which sets how many instances its row holds.

Journal and resuming
--------------------

``velum-sizer size`` appends every trial to a journal as soon as its batch ends, by default
``build/size/journal-ENGINE.jsonl``. Its first line names the search file with the SHA-256 of its
text, the engine and the seed. A run that finds a journal reads it first and takes its trials as
they stand. pymoo is deterministic for its seed and the results it is told, so it replays the
same populations from the journal and goes on where the journal ends. Optuna keeps its study in
its own journal storage beside the project's journal (``.optuna`` added to its name), and a trial
that was asked but never told before a stop is closed as failed, while its candidate comes back
from the project's journal if it had been run. A journal with a line that does not read as a
trial, or one written by another search file, engine or seed, is refused with its file and line
named and is left as it is.

Report
------

At the end of a run ``size`` writes the best point (``best.toml``), a CSV of every trial with its
variables, area, verdict, the reason for a rejection (the screen, a failed simulation or the
rows it missed) and every row's worst value, corner, code and margin, a plot of the area against
the worst normalised margin of each trial, and the report as a chapter of the manual, all in
``build/size/``. With ``--report doc``, which ``make size`` passes, the report, its CSV and its
plot also go into ``doc/`` as the chapter Search report (``doc/sizing.rst``),
``doc/search_trials.csv`` and ``doc/search.png``. The design point stays as committed until
``velum-sizer adopt build/size/best.toml`` copies a point into it, changing only that point's own
lines.

Results
-------

``velum-sizer benchmark --count 40 --workers 2 --memory 200`` draws 40 candidates with seed 1,
runs the short ``ac`` bench (10 points a decade) and the ``dc`` bench at all five corners once a
point and once in batches, and compares the two sets of figures. The table is from one run on a
clean clone of commit 4ba03b5, held to two cores with ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Once a point, 400 processes
     - 190.6 s, 1.05 evaluations/s
   * - In batches, 10 processes
     - 139.9 s, 1.43 evaluations/s
   * - Ratio of evaluation rates
     - 1.36
   * - Largest relative difference of the figures
     - 1.4e-8
   * - Resident size of one process over 200 candidates of ``dc`` at ``tt``
     - 19708 kB after the first, 21564 kB after the last

The ratio falls far short of 10. A fresh ngspice process with the kit's models starts in about
0.3 s, and ``reset`` rebuilds the circuit in 0.1 to 0.2 s, because every instance of the kit's
MOS subcircuit includes the kit's parameter library and is expanded again. Ten copies of the
chain in one deck cost 0.14 s more each than one copy, so the expansion, not the model load,
is the larger part of a start, and ``alterparam`` needs it for every candidate. The operating
points with gmin stepping, which the ``rppd`` model needs at ``fast``, take most of the rest.
On one corner (``tt``) the ratio was 1.10 for batches of 2, 1.46 for 10, 1.54 for 20 and 1.58
for 40 candidates, from a script run on commit 4b0e926 that is not kept. The resident size grew
by 1.9 MB over 200 candidates.

``velum-sizer optimise --workers 2`` (the command that ``size`` has since replaced) on commit
028c660, with pymoo, the search file's seed 1 and a budget of 300 evaluations, ended at a point
feasible at every corner with its guard bands. The first
feasible point came after 252 evaluations and the best after 279, and 4 of the 300 trials were
feasible. That search started from the VGA as first sized, before the resizing for distortion.

.. list-table:: The chain's search against the hand sizing it started from
   :header-rows: 1

   * - Point
     - Summed area
     - Least margin
   * - Hand sizing of commit 028c660
     - 9888 um2
     -
   * - Search, trial 278
     - 9299 um2
     - ``gain_top`` 0.79 dB at ``slow_lowres`` (guard 0.7 dB)

The search judged ``ac`` and ``dc`` only. Its point has not been run through ``thd`` or
``offset``, and it is not adopted into the design point.

After the VGA was resized, the two engines ran the chain's search with the same seed (1) and
budget (300) on commit 81b01e4, each with ``velum-sizer size --workers 2``.

.. list-table:: The two engines on the chain
   :header-rows: 1

   * - Engine
     - Feasible trials
     - First feasible
     - Best
   * - pymoo
     - 0 of 300
     - none
     - none; the least violating trial misses ``gain_top``'s guard band
   * - Optuna
     - 33 of 300
     - after 166 evaluations
     - 8798 um2 after 298 evaluations, against 9814 um2 for the hand sizing

The search file has named Optuna since. ``make size`` on a clean clone of commit ff392c6 ran
that search again with the same figures (33 feasible trials, the first after 166 evaluations,
the best at 8798 um2 after 298) and wrote the chapter Search report with its CSV and plot. Its
point has not been run through ``thd`` or ``offset`` and is not adopted into the design point. The pymoo run was a ``make size`` on a clean clone that
was killed with 60 trials in its journal and run again. It went on from trial 60 to 300, with
no trial lost or run twice. ``test_a_killed_search_resumes_with_nothing_lost_or_run_twice``
does the same on the grid case below and also compares the resumed journal with that of an
uninterrupted search.

The grid-search acceptance (``test_grid_search_acceptance``) searches the main driver's finger
width against its coupling capacitor's width, judged on the stage's own benches at ``tt`` and
``slow_lowres`` with limits of the case's own, over a grid of 81 points. The case has a design
point of its own, the design point with neutralising capacitors of the least size the kit
allows (1.2 x 1.2 um), because the 14 x 14 um capacitors load the outputs and leave no grid point
above the case's bandwidth limit. With seed 3 and 36 evaluations pymoo reaches the grid's best,
2750.0 um2, and Optuna reaches it too with the same budget
(``test_both_engines_reach_a_feasible_point_on_the_grid_case``; both tests print their figures
in CI). Seeds 1, 2 and 4 reach it as well. With seed 5 pymoo stops at 2985 um2, 9 % over, a
listed miss (``test_grid_search_with_seed_5``).

Search of the neutralised chain
-------------------------------

With the neutralised driver and the wiring estimate, ``make size`` ran the chain's search three
times, each on a clean clone with Optuna, seed 1 and a budget of 300 evaluations. The first run
started from random points, with the bandwidth guard at 0.47 GHz from the difference measured at
the review's point.

.. list-table:: Runs of ``make size`` on the neutralised chain
   :header-rows: 1

   * - Commit
     - Start
     - Bandwidth guard
     - Feasible trials
     - Result
   * - 634cc81
     - random
     - 0.47 GHz
     - 0 of 300
     - the least violating trial (284) misses ``gain_top`` (14.26 dB at ``slow_lowres``) and
       ``bandwidth`` (3.28 GHz at ``slow``)
   * - 1e75d55
     - the design point then (17 x 17 um neutralisers, M2 at 2 um a finger, 50 um load)
     - 0.47 GHz
     - 73 of 300
     - 10109 um2 at trial 290, against 10394 um2 for the start, with M2 at 2.15 um a finger
   * - b4953aa
     - the design point of the chapter Hand sizing
     - 0.55 GHz
     - 1 of 300
     - the start itself, 10365 um2; the chapter Search report is this run

The start of the second run met every target on the assembled chain but failed the schematic's
THD at code 0, and its search narrowed the cascode further. Its best trial, drawn and run through
``velum-sizer chain-check`` on commit 699cfb2, meets
every target on the assembled chain (3.33 GHz at ``slow``, THD 1.78 % at ``slow_lowres``) but
reaches 2.24 % of THD at code 0 on the schematic, past the limit that sign-off holds the
schematic to. The design point that answers THD leaves the search no smaller feasible point under
the guard bands, so it is adopted as it stands.
