Design review
=============

These tables list the failing cases found in the plan and how each is covered. A case whose
covering part is not built yet names the row of ``signoff/pending`` that holds it open.

First review
------------

These findings come from the first review of the plan, made before any design work. It looked
for failures of ordinary operation, of limits and mode changes, and of the budgets, and worked
each case by hand or with small device models.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - The top-code gain at ``slow_lowres``. A target kept at ``tt`` loses the driver's gm,
       the VGA's gain, the coupling dividers, the high-pass corners and the follower's body
       effect at ``ss`` and 85 C, and ends under 14 dB.
     - high
     - The gain budget is written at ``slow_lowres``, line by line, and the driver was widened
       for more gm at the same current.
     - The corner screen's gain at codes 0 and 7 at every corner
       (``test_screen_gain_at_both_codes_and_every_corner``). ``gain_top`` in sign-off is
       pending (``linear_driver:spec:gain_top``) until the chain is built.
   * - R2
     - The VGA's headroom at ``slow``. ``rsil`` at its ``wcs`` corner and 85 C raises the load
       drop by a third, the VGA output falls under what M1 and M2 need, M2 enters triode, and
       ``gain_top`` and ``thd`` fail there.
     - high
     - The load drop is held to 0.44 V at ``tt`` with M1 and M2 near 0.15 V of overdrive, and
       the screen checks the stack's headroom at every corner. The loads stay ``rsil``.
     - ``test_headroom_rejects_the_earlier_point_at_slow``,
       ``test_headroom_accepts_the_planned_drop`` and, against an operating point at ``slow``,
       ``test_headroom_against_ngspice_at_slow``. The hand sizing's drop is 0.50 V at ``tt``,
       above the plan's 0.44 V, and M2 keeps 0.29 V from drain to source against 0.21 V of
       saturation voltage at ``slow`` on the schematic. ``gain_top`` and ``thd`` are met on the
       schematic at ``slow`` and stay pending until the chain has a layout.
   * - R3
     - The bottom-code spread from an absolute control voltage. M1's drain voltage is a small
       difference of two gate voltages, so the bottom-code gain moves by 7 to 13 dB over the
       corners, and the THD run at ``slow_lowres`` needs a large input.
     - high
     - The gain code sets a current into a replica stack, so M1's drain voltage follows a
       ratio of currents. A constant-gm reference is the next step if the spread stays too
       large.
     - The corner screen at codes 0 and 7, which rejects a bottom code whose input for the
       ``thd_swing`` row turns M1 off (``test_bottom_code_far_below_0_db_is_rejected_for_thd``).
       ``gain_bottom`` and ``thd`` are pending (``linear_driver:spec:gain_bottom``,
       ``linear_driver:spec:thd``).
   * - R4
     - The THD split. The first split already summed to more than 2 %, because the third
       harmonics of compressing stages add in phase and the halves add a second-harmonic
       cross term.
     - medium
     - A linear-sum budget of 0.8, 0.3 and 0.5 % for the VGA, pre-driver and driver, plus
       0.2 % of cross term, at the bottom code at ``slow_lowres``. The third-harmonic model
       includes the cascode's drain modulation.
     - The triode model against ngspice (``tests/test_equations_distortion.py``). In the kit
       a deeper triode lowers HD3 only a little, and at a low gate voltage the model
       overestimates it (a listed miss). At the VGA's planned overdrive the screen's estimate
       is 7 times high (``test_bottom_hd3_against_ngspice``, a listed miss), so the split was
       checked in simulation with ``velum-sizer thd-stages`` (chapter Hand sizing, section
       Distortion by stage). The VGA took 4.8 times its line at first and about twice it after
       resizing, while the pre-driver's share has the opposite sign. ``thd`` is met on the
       schematic (1.57 % at ``fast``, CI run of commit 81b01e4), and
       ``linear_driver:spec:thd`` stays pending until the chain has a layout.
   * - R5
     - The THD level search. One proportional correction of the input level always lands just
       under 0.4 V of swing, so ``thd_swing`` fails on a clean design.
     - high
     - Aim at 0.41 V and correct up to three times until the swing is 0.40 to 0.42 V, and
       print the swing reached.
     - The ``thd`` bench's level search (``test_thd_bench_runs_every_code_with_the_top_code_capped``)
       and its printed swing. ``thd_swing`` is met on the schematic, and
       ``linear_driver:spec:thd_swing`` stays pending until the chain has a layout.
   * - R6
     - ``gain_bottom`` printed negative at slow corners would fail a lone maximum, and
       ngspice's supply current is negative.
     - high
     - The ``ac`` bench lists ``gain_bottom_db`` in ``as_printed``, and the supply current is
       printed as the positive current drawn.
     - The ``ac`` bench's ``as_printed`` and the ``dc`` bench's ``-i(vsup)``
       (``test_dc_bench_prints_the_current_drawn``, ``test_chain_supply_rises_with_the_code``).
       Both rows are judged on the schematic, and ``linear_driver:spec:gain_bottom`` and
       ``linear_driver:spec:supply`` stay pending until the chain has a layout.
   * - R7
     - The fault that halves the driver's width cannot fail the swing row, because the bench
       raises its input until the swing is reached.
     - high
     - The top-code drive is capped at 80 mV pp differential, and the fault is three entries,
       failing ``thd``, ``thd_swing`` and ``gain_top``.
     - The cap stands in the ``thd`` bench, and the three faults ``main_driver_width_halved_gain``,
       ``main_driver_width_halved_thd`` and ``main_driver_width_halved_swing`` fail
       ``gain_top``, ``thd`` and ``thd_swing`` on the schematic (faults group of the CI run of
       commit 81b01e4).
   * - R8
     - CI time. Forty transients on the RC-extracted chain, repeated by the width faults, pass
       the budget of the fault phase.
     - medium
     - One transient per code in the normal case, 2 ns of settling and 4 periods, and each
       fault rebuilds only its cell. The time of one extracted transient is measured in CI.
     - The README's CI table, with the stage transient and one transient of the chain's
       ``thd`` bench timed by ``velum-sizer time-tran`` in every CI run. On the schematic the
       first level misses the swing window at the lowest codes, which then take a second
       transient. The extracted chain is not timed, since it has no layout yet.
   * - R9
     - The sizer works on schematics with no margin, and the metal of the driver's straps
       costs gain after extraction.
     - medium
     - Each row gets a guard band in the search file, reset after each extraction from the
       schematic-to-extracted differences, and the design is sized once more.
     - The hand sizing's margins on the schematic are in the chapter Hand sizing. The search
       file holds a guard band for each row of the search (chapter Search). They are first
       estimates, since no layout of the chain exists yet to measure the extraction's cost.
   * - R10
     - The batch runner can hand a failed candidate the previous candidate's vectors, and a
       minimum over values with NaN depends on their order.
     - medium
     - Every vector of a candidate is destroyed before the next one, a failed candidate fails
       every row, and a missing value or NaN counts as a miss.
     - ``test_failing_candidate_between_two_good_ones`` in ``tests/test_batch.py`` (a candidate
       that breaks the netlist and one that aborts the analysis, each between two good ones
       whose figures equal runs of their own), and ``tests/test_worst.py`` (unequal values in
       both orders, NaN first and last). A failed candidate also leaves the circuit unparsed for
       every later one in the same process, so the candidates after a failure run again in a
       new process.
   * - R11
     - ``cmrr`` reads about 0 dB, because a pseudo-differential chain has equal common-mode and
       differential gain.
     - low
     - None now. It is a stretch row and gates nothing, and a rejection scheme is later work.
     - The ``cmrr`` stretch row, printed by sign-off on the schematic: 1.1 to 1.6 dB over the
       corners and codes in ``signoff run signoff/linear_driver.toml --only spec`` on the working
       tree of commit eefffe4.
   * - R12
     - A change of gain code moves the VGA's output DC through a coupling capacitor with a long
       time constant, and no row covers it.
     - low
     - None. The code is static while data is sent.
     - None.
   * - R13
     - The supply current. The driver's two drains carry 13 mA, which leaves about 1 mA of
       margin against 25 mA.
     - low
     - Budget corrected. The driver's replica now takes 0.45 mA more than the first budget
       held, which the chain's supply budget must carry.
     - ``linear_driver:spec:supply`` is pending until the chain's ``dc`` bench exists.
   * - R14
     - Temperature. The ``rsil`` load and the mobility move the gain in opposite senses over
       0 C to 85 C, and the temperature extremes limit as much as the crossed corners.
     - low
     - The screen and sign-off run the five corners only, slow transistors at 85 C and fast ones
       at 0 C. Slow transistors at 0 C with bcs ``rsil`` fail ``thd`` at code 0.
     - The corner screen at every corner (``test_screen_gain_at_both_codes_and_every_corner``).

