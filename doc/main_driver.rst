Main driver
===========

The main driver is the last stage of each half of ``linear_driver``. Each side is an open-drain
``sg13_lv_nmos`` (M5P, M5N) whose drain drives the off-chip 50 ohm load to ``vdd``. The input
is AC-coupled through a ``cap_cmim`` capacitor, and the gate is biased through an ``rppd``
resistor from the diode-connected replica M5R, which carries the current fed into ``ibias``.
The output bias current is therefore set by the replica ratio alone, and the output offset
comes from the M5P/M5N pair.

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

The top plate of each coupling capacitor is on the gate, so that the bottom plate's
capacitance to the substrate loads the driving stage and not the divider.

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
lists them for each bench. A run that prints a name twice is refused by ``velum.ngspice``. Note
that ``meas`` prints its own result, so a measured name must not be printed again
(``main_driver_ac`` prints ``gain_db`` through its ``meas`` only). Sign-off names a figure as
``BENCH.NAME``, for example ``main_driver_dc.idp_ma``.

Hand calculation
----------------

The gain of one side at 100 MHz is the coupling divider times the transconductance into the
load in parallel with the output resistance,

.. math::

   A = \frac{C_c}{C_c + C_{gate}} \, g_m \, (R_L \parallel r_o),
   \qquad C_{gate} = C_{gg} + C_{gs,ov} + C_{gd,ov} \, (1 + g_m (R_L \parallel r_o)).

PSP reports the intrinsic gate capacitance (``cgg``) apart from the overlap capacitances
(``cgsol``, ``cgdol``), so the drain overlap is multiplied by the stage gain (Miller) here. The
high-pass corner at 100 MHz and the 100 fF pad load are left out, since each changes the gain
by less than 0.02 dB.

The values below are from the schematic's operating point (``velum-sizer main-driver`` at ``tt``, and
the same calculation at ``slow_lowres``). The test ``test_schematic_gain_against_hand_calculation``
runs it at ``tt`` and holds the two gains to 10 %.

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
   * - Gate capacitance with overlaps
     - 529 fF
     - 492 fF
   * - Coupling capacitor
     - 2.172 pF
     - 2.389 pF
   * - gm (RL parallel with ro)
     - 8.44 dB
     - 7.74 dB
   * - Coupling divider
     - -1.89 dB
     - -1.63 dB
   * - Gain, hand calculation
     - 2.126 (6.55 dB)
     - 2.023 (6.12 dB)
   * - Gain, ngspice
     - 2.123 (6.54 dB)
     - 2.020 (6.11 dB)

The two agree within 0.2 %. The coupling divider remains the largest loss of the stage,
because the drain overlap is multiplied by 1 + gm (RL parallel with ro).

The lower -3 dB frequency of the stage is 1 / (2 pi Rb (Cc + Cgate)). The ``main_driver_ac``
bench prints it as ``low_mhz``. With a 6 um gate resistor the corner rises more than fourfold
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

A capacitor from each output to the opposite gate, and a cascode on M5, were also considered.
The first costs stage bandwidth, and the second costs offset and the headroom of M5 at
``slow``, so neither is used. Neither is in the options file.

Mismatch
--------

The kit draws each instance's threshold with a sigma of 3.9 mV um over the square root of its
area, and its channel length with a sigma of 2 nm whatever its size. At L = 0.13 um the length
term moves the current of one instance by several percent, so the count of independent
instances matters more than their area.

The schematic draws one length per finger group and one for the whole replica. Magic extracts
every finger as an instance of its own, so the extracted netlist that sign-off simulates draws
one length per finger. The extracted figures are therefore lower than the schematic's, and
the schematic's are an upper bound.

The ``main_driver_offset`` bench takes the operating point with the harness's sources and
loads, and prints the differential output offset ``vos_mv`` and the current of each side,
``idp_ma`` and ``idn_ma``. Sign-off runs it on 40 samples at ``tt`` with ``.option seed=N``
for N from 1 to 40. Its rows are stretch rows of ``main_driver``. ``driver_offset`` holds the
3-sigma offset about the mean within 13 mV, and ``driver_current_p_spread`` and
``driver_current_n_spread`` hold every sample within 5 % of the drain current (6.175 to
6.825 mA).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure, seeds 1 to 40
     - Extracted
     - Schematic
     - Landed, extracted
     - Landed, schematic
   * - Offset, mean
     - 1.44 mV
     - 0.64 mV
     - -1.06 mV
     - 1.61 mV
   * - Offset, 3 sigma about the mean
     - 8.79 mV
     - 10.26 mV
     - 11.04 mV
     - 16.63 mV
   * - Current per side, least
     - 6.19 mA
     - 6.20 mA
     - 5.77 mA
     - 6.05 mA
   * - Current per side, greatest
     - 6.79 mA
     - 6.90 mA
     - 7.43 mA
     - 7.09 mA

