Main driver
===========

The main driver is the last stage of each half of ``linear_driver``. Each side is an open-drain
``sg13_lv_nmos`` (M5P, M5N) whose drain drives the off-chip 50 ohm load to ``vdd``. The input
is AC-coupled through a ``cap_cmim`` capacitor, and the gate is biased through an ``rppd``
resistor from the diode-connected replica M5R, which carries the current fed into ``ibias``.
The output bias current is therefore set by the replica ratio alone, and the output offset
comes from the M5P/M5N pair. A second ``cap_cmim`` runs from each gate to the opposite output
(``xcnp`` from ``gp`` to ``outn``, ``xcnn`` from ``gn`` to ``outp``) and cancels the gate-drain
capacitance of M5 that the stage's gain multiplies.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - ``inp``
     - input
     - Positive input, bottom plate of the coupling capacitor
   * - ``inn``
     - input
     - Negative input, bottom plate of the coupling capacitor
   * - ``outp``
     - output
     - Open drain of M5P
   * - ``outn``
     - output
     - Open drain of M5N
   * - ``ibias``
     - input
     - Bias current into the replica M5R
   * - ``vss``
     - supply
     - Ground, sources and substrate

Sizing
------

The design point is ``[main_driver]`` in ``designs/linear_driver.toml``. The reasons below
rest on the runs of Hand calculation and Choice of sizing.

.. list-table::
   :header-rows: 1
   :widths: 26 24 50

   * - Quantity
     - Value
     - Reason
   * - Drain current per side
     - 6.5 mA
     - Supply budget of the chain. The layout sizes its buses and straps for it
   * - Width per side
     - 216 um
     - At a fixed current, more width gives more gm and more gate capacitance. With the
       larger capacitor this width gives the gain that the chain needs, and more width adds
       little
   * - Length
     - 0.13 um
     - Minimum, for the most gm per gate capacitance
   * - Fingers
     - 8 groups of 4 per side, 6.75 um each
     - An even count per group, so neighbouring groups share a source strip in the ABBA row.
       Eight groups a side keep even the schematic's offset within its row
   * - Replica
     - 8 fingers of 3.375 um, ratio 8
     - Its threshold and length mismatch set the spread of the current per side
   * - Bias current
     - 612 uA
     - The drain current at ``tt`` on the schematic
   * - Coupling capacitor
     - 38 x 38 um
     - ``cap_cmim`` at 1.5 fF/um2
   * - Gate resistor
     - 0.5 x 36 um, about 18.5 kohm
     - ``rppd`` at 260 ohm/sq, 72 squares
   * - Neutralising capacitor
     - 16.5 x 16.5 um, 411 fF at ``tt``
     - ``cap_cmim`` from each gate to the opposite output. That output swings in phase with
       the gate, so the capacitor takes Cn (A - 1) off the gate while the drain overlap adds
       Cgd,ov (1 + A). The size was set with the chain check, so that the chain assembled from
       the extracted driver keeps its bandwidth target with a VGA whose THD at code 0 holds
       (chapter Hand sizing, section Chain after extraction)

The top plate of each coupling and neutralising capacitor is on the gate, so that the bottom
plate's capacitance to the substrate loads the driving stage or the output and not the gate.

The neutralising capacitors are there for the chain's bandwidth. The pre-driver is a source
follower whose output drives the gate of M5 through the coupling capacitor, so the
Miller-multiplied gate capacitance loads it. Without them the chain assembled from the
extracted driver misses the 3 GHz bandwidth row by 0.92 GHz at ``slow``, code 7. With them it
gives 3.33 GHz there, 0.03 GHz over the chain check's target of 3.3 GHz, and peaks by at most
0.017 dB (chapter Hand sizing, section Chain after extraction). With the VGA of commit 219aab9,
the gain returned across the coupling capacitor pushed the bottom-code gain past its 6 dB row,
so the VGA gives it back with a shorter load (46 um against 60.75 um before the neutralisers). Its cascode is kept wide
enough for the THD at code 0, which a larger capacitor on a narrower cascode missed on the
schematic. On the chain's schematic, where the neutralisers meet no wiring, the peaking reaches
0.83 dB at ``slow_lowres``.