Second review
-------------

Two cases came from a reading of the plan and the specification, with no simulation. Each was
checked as far as the built parts allow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Status
     - Rule for the part that covers it
     - Covered by
   * - S1
     - A gain code wired in another order (``gain[0]`` on the 4-unit source, ``gain[2]`` on the
       1-unit source) leaves codes 0 and 7 unchanged, so ``gain_top`` and ``gain_bottom`` pass,
       and the every-code rows see the same eight settings. The gain then falls from code 1
       to 2 and from 3 to 4, and no bench prints it. A drop from code 6 to 7 at ``slow``,
       where VGA headroom is least, would pass unseen too.
     - met on the schematic
     - The chain's ``ac`` bench prints the smallest gain step between adjacent codes, listed in
       ``as_printed``, and a binding project row holds it above 0 dB at every corner.
     - The row ``gain_step`` and ``test_gain_step_is_the_least_step``. The row is pending
       (``linear_driver:spec:gain_step``) until the chain has a layout.
   * - S2
     - Every binding AC row looks at 100 MHz or above, so the area search can shrink the
       coupling capacitors and bias resistors until the high-pass corners approach 100 MHz.
       The bandwidth is measured from the lowered 100 MHz gain and still passes. The main
       driver alone shows it: a 6 um gate resistor moves its corner up more than fourfold while
       its 100 MHz gain barely moves.
     - met on the schematic
     - The chain's ``ac`` bench prints the lower -3 dB frequency for every code. It is held to
       20 MHz, which three 10 MHz corners give, as a sizer constraint and a binding project
       row. The main driver's own corner is printed as ``main_driver_ac.low_mhz`` with a stretch
       row of 10 MHz.
     - ``test_low_cutoff_follows_the_bias_resistor``, the stretch row ``driver_low_cutoff``
       and the row ``low_cutoff``, pending (``linear_driver:spec:low_cutoff``) until the chain
       has a layout. The sizer constraint is not built yet.

