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
the VGA that the screen adds to its own estimate.

.. list-table:: Guard bands of the chain's search
   :header-rows: 1

   * - Row
     - Guard band
   * - ``gain_top``
     - 0.7 dB
   * - ``gain_bottom``
     - 0.5 dB
   * - ``bandwidth``
     - 0.3 GHz
   * - ``supply``
     - 0.5 mA
   * - ``gain_step``
     - 0.2 dB
   * - ``low_cutoff``
     - 2 MHz

The loop runs the ``ac`` and ``dc`` benches only. ``thd``, ``thd_swing`` and ``offset`` take a
transient or mismatch run of several seconds a corner, so they are judged by sign-off on the
point that the search returns, not inside the search.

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

Engine
------

pymoo's genetic algorithm searches the steps of the variables as integers, with feasibility ranked
first. Each population is evaluated as one batch a corner, and a candidate seen before is not run
again. The result is the feasible trial with the least area, the earlier one on a tie. When no
trial is feasible, the least violating one is reported as infeasible and the command fails.

Results
-------

Figures of the benchmark and of the chain's search go here with the runs that made them.