Testbenches
-----------

Every testbench of the cell includes ``velum/templates/benches/main_driver_harness.sp.j2``.
It places the cell, the supply, the bias current into ``ibias``, a source resistance at each
input, and at each output the off-chip load to ``vdd`` with its pad capacitance. A bench adds
only its drive at ``sp`` and ``sn``, its analysis and its prints. The load, pad, source and
drive values are held in ``HARNESS`` in ``velum/netlist.py`` and rendered into every bench,
and ``velum.stage`` takes its load resistance from the same table. The pads are present in the
operating-point benches too, where they carry no current.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Bench
     - Analysis
     - Figures
   * - ``main_driver_ac``
     - AC, 1 MHz to 100 GHz
     - ``gain_db``, ``bw_ghz``, ``peaking_db``, ``low_mhz``, and the measured ``bw_hz``,
       ``top_db`` and ``low_hz``
   * - ``main_driver_dc``
     - operating point
     - ``idp_ma``, ``idn_ma``
   * - ``main_driver_tran``
     - transient at 1 GHz, 2 ns to settle and 4 periods
     - ``swing_vppd``, and the measured ``high`` and ``low``
   * - ``main_driver_op``
     - operating point, AC at 100 MHz
     - ``gain``, and the probes of every M5P group and of the coupling capacitor
   * - ``main_driver_offset``
     - operating point, with mismatch under sign-off
     - ``vos_mv``, ``idp_ma``, ``idn_ma``

Each figure that a bench prints has a distinct name, and ``BENCHES`` in ``velum/netlist.py``
lists them for each bench, those of the stage benches from the main driver's entry in
``velum/cells.py``. A run that prints a name twice is refused by ``velum.ngspice``. Note
that ``meas`` prints its own result, so a measured name must not be printed again
(``main_driver_ac`` prints ``gain_db`` through its ``meas`` only). Sign-off names a figure as
``BENCH.NAME``, for example ``main_driver_dc.idp_ma``.

Hand calculation
----------------

The gain of one side at 100 MHz is the coupling divider times the transconductance into the
load in parallel with the output resistance,

.. math::

   A = \frac{C_c}{C_c + C_{gate}} \, A_v, \qquad A_v = g_m \, (R_L \parallel r_o),
   \qquad C_{gate} = C_{gg} + C_{gs,ov} + C_{gd,ov} \, (1 + A_v) + C_n \, (1 - A_v).

PSP reports the intrinsic gate capacitance (``cgg``) apart from the overlap capacitances
(``cgsol``, ``cgdol``), so the drain overlap is multiplied by the stage gain (Miller) here. The
neutralising capacitor Cn is read from the operating point of ``xcnp``, as the coupling
capacitor is from ``xccp``. The high-pass corner at 100 MHz and the 100 fF pad load are left
out, since each changes the gain by less than 0.02 dB.

The values below are from the schematic's operating point at the design point of commit
699cfb2 (``velum-sizer main-driver designs/linear_driver.toml`` at ``tt``, and the same
calculation, ``velum.stage.main_driver_check``, at ``slow_lowres``). The test
``test_schematic_gain_against_hand_calculation`` runs it at ``tt`` and holds the two gains to
10 %.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity, one side
     - ``tt``
     - ``slow_lowres``
   * - Drain current
     - 6.50 mA
     - 6.41 mA
   * - gm
     - 59.5 mS
     - 54.7 mS
   * - ro
     - 398 ohm
     - 409 ohm
   * - Cgg, intrinsic
     - 81 fF
     - 77 fF
   * - Gate capacitance with overlaps, without Cn
     - 529 fF
     - 492 fF
   * - Neutralising capacitor
     - 411 fF
     - 452 fF
   * - Gate capacitance with Cn
     - -147 fF
     - -159 fF
   * - Coupling capacitor
     - 2.172 pF
     - 2.389 pF
   * - gm (RL parallel with ro)
     - 8.44 dB
     - 7.74 dB
   * - Coupling divider
     - +0.61 dB
     - +0.60 dB
   * - Gain, hand calculation
     - 2.835 (9.05 dB)
     - 2.612 (8.34 dB)
   * - Gain, ngspice
     - 2.829 (9.03 dB)
     - 2.607 (8.32 dB)

