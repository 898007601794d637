Equation layer
==============

The equation layer holds the hand models that judge a candidate before any simulation. Each
model is a plain function of ``velum.equations`` with its units in its name, and each is
checked against ngspice at one operating point by a test that a factor of 2 or a swapped sense
would fail. The device constants come from a table generated with ngspice.

Device constants
----------------

The equation layer reads its device constants through ``velum.devices`` from
``velum/data/devices.toml``. The table is generated with
``.venv/bin/python scripts/device_table.py``, which runs one ngspice deck per corner of the
specification and must be run again when a corner changes. For ``sg13_lv_nmos`` and
``sg13_lv_pmos`` at L = 0.13 um and 0.5 um (W = 10 um, ng = 1, vds = 0.6 V in magnitude,
vbs = 0) it holds the model's ``vth`` at 0.15 V overdrive, beta per square from the slope of
the square root of Id between 0.2 and 0.3 V overdrive, gds/Id, and cgg, both overlaps and the
drain junction capacitance (``cjd``) per um of width. It also holds gm/Id and Id per um of the
nmos at 0.13 um at overdrives from 0.05 to 0.5 V, the sheet and head resistance of ``rsil`` and
``rppd``, and the area and perimeter terms of ``cap_cmim``. The sheet resistance is R w / l of a
1 um by 20 um resistor, both heads included. ``tests/test_devices.py`` runs the generator again
at ``slow`` and holds every value of that corner to the table within 1 %.

.. list-table::
   :header-rows: 1
   :widths: 20 14 16 18 16 16

   * - Corner
     - vth (V)
     - beta (uA/V2)
     - gm/Id at 0.15 V (1/V)
     - Id at 0.15 V (uA/um)
     - rsil (ohm/sq)
   * - ``tt``
     - 0.418
     - 193
     - 10.3
     - 22.1
     - 7.31
   * - ``slow``
     - 0.441
     - 155
     - 9.77
     - 21.4
     - 9.77
   * - ``fast``
     - 0.376
     - 214
     - 10.7
     - 22.3
     - 5.82
   * - ``slow_lowres``
     - 0.441
     - 155
     - 9.77
     - 21.4
     - 7.50
   * - ``fast_highres``
     - 0.376
     - 214
     - 10.7
     - 22.3
     - 7.58

The beta of the table is fitted in strong inversion. Near 0.15 V of overdrive the device
carries a third more current than that beta predicts, so models that size for such overdrives
take the measured current per um instead. The threshold depends on length, and is lower at
0.5 um than at 0.13 um.

Gain and bandwidth models
-------------------------

Tail current
~~~~~~~~~~~~

``tail_current_ma`` gives :math:`I_{SS} = A / R_L`, where :math:`A` is the differential peak
amplitude and the output moves between :math:`+A` and :math:`-A`. The source is Section 1.3.2
of "Mach-Zehnder Modulator Driver Designs in 28 nm CMOS Technology for Coherent Optical
Systems", where 750 mV into 50 ohm needs a 15 mA tail. The model holds while the pair switches
fully and the tail keeps its headroom. In ``test_pair_steers_the_requested_amplitude`` an 8 mA
tail into 50 ohm loads at 1.2 V gives 0.400 V, a model to simulation ratio of 1.000 (tolerance
2 %).

Single-pole bandwidth
~~~~~~~~~~~~~~~~~~~~~

``single_pole_bandwidth_ghz`` gives :math:`1 / (2\pi (C_{in} + C_{out})(R_L \parallel r_{out}))`,
equation (2.9) in Section 2.3.2 of the same thesis. :math:`C_{out}` is the drain capacitance to
AC ground, the sum of the intrinsic ``cdd``, the overlap ``cgdol`` and the junction ``cjd``,
which holds when the gate is driven from a low impedance. In
``test_common_source_pole_against_ngspice`` the ratio is 0.997 at 5.8 GHz (tolerance 10 %).
Leaving out :math:`C_{out}` gives 1.61, leaving out :math:`r_{out}` gives 0.85 and leaving out
the junction gives 1.12, so each missing term fails.