The extracted figures are from ``signoff run signoff/linear_driver.toml`` and the schematic
ones from ``signoff sim signoff/linear_driver.toml main_driver_offset --schematic --samples
40``, both on the design point. The landed columns are the same two runs on the cell as first
landed with this bench added. The current rows are met on the extracted netlist, with little
to spare at the low end, and missed on the schematic.

Narrower replica fingers save bias current but draw a larger threshold spread each. The last
row of the options table shows no lower sigma for twelve fingers of 1.5 um. A replica of longer channel gives more area at the same current,
but in an exploratory run that is not kept in the repository its current did not track M5
over the corners (6.28 to 7.74 mA per side at L = 0.26 um), so the replica keeps the pair's
length.

Layout
------

The cell is drawn with the kit's SG13_dev PCells, from the same design point and with the
row order of ``velum.design.abba_row``. The transistor row is one diffusion: a dummy, sixteen
groups in ABBA order, and a dummy, with neighbouring groups sharing their end source strips. The
replica sits at the right end of the row, and a ``ptap1`` strip runs under the whole row. The two
capacitors are stacked over the row, the N side first, and the gate resistors stand upright at
both ends of the row. Every port is labelled on metal in the top cell (``vss``, ``outp`` and
``outn`` on Metal3, ``inp`` and ``inn`` on the Metal5 bottom plates, ``ibias`` on Metal2).

Each top plate reaches its gate bar through a TopMetal1 drop beside the resistor column and
one via stack of 4 x 4 cuts, and the gate bars are Metal1 1.2 um wide. The first drawing of
this sizing ran a 0.8 um Metal2 strap from the resistor's upper head down to a 0.26 um gate
bar, and the N side's bar ran 47 um to a column beyond the capacitors. Sign-off runs of these
intermediate drawings, which are not kept, gave a bandwidth of 6.6 GHz, then 8.1 GHz with the
wider bars. The present drawing gives the figures under Results after extraction.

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
     - Metal3, 6.6 um, over the lower part of the row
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
   * - ``ibias`` line to the replica
     - 0.61 mA
     - Metal1, 0.72 um

The drawing code is the package ``velum.layout``. ``velum.layout.main_driver.plan`` places
every part from the design point and the measured extents of the PCells and needs no PCell
library, so an area estimate can call it with a table of extents. ``draw`` in the same module
creates and measures the PCells and draws the plan. ``layout/draw.py`` is the script that
``klayout -zz -r`` runs. It draws one cell of ``velum.layout.CELLS`` (``-rd cell=main_driver``)
and writes the GDS, with the planned outline, the pin boxes and the PCell extents beside it in
a JSON file of the same name. The layer numbers and the kit rules that the drawing relies on
are kept in ``velum.layout.tech``.

Results after extraction
------------------------

From ``signoff run signoff/linear_driver.toml`` on the extracted netlist (Magic, ``rc``), at
the five corners of the specification. The rows are stretch rows with ``cell = "main_driver"``.
The landed column is the same run on the cell as first landed.

.. list-table::
   :header-rows: 1
   :widths: 28 18 27 27

   * - Figure
     - Limit (stretch)
     - Landed
     - Design point
   * - Gain at 100 MHz, ``tt``
     - at least 6.9 dB
     - 5.32 dB
     - 6.34 dB
   * - Gain at 100 MHz, ``slow_lowres``
     - at least 6.9 dB
     - 4.87 dB
     - 5.91 dB
   * - Bandwidth
     - at least 6 GHz
     - 9.01 to 9.10 GHz
     - 10.70 to 11.08 GHz
   * - Current per side
     - at most 7 mA
     - 6.57 to 6.79 mA
     - 6.46 to 6.65 mA
   * - Low cutoff
     - at most 10 MHz
     - 4.06 to 5.68 MHz
     - 2.65 to 3.76 MHz
   * - Swing at 1 GHz from 198 mV pp
     - none
     - not run at this drive
     - 0.381 to 0.406 V, 0.400 V at ``tt``
   * - Area
     - none
     - 3196 um2 (68.0 x 47.0 um)
     - 4933 um2 (50.2 x 98.4 um)

The stage gains 1.02 dB at ``tt`` and 1.04 dB at ``slow_lowres`` for 1737 um2. Extraction
costs 0.20 dB at both corners against the schematic's gain under Hand calculation. The gain
row's limit predates this sizing and is still missed. The swing row's drive is aimed at
0.41 V from the extracted 100 MHz gain at ``tt``.