The two agree within 0.3 %. Without the neutralising capacitor the coupling divider cost
1.89 dB at ``tt`` and 1.63 dB at ``slow_lowres``, the largest loss of the stage, and the
schematic's gain was 6.54 dB and 6.11 dB.

The gate capacitance is now negative. By the same model the gate capacitance vanishes with a
capacitor of 322 fF at ``tt`` (529 fF over A - 1) and 342 fF at ``slow_lowres``, and the
design point's capacitor is 1.28 and 1.32 times that. Driven from the bench's 50 ohm, the
neutralisers therefore cancel more than the Miller term, and the coupling divider lifts the
gain by 0.6 dB instead of costing it. ``equations.open_drain_gain`` accepts a negative gate
capacitance as long as the coupling capacitor outweighs it (Cc + Cgate above zero), and refuses
it otherwise. Here Cc + Cgate is still 2.03 pF at ``tt``.

The lower -3 dB frequency of the stage is 1 / (2 pi Rb (Cc + Cgate)), 4.25 MHz at ``tt`` with
about 18.5 kohm and 2.03 pF, and the ``main_driver_ac`` bench prints it as ``low_mhz`` (4.26 MHz
from ``signoff sim signoff/linear_driver.toml main_driver_ac --corner tt --schematic`` on
commit 699cfb2). With a 6 um gate resistor the corner rises more than fourfold
while the 100 MHz gain barely moves (test
``test_low_cutoff_follows_the_bias_resistor``). A row at 100 MHz or above therefore never sees
the low cutoff.

Choice of sizing
----------------

The cell as first landed had 172.8 um a side in two groups, a 30 x 30 um capacitor and a
one-finger replica. Its extracted gain at ``slow_lowres`` (under Results after extraction) left
the chain's budget short, and the chain needs at least 0.8 dB more from this stage at that
corner. Its offset and the spread of its current per side are under Mismatch.

The options were compared on the schematic with
``velum-sizer options designs/main_driver.options.toml --samples 200 --workers 8``, which runs
the ``main_driver_ac`` and ``main_driver_offset`` benches on each variant of that file. The landed
variants keep their own bias current of 166 uA, which gives 6.57 mA. The bias of every other
variant is set for the drain current of the design point.

.. list-table::
   :header-rows: 1
   :widths: 28 12 14 14 16 16

   * - Variant
     - Gain, ``tt``
     - Gain, ``slow_lowres``
     - Bandwidth, ``tt``
     - Offset, 3 sigma
     - Current sigma
   * - Landed
     - 5.64 dB
     - 5.18 dB
     - 20.9 GHz
     - 17.2 mV
     - 0.267 mA
   * - Landed, 40 x 40 um capacitor
     - 6.53 dB
     - 5.96 dB
     - 19.8 GHz
     - 17.2 mV
     - 0.267 mA
   * - Landed, 45 x 45 um capacitor
     - 6.79 dB
     - 6.18 dB
     - 19.5 GHz
     - 17.2 mV
     - 0.267 mA
   * - 216 um, 30 x 30 um capacitor
     - 5.56 dB
     - 5.25 dB
     - 19.3 GHz
     - 11.9 mV
     - 0.157 mA
   * - 216 um, 36 x 36 um capacitor
     - 6.34 dB
     - 5.94 dB
     - 18.3 GHz
     - 11.9 mV
     - 0.157 mA
   * - 216 um, 38 x 38 um capacitor (design point)
     - 6.54 dB
     - 6.11 dB
     - 18.1 GHz
     - 11.9 mV
     - 0.157 mA
   * - 259 um, 36 x 36 um capacitor
     - 6.41 dB
     - 6.09 dB
     - 17.3 GHz
     - 12.0 mV
     - 0.165 mA
   * - Design point with 4 groups and a one-finger replica
     - 6.63 dB
     - 6.19 dB
     - 18.3 GHz
     - 14.2 mV
     - 0.251 mA
   * - Design point with a 4-finger replica
     - 6.54 dB
     - 6.11 dB
     - 18.1 GHz
     - 11.9 mV
     - 0.190 mA
   * - Design point with a replica of 12 fingers of 1.5 um
     - 6.55 dB
     - 6.15 dB
     - 18.1 GHz
     - 12.0 mV
     - 0.178 mA