Cherry-Hooper stage
~~~~~~~~~~~~~~~~~~~

``cherry_hooper_gain`` gives :math:`(g_{m2} R_F - 1)\, g_{m1} R_L / (1 + g_{m2} R_L)` and
``cherry_hooper_bandwidth_ghz`` the output pole :math:`(1 + g_{m2} R_L) / (2\pi R_L C_L)`, both
from the slide "Cherry-Hooper amplifier (1/3)" of the lecture "Optical Radio Frequency
Integrated Circuits". The first stage works on a current-source load, and :math:`g_{m2} R_F`
must exceed 1. The pole holds only while the node between the stages is fast, that is for
:math:`C_L \gg g_{m2} (R_F + R_L) C_X`. In ``test_cherry_hooper_against_ngspice`` (1 pF load,
3.4 GHz) the gain ratio is 1.11 and the bandwidth ratio 1.05. The remaining gain error comes
from the output conductance of both devices. With a 200 fF load the bandwidth ratio grows to
1.87, as ``test_cherry_hooper_bandwidth_misses_on_a_light_load`` shows.

Modified Cherry-Hooper stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``modified_cherry_hooper_gain`` gives :math:`g_{m1} R_F (1 + R_2/R_1)` and
``modified_cherry_hooper_bandwidth_ghz`` gives :math:`g_{m2} / (2\pi C_L (1 + R_2/R_1))`, from
the slide "Modified Cherry-Hooper design (1/2)". Both need :math:`g_{m2} R_1 \gg 1`. When the
divider tap drives :math:`R_F` without a buffer, the current in :math:`R_F` also flows in
:math:`R_2` and adds :math:`g_{m1} R_2` to the gain, so :math:`R_F \gg R_2` is needed as well.
The table on slide (2/2) gives 18 dB with 31 and 62 GHz, against 18.1 dB with 31.8 and 63.7 GHz
from the formulas, within the 3 % of ``test_modified_cherry_hooper_table``. In
``test_modified_cherry_hooper_against_ngspice`` (:math:`g_{m2} R_1 = 9.9`, :math:`R_F` =
1 kohm, :math:`R_1 = R_2` = 250 ohm, 4 pF load, 0.73 GHz) the gain ratio is 1.09 and the
bandwidth ratio 1.06.

Every Cherry-Hooper check uses gm1 and gm2 from its own operating point at ``tt`` and allows
15 % on gain and 25 % on bandwidth, so a factor of 2 fails.

Stack headroom
--------------

One half of the VGA stacks the ``rsil`` load, the cascode M2 and the triode device M1 between
``vdd`` and ground. M2 stays in saturation while

.. math::

   V_{DD} - I R_L - V_{DS1} - V_{DSAT2} \ge 0,

and ``stack_headroom_v`` gives the left-hand side. M1's drain voltage follows from the triode
law at M1's gate overdrive (``triode_vds_v``). The load takes the sheet resistance of ``rsil``
at each corner from the device table, so the drop grows at ``slow`` (``wcs`` and 85 C), where
the headroom is least.

The triode device under the cascode has the transconductance
:math:`g_{m1} / (1 + g_{ds1} / g_{m2})` (``cascode_triode_gm_s``), with
:math:`g_{m1} = \beta_1 V_{DS1}` and :math:`g_{ds1} = \beta_1 (V_{ov1} - V_{DS1})`. This is the
attenuation from the input to M1's drain of equation (2.8) in Section 2.1.2 of the thesis.

Corner screen
-------------

``velum.screen`` judges a candidate half of the VGA before any simulation, at every corner of
the specification and at codes 0 and 7. A candidate (``[vga]`` in a TOML file) gives the
currents at both codes, the sizes of M1 and M2, M1's gate overdrive at ``tt`` and the load's
squares. The stages after the VGA enter as the lines of ``designs/linear_driver.budget.toml``,
each with its source.

