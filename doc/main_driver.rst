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

============  =========  ==================================================================
Port          Direction  Description
============  =========  ==================================================================
``inp``       input      Positive input, bottom plate of the coupling capacitor
``inn``       input      Negative input, bottom plate of the coupling capacitor
``outp``      output     Open drain of M5P, 6.5 mA DC
``outn``      output     Open drain of M5N, 6.5 mA DC
``ibias``     input      Bias current into the replica M5R, 166 uA
``vss``       supply     Ground, sources and substrate
============  =========  ==================================================================

Sizing
------

The design point is ``[main_driver]`` in ``designs/linear_driver.toml``. Each number comes
from the budget of the plan (velum-sizer architecture, section "Budgets") and from ngspice
operating points of the kit's ``sg13_lv_nmos`` at L = 0.13 um.

================================  ================  ==============================================
Quantity                          Value             Source
================================  ================  ==============================================
Drain current per side            6.5 mA            Supply budget, 2 x 6.5 mA for the driver
Transconductance per side         near 60 mS        Gain line of 8.3 dB at ``tt``: gm (50 ohm
                                                    parallel with ro) = 2.6 with ro near 420 ohm
Width per side                    172.8 um          gm grows as the square root of W at fixed
                                                    current. A sweep at 6.5 mA gave 58.4 mS at
                                                    ``tt``, 53.0 mS at ``ss`` and 85 C, and
                                                    61.7 mS at ``ff`` and 0 C for W = 170 um
Length                            0.13 um           Minimum, for the most gm per gate capacitance
Fingers                           2 groups of 18,   An even count per group, so neighbouring
                                  4.8 um each       groups share a source strip in the ABBA row
Replica                           1 finger, 4.8 um  Geometric ratio 36
Bias current                      166 uA            36 x 166 uA is 6.0 mA, but the replica runs at
                                                    VDS = VGS (0.63 V) against 0.87 V at the
                                                    output, and channel-length modulation adds
                                                    about 8 %
Coupling capacitor                30 x 30 um,       ``cap_cmim`` at 1.5 fF/um2
                                  1.355 pF
Gate resistor                     0.5 x 36 um,      ``rppd`` at 260 ohm/sq, 72 squares
                                  about 18.5 kohm
================================  ================  ==============================================

The top plate of each coupling capacitor is on the gate, so that the bottom plate's
capacitance to the substrate loads the driving stage and not the divider.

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

The values below are from the schematic's operating point at ``tt``
(``velum-sizer size designs/linear_driver.toml``, which also runs in the test
``test_schematic_gain_against_hand_calculation``).

===============================  ==============
Quantity, one side               Value at ``tt``
===============================  ==============
Drain current                    6.57 mA
gm                               55.0 mS
ro                               429 ohm
Cgg, intrinsic                   68 fF
Gate capacitance with overlaps   385 fF
Coupling capacitor               1.355 pF
Gain, hand calculation           1.920 (5.66 dB)
Gain, ngspice                    1.914 (5.64 dB)
===============================  ==============

The two agree within 0.3 %. The test holds them to 10 %.

The coupling divider costs 2.2 dB at this stage, because the drain overlap (69 fF per side)
is multiplied by 3.5. The plan gives all three dividers together 1.0 dB. The chain sizing
must buy this back or carry it in the gain budget. A coupling capacitor of 2.4 pF would cut
the loss to 1.2 dB for about 1400 um2 more capacitor area in this cell.

The lower -3 dB frequency of the stage is 1 / (2 pi Rb (Cc + Cgate)), 4.9 MHz at ``tt``. The
``driver_ac`` bench prints it as ``low_mhz``. With a 6 um gate resistor the corner rises to
27 MHz, and the 100 MHz gain falls by only 0.33 dB while the bandwidth row still passes
(test ``test_low_cutoff_follows_the_bias_resistor``). A row at 100 MHz or above therefore
never sees the low cutoff.

Layout
------

``layout/main_driver.py`` draws the cell with the kit's SG13_dev PCells under
``klayout -zz -r``, from the same design point and with the row order of
``velum.design.abba_row``. The two capacitors lie side by side on top, with the gate resistors
upright beside them. Below them is one diffusion row: dummy, M5P, M5N, M5N, M5P, dummy, with
neighbouring groups sharing their end source strips. The replica sits at the right end of the
row, and a ``ptap1`` strip runs under the whole row. Every port is labelled on metal in the top
cell (``vss``, ``outp`` and ``outn`` on Metal3, ``inp`` and ``inn`` on the Metal5 bottom
plates, ``ibias`` on Metal2).

Wires that carry DC current are sized to the kit's maximum DC current densities at 105 C from
the SG13G2 process specification (table "Maximum Current Densities"): Metal1 1 mA/um, Metal2
to Metal5 2 mA/um, 0.3 mA per contact and 0.4 mA per Via1 or Via2.

===========================  =========  ==========================================
Wire                         Current    Metal and width
===========================  =========  ==========================================
``vss`` bus                  13 mA      Metal3, 6.6 um, over the lower part of the row
``outp`` and ``outn`` buses  6.5 mA     Metal3, 3.4 um each
Source and drain strips      0.36 mA    Metal2 strap of 0.26 um on each Metal1 strip,
                                        11 Via1 along each strip
Drain strip to its bus       0.36 mA    8 Via2
Source strip to ``vss`` bus  0.36 mA    16 Via2
===========================  =========  ==========================================

Results after extraction
------------------------

From ``signoff run signoff/linear_driver.toml`` on the extracted netlist (Magic, ``rc``), at
the five corners of the specification. The rows are stretch rows with ``cell = "main_driver"``.

==================  ====================  ================  ===================
Figure              Limit (stretch)       Worst             Range
==================  ====================  ================  ===================
Gain at 100 MHz     at least 6.9 dB       4.87 dB, slow_lowres  4.87 to 5.43 dB
Bandwidth           at least 6 GHz        9.01 GHz, tt      9.01 to 9.10 GHz
Current per side    at most 7 mA          6.79 mA, fast     6.57 to 6.79 mA
Swing at 1 GHz      none                  0.383 V, slow_lowres  0.383 to 0.408 V
Area                                      3196 um2 (68.0 x 47.0 um)
==================  ====================  ================  ===================

The gain limit of 6.9 dB is the plan's driver line at ``slow_lowres`` (7.2 dB) less a third of
the divider line. It is missed by 2 dB, nearly all of it the coupling divider described above.
Extraction costs 0.3 dB of gain at ``tt`` (5.64 dB on the schematic) and lowers the bandwidth
from 20.9 GHz to 9.0 GHz, through the resistance of the gate wiring and the 66 fF that the
finger straps add to each output. The bandwidth limit of 6 GHz is twice the chain's limit, so
that the stage leaves the chain's bandwidth to the VGA.