A capacitor alone buys the gain at the largest area. The 45 x 45 um capacitor on the landed
width gains 1.0 dB at ``slow_lowres`` for 2250 um2 more capacitor. The design point widens the
pair and enlarges the capacitor less. It gains 0.93 dB at ``slow_lowres`` on the schematic for
1090 um2 more capacitor and about 50 um2 more transistor row. The wider gate loads the
pre-driver with about 140 fF more per side, which the chain's budget for the pre-driver node
must carry.

These runs predate the neutralising capacitors, so no variant has them. A capacitor from each
output to the opposite gate costs the stage's own bandwidth and was first left out for that
reason. It is now used for the chain's bandwidth (Sizing). A cascode on M5 costs offset and
the headroom of M5 at ``slow``, so it is not used.

Mismatch
--------

The kit draws each instance's threshold with a sigma of 3.9 mV um over the square root of its
area, and its channel length with a sigma of 2 nm whatever its size. At L = 0.13 um the length
term moves the current of one instance by several percent, so the count of independent
instances matters more than their area.

The schematic draws one length per finger group and one for the whole replica. Magic extracts
every finger as an instance of its own, so the extracted netlist that sign-off simulates draws
one length per finger. The extracted offset is therefore lower than the schematic's, and the
schematic's is an upper bound.

The ``main_driver_offset`` bench takes the operating point with the harness's sources and
loads, and prints the differential output offset ``vos_mv`` and the current of each side,
``idp_ma`` and ``idn_ma``. Sign-off runs it on 40 samples at ``tt`` with ``.option seed=N``
for N from 1 to 40. Its rows are stretch rows of ``main_driver``. ``driver_offset`` holds the
mean plus and minus 3 sigma within ±13 mV, and ``driver_current_p_spread`` and
``driver_current_n_spread`` hold every sample within 5 % of the drain current (6.175 to
6.825 mA).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure, seeds 1 to 40
     - Extracted
     - Schematic
     - Without Cn, extracted
     - Without Cn, schematic
     - Landed, extracted
     - Landed, schematic
   * - Offset, mean
     - 0.56 mV
     - 0.31 mV
     - 1.44 mV
     - 0.64 mV
     - -1.06 mV
     - 1.61 mV
   * - Offset, mean ± 3 sigma, the larger
     - 9.61 mV
     - 9.38 mV
     - 8.79 mV
     - 10.26 mV
     - 11.04 mV
     - 16.63 mV
   * - Current per side, least
     - 6.22 mA
     - 6.23 mA
     - 6.19 mA
     - 6.20 mA
     - 5.77 mA
     - 6.05 mA
   * - Current per side, greatest
     - 6.78 mA
     - 6.83 mA
     - 6.79 mA
     - 6.90 mA
     - 7.43 mA
     - 7.09 mA

The offset row gives the figure that sign-off judges, the larger in magnitude of the mean plus
3 sigma and the mean minus 3 sigma. At the design point 3 sigma alone is 9.05 mV extracted and
9.07 mV on the schematic, from the 40 printed samples of the same runs.

The first two columns are from ``signoff sim signoff/linear_driver.toml main_driver_offset
--samples 40`` on the extracted netlist and from the same command with ``--schematic``, both
on the design point with 16.5 x 16.5 um neutralisers (commit 699cfb2). The columns without Cn
are from ``signoff run signoff/linear_driver.toml`` and the same schematic command on the
design point before the neutralising capacitors were added, and the landed columns are the
same two runs on the cell as first landed with this bench added. The neutralising capacitors
carry mismatch draws of their own, which shifts the random numbers of every sample, so the
figures moved although the pair did not change. Their size changes no draw and they carry no
DC current, so the schematic's figures equal those of the 14 x 14 um point. The extracted figures
moved with the redrawn cell. The offset row is met in every column. The current rows are met
by every sample on the extracted netlist, and missed by two samples of ``outp`` and one of
``outn`` on the schematic (6.834 mA against at most 6.825 mA).