M1's gate comes from a saturated replica at a fixed current, so M1's current at the table's
drain voltage is the same at every corner, and its overdrive at a corner is read back from the
table's current per um. The triode law of M1 is fitted through the current at the edge of
triode, which is that current less what the output conductance adds from the edge to the
table's drain voltage. With gds/Id near 0.54/V at L = 0.13 um, a device at 95 % of its current
at 0.6 V is still saturated, which the plain square law misses. M2's saturation voltage is
taken as its overdrive.

A candidate is rejected, with the corner and the reason, when the stack's headroom is negative
at the top code, when the chain's gain misses ``gain_top`` or ``gain_bottom`` by more than the
screen's margin of 1 dB, when the gain does not rise from code 0 to code 7, when M1 cannot
carry a code's current in triode, or when the bottom code needs an input peak on M1's gate at
or above M1's overdrive, which turns M1 off for part of each period.

The screen also estimates the VGA's HD3 at the bottom code with the triode model of the next
section. The input is the one that gives the ``thd_swing`` row's swing at the chain's output,
0.1 V peak a side, divided by the chain's bottom-code gain at the corner. M1 takes the screen's
fitted square law without a mobility term, since the device table holds no mobility term, and
M2 its square law through its overdrive. The estimate rejects nothing, because it is several
times too high at the VGA's overdrive (the table below). Where the model refuses, because the
square law puts M1 out of triode at the low peak, the figure is left empty with the model's
reason (``test_hd3_not_estimated_is_none_with_its_reason``; the planned point at ``fast``).