Findings on the landed main driver
----------------------------------

Three margins were found by simulating the schematic of the main driver as first landed. The
re-sizing in the chapter Main driver answers all three, and that chapter gives the figures
before and after.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Status
     - Fix
     - Covered by
   * - M1
     - The extracted stage gain at ``slow_lowres`` left the chain's top-code estimate under
       its limit.
     - met
     - Wider pair and a larger coupling capacitor, at least 0.8 dB more at ``slow_lowres``
       after extraction.
     - The stretch row ``driver_gain`` prints the stage gain at every corner. The chain's
       ``gain_top`` row is pending until the chain is built.
   * - M2
     - The 3-sigma offset of 40 samples was near the chain's limit, because the kit draws the
       channel length once per instance.
     - met
     - Eight finger groups a side.
     - The stretch row ``driver_offset`` of the bench ``main_driver_offset``
   * - M3
     - The one-finger replica let the current per side spread widely over the samples.
     - met on the extracted netlist, missed on the schematic
     - A replica of eight fingers. The schematic draws one length for the whole replica.
     - The stretch rows ``driver_current_p_spread`` and ``driver_current_n_spread``

Findings on the chain before its layout
---------------------------------------

These cases were found by running the chain's benches with the main driver replaced by its RC
extraction and the wiring of the cells not drawn yet estimated. The chapter Hand sizing, section
Chain after extraction, gives the figures of the design point before and after.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Status
     - Fix
     - Covered by
   * - V1
     - The schematic's bandwidth of 3.23 GHz at ``slow``, code 7, fell to 2.08 GHz on the chain
       assembled from the extracted main driver and the estimated wiring of the rest. M5's
       gate-drain capacitance, multiplied by the driver's gain, slowed the follower.
     - met on the assembled chain with its 10 % target
     - A ``cap_cmim`` from each M5 gate to the opposite output cancels the Miller capacitance,
       and the VGA spends the gain it returns on a shorter load. The search carries the wiring
       estimate of every cell, and its bandwidth guard adds the difference that the chain check
       measured between the search's netlist and the assembled chain.
     - ``velum-sizer chain-check`` on the design point, with the extracted main driver, VGA
       and pre-driver (chapter VGA and pre-driver layout); ``test_estimate_against_extraction``
       of each drawn cell, ``test_drawn_driver_halves_balance`` and
       ``test_wired_batch_equals_the_estimated_netlist_run_once_a_point``. ``bandwidth`` in
       sign-off is pending (``linear_driver:spec:bandwidth``) until the top cell has a layout.
   * - V2
     - At ``slow``, code 7, the gain DAC's ``sg13_lv_pmos`` sources leave saturation, so the top
       code carries less current than the DAC sets and the step from code 6 to 7 is the least.
     - measured, not fixed
     - The one variant that saturates them (L = 0.2 um, switches four times wider, the driver's
       feed trimmed) costs 0.2 mA, but it raises code 0's gain at ``fast_highres`` past the
       ``gain_bottom`` target and leaves the step set by M1 (V3). The figures are in the chapter
       Hand sizing, section Saturation margins.
     - ``test_margins_at_every_corner`` and ``test_base_unit_against_the_hand_value``; the row
       ``gain_step`` holds the step above 0 dB at every corner.
   * - V3
     - At the top code M1 is out of triode (vds - vdsat +40 mV at ``slow``, +80 mV at
       ``fast``), so the top code's gain is set by saturation rather than by the drain voltage.
     - measured, stated
     - None. A wider M1 keeps it in triode but costs THD at code 0, which limits the design
       point more.
     - ``test_margins_at_every_corner``; ``gain_top`` and ``gain_step`` at every corner.

Review of the guard bands
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Status
     - Fix
     - Covered by
   * - L2
     - A guard band reset to the measured difference alone leaves ``gain_top`` 0.05 dB over
       its row. At 14.1 dB the ``thd`` bench's top-code drive, capped at 80 mV pp, reaches only
       0.395 V at 1 GHz, where the gain sits about 0.23 dB lower, and ``thd_swing`` fails.
     - met
     - Each band is the target plus the measured difference, none is lowered before the top
       cell is extracted, and ``gain_top`` keeps 0.7 dB. A point is adopted only after the
       chain check, whose ``thd`` bench includes the capped top code, has passed it.
     - ``test_gain_top_guard_keeps_the_capped_top_code_swing``; ``thd_swing`` in the chain
       check and in sign-off.