Narrower replica fingers save bias current but draw a larger threshold spread each. The last
row of the options table shows no lower sigma for twelve fingers of 1.5 um. A replica of longer channel gives more area at the same current,
but in an exploratory run that is not kept in the repository its current did not track M5
over the corners (6.28 to 7.74 mA per side at L = 0.26 um), so the replica keeps the pair's
length.

Layout
------

The cell is drawn with the kit's SG13_dev PCells, from the same design point and with the
row order of ``velum.design.abba_row``. The P side lies above the transistor row's horizontal
centre line and the N side below it. Every part outside the row is planned once for the P side
and drawn again mirrored about that line for the N side, so both gate nets and both output nets
have the same layers, lengths and neighbours. Only the group order of the ABBA row is not
mirrored: a P group under the ``gp`` bar faces an N group under the ``gn`` bar.

The transistor row is one diffusion: a dummy, sixteen groups in ABBA order, and a dummy, with
neighbouring groups sharing their end source strips, and a ``ptap1`` strip at each end. The two
coupling capacitors lie over the row, 0.6 um apart across the centre line, so the row with its
gate bars and buses sits under their bottom plates. A 1.2 um gap beside them holds one via
stack for each gate net. Past the gap, the two neutralising capacitors lie over the replica,
which is centred on the line, and the two gate resistors stand in the same column, the P one
rising from the replica and the N one falling from it.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Net
     - Route, P side (the N side is its mirror image)
   * - ``gp``
     - Poly bars above the P groups, a Metal1 bar 1.2 um wide over the whole row, Metal2 past
       the last group to the via stack in the gap, and a TopMetal1 bridge over both top plates.
       The resistor's far head reaches the coupling capacitor's top plate through a TopMetal1 pad
       at the top of the cell, and a strap of the pad runs down into a coupling capacitor shorter
       than the resistor
   * - ``outn``
     - The N drain straps rise on Metal2 over the ``gp`` bar to a Metal3 bus above the row,
       which spans the whole row and runs on to a via stack onto the bottom plate of the P side's
       neutralising capacitor
   * - ``vss``
     - Metal3 bus over the middle of the row, reached by every source strip and both ties,
       and a narrower Metal3 strip on to the replica's sources
   * - ``ibias``
     - Metal1 bars above and below the replica, which tie its gates and drains, and a spine
       through both resistor heads with the pin between them
   * - ``inp``
     - The coupling capacitor's bottom plate

The drawing follows the finger width from 4 to 8 um and each side of both capacitors over the
range of the search, width and length apart (25 to 45 um for the coupling capacitor, 10 to 19
um for the neutralising capacitor). The gap and the neutralising capacitors stand past the
coupling capacitor or past the row's tie, whichever ends further right, and the ties reach the
``vss`` bus only within the row's height, so a bus wider than a narrow row keeps clear of the
gate runs. A TopMetal1 pad either crosses the edge of the coupling capacitor's MIM or keeps 0.6
um from it. ``plan()`` refuses, with a ``LayoutError`` that names the sizes, a neutralising
capacitor too short to hold the via stack of its output bus and one long enough to come within
the spacing rules of the gate resistor's far head, since neither can be drawn with this
floorplan. The layout tests draw and extract the cell with each of these sizes at either end of
its range and at two opposite corners of the search space.

The dummy gates are tied to their end strips above and below the gate bars. Every port is
labelled on metal in the top cell (``vss``, ``outp`` and ``outn`` on Metal3 at the left ends of
their buses, ``inp`` and ``inn`` on the Metal5 bottom plates, ``ibias`` on Metal2). The bounding
box is 58.1 x 79.0 um, 4589.9 um2 at the design point, against 4933 um2 (50.2 x 98.4 um) for
the drawing of the same cell without neutralising capacitors, where the capacitors were stacked
over the row and the devices lay beside them.