The tests run two candidates, the plan's earlier point with 0.55 V of load drop at ``tt`` and
the planned point with 0.44 V and M1 and M2 near 0.15 V of overdrive
(``tests/cases/vga_earlier_point.toml`` and ``vga_planned_point.toml``). The screen rejects the
earlier point at ``slow`` for headroom and accepts the planned point at every corner.
``tests/cases/vga_stack.sp`` draws either candidate with its bias replicas and an ``rsil``
load and runs it in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, test
     - Screen
     - ngspice
     - Agreement
   * - Earlier point at ``slow``: M2 saturated
     - no (headroom -0.12 V)
     - no (vds2 0.275 V, vdsat 0.296 V)
     - same sense
   * - Planned point at ``slow``: M2 saturated
     - yes (headroom 0.34 V)
     - yes (vds2 0.42 V, vdsat 0.20 V)
     - same sense
   * - VGA output at ``slow``, planned and earlier point
     - 0.612 and 0.465 V
     - 0.635 and 0.519 V
     - within 0.06 V
   * - VGA gain at 100 MHz, planned point, ``tt`` and ``slow_lowres``
     - 11.8 and 11.8 dB
     - 12.4 and 12.0 dB
     - within 1.2 dB
   * - M1's drain voltage, planned point at ``tt``
     - 0.116 V
     - 0.208 V
     - missed
   * - VGA HD3 at the bottom code, planned point, ``tt`` (63 mV peak on M1's gate) and
       ``slow`` (51 mV)
     - 2.39 and 1.46 %
     - 0.34 and 0.08 %
     - missed, 7 and 18 times high

The first three rows are ``test_headroom_against_ngspice_at_slow`` and the gain row is
``test_vga_gain_against_ngspice``. The last two rows are listed misses (strict xfails). Near the
edge of triode the fitted square law puts M1's drain about 0.09 V low, so the screen's headroom
at the planned point is optimistic by about that much, and its gain is low by up to 1 dB
(``test_m1_drain_voltage_against_ngspice``). The HD3 row is ``test_bottom_hd3_against_ngspice``,
a 10 MHz transient of ``tests/cases/vga_stack_hd3.sp``. M1 runs at 0.15 V of overdrive, in
moderate inversion, where its triode current is not linear in the gate voltage as the square law
has it. The VGA's share of the THD budget is therefore judged by the ``thd`` bench, not by the
screen.

Distortion and matching models
------------------------------

Triode cascode distortion
~~~~~~~~~~~~~~~~~~~~~~~~~

``triode_cascode_hd3_percent`` gives HD3 = \|a3\| A\ :sup:`2` / (4 \|a1\|) of the output
current of a cascoded common-source stage whose input device M1 works in triode. M1 carries
I = beta1 ((Vgs1 - Vt1) Vds1 - Vds1\ :sup:`2` / 2) / (1 + theta1 (Vgs1 - Vt1)), and the saturated
cascode M2 sets Vds1 = Vcas - Vt2 - sqrt(2 I / beta2), so the drain of M1 moves with the
current. I(vin) is solved in closed form and expanded to third order about the operating point.
The mechanism is that of Sections 2.1.1 and 2.1.2 of the thesis, where triode operation
attenuates the drain swing through gm1 / (gm2 + 1/ro1) (2.8). The mobility degradation theta1
is required in the kit, because the bare square law gives 0.37 of the ngspice HD3
(``test_square_law_alone_underestimates_hd3``). Beta1, Vt1 and theta1 are fitted to a
±40 mV gate sweep of M1 at its operating drain voltage, and beta2 and Vt2 come from the current
and gm + gmb + gds of M2, so they include its body effect.

``test_triode_cascode_hd3_matches_ngspice`` compares the model with the harmonics of a 10 MHz
transient of ``sg13_lv_nmos`` stacks (20 um / 0.13 um each, 1.2 V at the cascode drain) at
``tt``. The tolerance is 35 %.

=====================  ==========  ============  =============
Gate, cascode gate     Vds1 (mV)   A (mV)        model/ngspice
=====================  ==========  ============  =============
1.2 V, 0.8 V           57          20 and 40     1.13 and 1.13
1.2 V, 1.0 V           118         40            1.08
0.9 V, 0.9 V           129         40            1.71 (xfail)
=====================  ==========  ============  =============

The model holds at 1.2 V of gate and reproduces the A\ :sup:`2` scaling and the lower HD3 of
the deeper stack. Note that this fall is small in the kit (0.0833 % against 0.0895 % at 40 mV).
At 0.9 V of gate the third-order terms of M1 itself cancel part of the cascode term, and the
model overestimates HD3 1.7 times, a listed miss (strict xfail).

The corner screen uses this model without theta1 at M1's much lower overdrive, where it is
several times too high (the corner screen's table above).

Current source matching
~~~~~~~~~~~~~~~~~~~~~~~

``current_mismatch_sigma_percent`` gives sigma(dI/I) of a source made of n separate instances,
each W by L (um)::

    sigma = sqrt((gm/Id 3.9 mV / sqrt(WL))^2 + (0.5 % / sqrt(WL))^2 + (S 2 nm / L)^2 + (4 nm / W)^2) / sqrt(n)

The four per-instance sigmas of ``sg13_lv_nmos`` are those of the kit's mismatch sections. S is
\|(L/I) dI/dL\| of the device at its bias (1 for the square law). The kit draws one length and
one width per instance whatever its m, so only separate instances average the length term.

``test_current_mismatch_matches_ngspice`` compares the model with 80 mismatch seeds at ``tt``,
with the drain at 0.6 V and gm/Id and S from the nominal device. The tolerance is 20 %.

=========================  =====  =====  ====  =============  ==============
Source                     Gate   gm/Id  S     model/ngspice  without S term
=========================  =====  =====  ====  =============  ==============
W 2, L 1                   0.6 V  5.5    0.75  1.06           1.05
W 100, L 0.13              0.5 V  13.1   2.0   1.13           0.47
5 x W 20, L 0.13           0.5 V  13.1   2.0   0.92           0.66
=========================  =====  =====  ====  =============  ==============

Wiring estimate
---------------

``velum.estimate`` gives the wiring capacitance of every net of each cell, lumped to ``vss``, so
that the search and the chain check see the bandwidth that layout costs before each cell is
drawn. The pieces of the main driver, the VGA and the pre-driver follow their drawn plans in
``velum.layout.main_driver``, ``velum.layout.vga`` and ``velum.layout.predriver``, and take the
layout modules' named constants. The bias cell and the chain have no layout yet, and each follows
a floorplan written down in one function of the module (``bias_plan`` and
``linear_driver_plan``). Device
capacitances are left to the models. The kit's ``cap_cmim`` model holds only the capacitance
between its plates, so the Metal5 bottom plate counts on the bottom-plate net and the TopMetal1
top plate on the gate net. In the main driver the neutralising capacitor's bottom plate is on
the opposite output.

``velum-sizer estimate DESIGN`` writes the SPICE include (``build/estimate/wiring.spice`` by
default) and prints each net by cell. The include holds one ``CELL_wiring`` subcircuit a cell,
with a capacitor from each net to ``vss``, and its first line names ``velum.estimate`` and the
design point. ``netlist.render_cell(name, design, batch, wiring)`` adds an instance of
``CELL_wiring`` to each cell named in ``wiring``, and ``estimate.write_include(design, path,
cells, batch)`` writes the matching include. Without ``wiring`` the netlist renders exactly as
sign-off reads it.

Layer terms
~~~~~~~~~~~

The capacitance terms come from Magic's technology files of the kit under ``PDK_ROOT``. The
``lef`` section of ``ihp-sg13g2.tech`` names the Magic type of each kit layer (TopMetal1 is
``m6``, on the ``metal6`` plane), and the nominal style of ``ihp-sg13g2-extract.tech`` gives its
``defaultareacap``, ``defaultperimeter`` and ``defaultsidewall``, and its ``defaultoverlap`` over
each metal below it. A missing file, a layer or a pair of layers without exactly one term of
each kind, or a term that is not a positive finite number (only the sidewall offset may be
negative) raises ``EstimateError``.

=========  ===========  =============  =================  =============  ===============
Layer      Magic plane  Area (aF/um2)  Perimeter (aF/um)  Sidewall (aF)  Sidewall offset
=========  ===========  =============  =================  =============  ===============
Metal1     metal1       35.015         39.585             28.735         -0.057 um
Metal2     metal2       18.180         34.798             40.981         -0.033 um
Metal3     metal3       11.994         31.352             37.679         -0.045 um
Metal4     metal4       8.948          29.083             49.526         0.004 um
Metal5     metal5       7.136          27.527             53.129         0.021 um
TopMetal1  metal6       5.649          37.383             162.172        0.343 um
=========  ===========  =============  =================  =============  ===============

The overlap terms, in aF/um2, of each layer (row) over each layer below it (column):

=========  ======  ======  ======  ======  ======
Over       Metal1  Metal2  Metal3  Metal4  Metal5
=========  ======  ======  ======  ======  ======
Metal2     67.225
Metal3     23.122  67.225
Metal4     13.962  23.122  67.225
Metal5     10.000  13.962  23.122  67.225
TopMetal1  7.304   9.214   12.475  19.309  42.708
=========  ======  ======  ======  ======  ======

A piece of ``n`` rectangles, each ``l`` by ``w``, adds :math:`n (l w C_a + 2 (l + w) C_p)`. Where
a net runs beside another net on the same layer over a length ``l`` at a space ``s``, it adds
Magic's sidewall term :math:`l C_s / (s + s_0)`. Where a wire crosses a wire of another net over
an area ``A``, the lower wire adds :math:`A C_o` with the pair's overlap term, and the upper
wire, whose area term there the lower wire shields, adds :math:`A (C_o - C_a)`. Every coupling
is lumped to ``vss``. The sidewall terms carry most of every strip net. In a device row a Metal1
strip faces strips of other nets 0.26 um away, 141 aF per um on each side against 40 aF per um
of fringe, and 67 % of the main driver's ``outp`` is such coupling.

Every length is a sum, difference, product or quotient of design values, or the whole part of
one (``floor``) where a count's parity or a capacitor's TopVia1 cuts set it, so the same formulas
give a number at a design point and an ngspice expression of the ``.param`` names when the
search makes a size a batch parameter. ``test_batch_form_gives_the_number_form`` holds both
forms equal over every search variable, ``test_batch_form_follows_the_finger_counts`` holds them
equal at finger counts of the other parity, and ``test_batch_include_follows_alterparam`` reads
the capacitances back from ngspice after ``alterparam`` and ``reset``.

The drawn main driver takes the larger of two extents in two places. The gate stacks stand
right of the coupling capacitor or right of the row's substrate tie, whichever reaches further
(the capacitor above 35.72 um of ``cc_w_um``), and stand above the ``vss`` bus or level with the
gate bar (the bar above about 7.3 um of ``finger_w_um``). The number form follows the drawing at
every point. The batch form keeps the branch of the design point for every candidate, so it
places the stacks by the capacitor and the bus. Against the number form it reads ``gp`` 2.7 fF
(9 %) low and ``inp`` 1.3 fF (8 %) high at 25 um of ``cc_w_um``, and ``outp`` 0.4 fF low at
8 um of ``finger_w_um``.

The VGA and the pre-driver take the larger of two extents where their first bus stands above the
taller of the first row's dummy ties and the bias stack (the ties in the VGA, the ``vb4`` stack in
the pre-driver), where the VGA's load stands by the end of M2's row or by the vdd column's place,
and where the capacitor, the buses and the bias columns share a length. The batch form keeps the
design point's branch of each, as in the main driver.

Floorplans
~~~~~~~~~~

The bias cell is planned in the main driver's manner. Every source and drain strip carries
0.25 um of Metal1 over its finger at the PCell's gate pitch (0.38 um plus the gate length), and a
0.26 um Metal2 strap to its bus. Gate bars are Metal1, 0.22 um past the strip ends and 0.5 um
wide. Both halves of a pair are mirror images, so ``p`` and ``n`` nets carry the same pieces.

==================  ===============================================================================
Cell                Floorplan
==================  ===============================================================================
``main_driver``     as drawn: the ABBA row under a Metal3 ``vss`` bus, gp's bar above the row and
                    gn's below it, each drain strap rising across the other side's bar to its
                    output bus beyond, which runs on past the gate stack to the neutralising
                    capacitor; the coupling capacitors over the row, 0.6 um apart on its centre
                    line, and the neutralising capacitors beside them over the replica; in each
                    half a Metal1 to TopMetal1 stack between the two capacitors, a TopMetal1
                    bridge over both top plates, and the gate resistor's far head on a TopMetal1
                    pad; ``ibias`` on the replica's two bars and the spine through the
                    resistors' near heads
``vga``             as drawn: M1P/M1N paired ABBA on their d1 strips in one row and M2P/M2N in four
                    groups P N N P beside it, both on the centre line under a Metal3 ``vss`` bus over
                    M1; g1p's bar above M1 and g1n's below it, the ``vcas`` bar above M2; each
                    half's d1 bus and output bus (1 um) on Metal3 above or below the rows, and a
                    substrate tie band beyond them; the input capacitors over the rows, 0.6 um apart
                    on the centre line, a Metal1 to TopMetal1 stack left of M1 with a TopMetal1
                    bridge to the top plate, and the load and the gate resistor lying along the rows
                    beyond the band; Metal4 columns of ``vdd``, ``vb1`` and ``vcas`` across both halves
``predriver``       as drawn: the followers M3P/M3N paired ABBA on their output strips with ``vdd``
                    strips between the pairs, the sinks M4P/M4N likewise with ``vss`` strips beside
                    them, both rows on the centre line over Metal3 rails; g3p's bar above the
                    followers and g3n's below them, the ``vb4`` bar above the sinks; each half's output
                    bus (1.4 um) above or below both rows; the coupling capacitors over the rows, a
                    stack and bridge left of the followers, and the gate resistors upright left of
                    them, N's beside the bridge and P's beyond the ``vdd`` column, each far head on a
                    TopMetal1 pad to its top plate
``bias``            one pmos row of every source on ``pref`` with each bit's switch beside its
                    source, the shorter nmos row of the reference, gate replicas, replica stack and
                    inverters under it; each output leaves the rows on a 0.5 um Metal2 run
``linear_driver``   one row on the cells' common axis, 2 um apart: the bias cell turned a quarter, the
                    vga, the pre-driver and the main driver; each stage pair runs from the out buses
                    at a cell's right edge to the next cell's coupling capacitors on Metal4, 1 um
                    wide and 1 um apart, across the gap and, to the pre-driver, its resistor
                    columns; each bias net runs on Metal2 along the row to the cell it feeds
==================  ===============================================================================

The main driver's halves are planned alike except that gn's bar starts a group later than gp's,
past the first group's two ``outp`` straps. The halves of the VGA and the pre-driver differ where
their drawings do: the side whose pair ends the first row has the longer gate bar, P's gate run
stands beside the first strip of the row's leading pair, only P's straps cross the bias bar above
the second row, the bias column crosses only N's output bus, and in the pre-driver P's head pad
reaches past the ``vdd`` column. The bias cell's and the chain's plans hold no overlaps.
``test_floorplan_is_as_large_as_the_drawn_cell`` holds each drawn cell's floorplan to the
outline that ``make build`` records.

Estimate at the design point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are printed by ``velum-sizer estimate designs/linear_driver.toml --compare
build/extracted/main_driver.spice --compare build/extracted/vga.spice --compare
build/extracted/predriver.spice`` on commit 59fa8df, the adopted design point, after ``make
build`` and ``signoff extract signoff/linear_driver.toml main_driver vga predriver``. Outside the
drawn cells both halves of every pair read the same, and each row gives the ``p`` net.

=================  ==========  ============  =========================================================
Cell               Net         Wiring (fF)   Largest part
=================  ==========  ============  =========================================================
``main_driver``    inp, inn    23.70, 23.69  Metal5 plate of the coupling capacitor, and its overlap
                                             of the buses under it
``main_driver``    gp          33.30         TopMetal1 top plates of both capacitors
``main_driver``    gn          32.81         TopMetal1 top plates of both capacitors
``main_driver``    outp        114.92        drain strips and straps beside the source strips
``main_driver``    outn        114.95        drain strips and straps beside the source strips
``main_driver``    ibias       7.54          replica drain strips beside its source strips
``vga``            inp, inn    24.27, 24.24  Metal5 plate of the input capacitor
``vga``            g1p, g1n    24.30, 23.76  TopMetal1 top plate, the gate bar along M1's row
``vga``            d1p, d1n    91.96, 92.07  M1's drain and M2's source strips and straps beside their
                                             neighbours
``vga``            outp, outn  44.15, 44.16  M2's drain strips and straps beside its source strips
``vga``            vb1         3.77          Metal4 column through both gate resistors' near heads
``vga``            vcas        6.31          M2's gate bar and the strip ends it faces
``predriver``      inp, inn    15.29, 15.38  Metal5 plate of the coupling capacitor
``predriver``      g3p, g3n    16.62, 15.97  TopMetal1 top plate, and on g3p the longer head pad
``predriver``      outp, outn  67.49, 67.06  follower and sink strips and straps beside ``vdd`` and
                                             ``vss`` strips
``predriver``      vb4         4.71          the sinks' gate bar, its stack and column
``bias``           pref        17.14         gate bar of the pmos row
``bias``           ib5         20.08         drains of the 47 units feeding the main driver's replica
``bias``           vcas        6.30          dac base drains, switch drains and M2R
``bias``           sr          2.90          replica stack's middle strips
``bias``           vb1         3.34          M1B and the M1 replica's gates
``bias``           vb4         3.01          M4B
``bias``           iref        2.44          reference diode
``bias``           dac0 to 2   0.85, 1.37,   bit sources and their switches
                               2.40
``bias``           gainb0      1.39          each inverter's output to its switch
``bias``           gain[0]     0.90          each inverter's gates
``linear_driver``  vgap        1.34          Metal4 run from the vga to the pre-driver's plates
``linear_driver``  prep        0.29          Metal4 run across the gap to the main driver
``linear_driver``  vb1, vcas   4.33          Metal2 runs along the vga
``linear_driver``  vb4         7.65          Metal2 run along the vga and the pre-driver
``linear_driver``  ib5         10.09         Metal2 run to the main driver's ``ibias``
=================  ==========  ============  =========================================================

A node of the chain sums the cells that it crosses. The VGA output (``vgap``) carries 44.15 +
1.34 + 15.29 = 60.78 fF, the follower output (``prep``) 67.49 + 0.29 + 23.70 = 91.48 fF, and
``vcas`` 6.31 + 4.33 + 6.30 = 16.94 fF. These are well above the per-side figures of the plan's
chain budget (VGA output 25 fF, M1/M2 node 15 fF, M1 and M3 gates 6 fF each, follower output
20 fF), mostly through the strip-to-strip coupling and the top plates. The drawn VGA's output
reads twice the 21.35 fF of the floorplan that it replaces: on their way to the bus M2's drain
straps run 5.6 um beside its source straps, 21 fF of the 44 fF.

Estimate against the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted figure of a net sums every capacitor of Magic's RC extraction on any of its pieces
(``NET`` or ``NET__*``), coupling to other nets included, since the estimate lumps both to
``vss``. A capacitor between two pieces of one net loads nothing and is left out. The sums come
from ``velum.extracted``, the one reader of extracted capacitance, which also sums the main
driver's halves for the balance test. ``estimate.compare(design, cell, path)`` divides each
compared net's estimate by its extraction: the main driver's gates, outputs, plates and
``ibias``, the VGA's plates, gates, d1 nets and outputs, and the pre-driver's plates, gates and
outputs. ``velum-sizer estimate DESIGN --compare PATH``, which may be repeated, prints the table of
each netlist for the cell that its one ``.subckt`` names. A line that ``velum.extracted`` cannot
read, a negative or non-finite value, a compared net that no capacitor touches, a compared net
without capacitance, and a netlist of another cell raise ``EstimateError``.
``test_estimate_against_extraction`` runs the extraction of each drawn cell and holds every ratio
between 0.67 and 1.5, which a doubled or halved wire breaks. The figures are from the run named
in the section above.

===============  =======  ==============  ===============  =====
Cell             Net      Estimate (fF)   Extracted (fF)   Ratio
===============  =======  ==============  ===============  =====
``main_driver``  gp       33.30           37.25            0.894
                 gn       32.81           36.79            0.892
                 outp     114.92          100.64           1.142
                 outn     114.95          100.39           1.145
                 inp      23.70           28.75            0.824
                 inn      23.69           28.76            0.824
                 ibias    7.54            8.06             0.935
``vga``          inp      24.27           30.94            0.784
                 inn      24.24           31.01            0.782
                 g1p      24.30           21.03            1.155
                 g1n      23.76           20.54            1.157
                 d1p      91.96           80.30            1.145
                 d1n      92.07           79.43            1.159
                 outp     44.15           38.28            1.154
                 outn     44.16           38.34            1.152
``predriver``    inp      15.29           19.52            0.783
                 inn      15.38           19.67            0.782
                 g3p      16.62           15.56            1.068
                 g3n      15.97           14.85            1.076
                 outp     67.49           59.02            1.144
                 outn     67.06           58.65            1.143
===============  =======  ==============  ===============  =====

The extraction couples each gate to its own coupling capacitor's bottom plate (4.32 fF from
``gp`` to ``inp``, 4.29 fF from ``gn`` to ``inn``), mostly along the top plate's edge, where the
estimate holds only the bridge, the head pad, the gate bar and run under the plate and the stack
beside it (1.0 fF). It also couples each gate to the other half's output (2.77 fF from ``gp`` to
``outp``), which no piece of the estimate holds, and poly is no wiring layer of the estimate.
The main driver's gates and plates read 11 to 18 % low. The drains read 14 % high, since the
estimate keeps the full fringe to the substrate on every strip side, also where the side faces a
neighbour.

The VGA's and the pre-driver's strip nets read 14 to 16 % high for the same reason, and their
plates 22 % low. Their gates read 7 to 16 % high: the estimate gives the
top plate its whole area and fringe to the substrate (14.46 fF of ``g1p``'s 24.30 fF), where the
extraction finds 11.86 fF from ``g1p`` to ``vss`` in all. The bias nets of these cells are not
compared (``vb1`` 0.62, ``vcas`` 0.48, ``vb4`` 0.39): the extraction also holds the gate poly of
M2's and M4's fingers and bars, which is no wiring layer of the estimate, and the Metal4 columns'
fringe to the plates over them.