Wires that carry DC current are sized to the kit's maximum DC current densities at 105 C,
which ``velum.layout.tech`` holds: Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, 0.3 mA per
contact and 0.4 mA per Via1 or Via2. The plan computes the bus widths from the drain current
of the design point and refuses a drain strip that would carry more than its strap takes.

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - Wire
     - Current
     - Metal and width
   * - ``vss`` bus
     - both sides
     - Metal3, 6.6 um, over the row
   * - ``outp`` and ``outn`` buses
     - one side
     - Metal3, 3.4 um each
   * - Drain strips
     - 0.41 mA
     - 16 a side, each a Metal2 strap of 0.26 um (0.52 mA) on its Metal1 strip, 16 Via1
       along the strip
   * - Drain strip to its bus
     - 0.41 mA
     - 8 Via2
   * - Source strip to ``vss`` bus
     - 0.41 mA
     - 16 Via2
   * - ``ibias`` bars and spine
     - 0.31 mA
     - Metal1, 0.4 um, since the current splits at the pin between the two bars

The drawing code is the package ``velum.layout``. ``velum.layout.main_driver.plan`` places
every part from the design point and the measured extents of the PCells and needs no PCell
library, so an area estimate can call it with a table of extents. ``draw`` in the same module
creates and measures the PCells and draws the plan. ``layout/draw.py`` is the script that
``klayout -zz -r`` runs. It draws one cell whose entry in ``velum.cells`` names a layout module
(``-rd cell=main_driver``) and writes the GDS, with the planned outline, the pin boxes and the
PCell extents beside it in a JSON file of the same name. The layer numbers and the kit rules
that the drawing relies on are kept in ``velum.layout.tech``.

Results after extraction
------------------------

The figures below are from ``signoff sim signoff/linear_driver.toml BENCH --corner X`` for the
benches ``main_driver_ac``, ``main_driver_dc`` and ``main_driver_tran`` at the five corners of
the specification, on the netlist that sign-off extracts (Magic, ``rc``) from the drawing of
``make build``. The columns without Cn are the same runs on commit 219aab9, the design point
before the neutralising capacitors with its drawing of 4933 um2. The other columns are the
design point of this chapter, with 16.5 x 16.5 um neutralisers, run on commit 699cfb2.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Gain, without Cn
     - Gain
     - Bandwidth, without Cn
     - Bandwidth
     - Low cutoff, without Cn
     - Low cutoff
   * - ``tt``
     - 6.34 dB
     - 8.87 dB
     - 10.88 GHz
     - 3.16 GHz
     - 3.14 MHz
     - 4.19 MHz
   * - ``slow``
     - 5.91 dB
     - 8.15 dB
     - 10.71 GHz
     - 3.09 GHz
     - 2.65 MHz
     - 3.42 MHz
   * - ``fast``
     - 6.48 dB
     - 9.14 dB
     - 11.08 GHz
     - 3.30 GHz
     - 3.76 MHz
     - 5.09 MHz
   * - ``slow_lowres``
     - 5.91 dB
     - 8.15 dB
     - 10.71 GHz
     - 3.09 GHz
     - 3.23 MHz
     - 4.17 MHz
   * - ``fast_highres``
     - 6.48 dB
     - 9.14 dB
     - 11.07 GHz
     - 3.30 GHz
     - 3.08 MHz
     - 4.18 MHz

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Current outp / outn, without Cn
     - Current outp / outn
     - Swing, without Cn
     - Swing
   * - ``tt``
     - 6.55 / 6.56 mA
     - 6.54 / 6.54 mA
     - 0.400 V
     - 0.541 V
   * - ``slow``
     - 6.46 / 6.47 mA
     - 6.45 / 6.44 mA
     - 0.381 V
     - 0.500 V
   * - ``fast``
     - 6.64 / 6.65 mA
     - 6.63 / 6.62 mA
     - 0.406 V
     - 0.556 V
   * - ``slow_lowres``
     - 6.46 / 6.47 mA
     - 6.45 / 6.44 mA
     - 0.381 V
     - 0.500 V
   * - ``fast_highres``
     - 6.64 / 6.65 mA
     - 6.63 / 6.62 mA
     - 0.406 V
     - 0.556 V

The stage gains 2.53 dB at ``tt`` and 2.24 dB at ``slow_lowres`` over the columns without Cn,
and extraction costs 0.16 dB at ``tt`` and 0.17 dB at ``slow_lowres`` against the schematic's
gain under Hand calculation. The peaking stays under 0.002 dB at every corner. The swing is
driven from the same 198 mV pp, so it rises with the gain.

The stage's own bandwidth falls to 3.09 to 3.30 GHz. Each neutralising capacitor loads its
output with about Cn (1 + 1/A), 566 fF at ``tt``, and the bandwidth falls steeply with its
size. On the schematic at ``tt`` it is 5.62 GHz with 14 x 14 um capacitors and 4.19 GHz with
16.5 x 16.5 um (``velum.stage.run_bench`` of ``main_driver_ac`` on the design point with only
the capacitor changed, commit 699cfb2). In the chain the gate is driven by the follower, where
the cancelled capacitance sets the bandwidth (Sizing).

The stretch rows of the cell compare as follows. The landed column is the same runs on the
cell as first landed.

.. list-table::
   :header-rows: 1
   :widths: 26 16 19 20 19

   * - Figure
     - Limit (stretch)
     - Landed
     - Without Cn
     - Design point
   * - Gain at 100 MHz, ``tt``
     - at least 6.9 dB
     - 5.32 dB
     - 6.34 dB
     - 8.87 dB
   * - Gain at 100 MHz, ``slow_lowres``
     - at least 6.9 dB
     - 4.87 dB
     - 5.91 dB
     - 8.15 dB
   * - Bandwidth
     - at least 6 GHz
     - 9.01 to 9.10 GHz
     - 10.70 to 11.08 GHz
     - 3.09 to 3.30 GHz
   * - Current per side
     - at most 7 mA
     - 6.57 to 6.79 mA
     - 6.46 to 6.65 mA
     - 6.44 to 6.63 mA
   * - Low cutoff
     - at most 10 MHz
     - 4.06 to 5.68 MHz
     - 2.65 to 3.76 MHz
     - 3.42 to 5.09 MHz
   * - Swing at 1 GHz from 198 mV pp
     - none
     - not run at this drive
     - 0.381 to 0.406 V
     - 0.500 to 0.556 V
   * - Area
     - none
     - 3196 um2 (68.0 x 47.0 um)
     - 4933 um2 (50.2 x 98.4 um)
     - 4589.9 um2 (58.1 x 79.0 um)

The gain, current and low cutoff rows are met at every corner. The bandwidth row
(``driver_bandwidth``) is missed at every corner, by 2.70 to 2.91 GHz, with 3.09 GHz at
``slow`` and ``slow_lowres`` the least. Its limit of 6 GHz was written for the stage before the
neutralisers, and the chain's own bandwidth row is the one that the neutralisers serve. The
areas are the figure ``main_driver.area_um2`` of ``signoff run signoff/linear_driver.toml
--only drc,lvs,pex``, in which DRC, LVS and extraction of the cell pass (on commit 699cfb2 for
the design point).

The capacitance of each gate and output net below is the sum of every capacitor of the
extracted netlist on any piece of the net, from ``signoff extract signoff/linear_driver.toml
main_driver`` on the same two drawings. The total includes the coupling to other nets, and the
part to ``vss`` is given apart. ``test_drawn_driver_halves_balance`` runs the same extraction
on the GDS that ``make build`` draws, sums the nets with ``velum.extracted``, and holds each
pair within 5 % of the larger. The design point's columns are that test's totals on commit
699cfb2, with the part to ``vss`` summed from the same netlist.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Net
     - Total, without Cn
     - To ``vss``, without Cn
     - Total
     - To ``vss``
   * - ``gp``
     - 39.5 fF
     - 27.4 fF
     - 37.3 fF
     - 19.9 fF
   * - ``gn``
     - 34.2 fF
     - 18.4 fF
     - 36.8 fF
     - 19.5 fF
   * - ``outp``
     - 93.9 fF
     - 78.9 fF
     - 100.6 fF
     - 85.2 fF
   * - ``outn``
     - 90.3 fF
     - 75.7 fF
     - 100.4 fF
     - 84.9 fF

The gate nets differed by 13.5 % of the larger and the outputs by 3.8 %. In the mirrored
drawing they differ by 1.2 % and 0.2 %. Each output carries 6.3 to 9.2 fF more to ``vss``
than before, and 4.4 to 5.4 fF more coupling to the bottom plate of the coupling capacitor over
its bus (5.5 fF in all).
