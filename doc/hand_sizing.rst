Hand sizing
===========

``linear_driver`` is two identical halves of three AC-coupled stages and one shared bias cell.
Each half is a triode-biased cascoded VGA (M1 under the cascode M2, into an ``rsil`` load), a
source follower M3 with its sink M4, and the open-drain main driver M5 of its own chapter. The
VGA inverts and so does the main driver, so ``outp`` follows ``inp``. Each stage is fed through
a ``cap_cmim`` capacitor, and each gate is biased through an ``rppd`` resistor, so each stage
sets its own operating point.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - input
     - Differential input, bottom plates of the VGA's coupling capacitors
   * - ``outp``, ``outn``
     - output
     - Open drains of M5P and M5N, loaded off chip by 50 ohm to ``vdd``
   * - ``gain[2]``, ``gain[1]``, ``gain[0]``
     - input
     - Gain code at 0 V or ``vdd``, code 7 the top code
   * - ``iref``
     - input
     - Reference current of 100 uA, sunk by the block
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V and ground

Bias and gain control
---------------------

``iref`` flows into a diode-connected ``sg13_lv_nmos`` and is mirrored 1:2 into a
``sg13_lv_pmos`` diode. Every bias current is a count of ``sg13_lv_pmos`` units on that diode,
all at L = 0.5 um.

The gain DAC feeds the replica stack M1R and M2R, which is one tenth of a VGA half (two fingers
of each device against twenty). Five DAC units are always on, and the bits switch 1, 2 and 4
more units through ``sg13_lv_pmos`` switches driven by an inverter each. The replica current is
therefore proportional to 5 + code, and M2R's gate, the cascode voltage of both halves, settles
where M1R carries that current at M1's own gate voltage. Each half then carries ten times the
replica current with M1 at the replica's drain voltage, so the code sets M1's depth in triode as
a ratio of currents.

M1's gate voltage comes from the diode M1B at four units, which puts M1 at 0.2 V of
overdrive at ``tt``. M4's gate comes from the diode M4B at four units, and the main driver's
replica takes 47 units, 618 uA at ``tt`` against its design value of 612 uA. M1B and M4B are
single narrow fingers, whose threshold differs from that of the wide fingers they mirror, so
their widths were set in simulation rather than by the width ratio.

Sizing
------

The sizing starts from the main driver, whose gain and input capacitance are fixed in its own
chapter, and works back. Its coupling capacitor in series with its gate loads the follower with
about 1 pF, so the follower's output pole is one of the two poles that set the chain's
bandwidth. The other is the VGA's output node, where the load resistance meets M2's drain,
M3's gate and the load's own capacitance.

- **VGA.** M1 is 64.4 um in 20 fingers of 3.22 um at L = 0.13 um and M2 is 56 um in 20 fingers
  of 2.8 um. The load is 30.7 squares of ``rsil`` 1.5 um wide (46 um long), for 1.95 mA at the
  top code at ``tt``. At the top code at ``slow`` M2 keeps 229 mV above its saturation voltage,
  and M1 lies 40 mV past the edge of triode (section Saturation margins). A narrower cascode
  would lower the VGA node's capacitance, but M2's width sets the THD at code 0 more than any
  other size (section Chain after extraction).
- **Code range.** The top code carries 12/5 of the bottom code's current, and M1's drain
  voltage rises faster than the current near the edge of triode. The gain spans about 9.5 dB
  from code 0 to code 7, so both ``gain_top`` and ``gain_bottom`` hold at every corner with the
  spread of the ``rsil`` load over the corners. Near the top code the replica's cascode voltage
  reaches 0.95 V and the DAC's ``sg13_lv_pmos`` sources lose headroom at ``slow``, and the least
  step between codes is 0.56 dB.
- **Pre-driver.** The follower's gate is biased to ``vdd`` through ``rppd``, which leaves M4 the
  most drain voltage. M3 is 60 um and M4 71 um at 2.31 mA a side at ``tt``. M3's gate-drain
  overlap is the largest single capacitance on the VGA node, so M3 is no wider than the
  follower's own bandwidth needs.
- **Main driver.** The neutralising capacitors of 16.5 x 16.5 um (411 fF at ``tt``) cancel more
  than the Miller term of M5's gate, which the stage bench alone, driven from 50 ohm, shows as
  a gate capacitance of -147 fF (``velum-sizer main-driver``). In the chain the follower's
  output and the wiring of both nodes take it back to a flat response, with at most 0.02 dB of
  peaking on the assembled chain.
- **Coupling.** The VGA's input capacitors are 40 x 40 um and the follower's 30 x 30 um. With
  the main driver's own, they put the lower -3 dB frequency at 6 to 9 MHz.
- **Supply.** At the top code at ``fast`` the chain draws 23.6 mA on the schematic, of which the
  two 50 ohm loads take 13.3 mA.

Stage gains
-----------

``velum-sizer stages designs/linear_driver.toml --corners tt slow fast slow_lowres fast_highres``
runs the project's ``chain_stages`` bench on the schematic. The table below is its output on
commit 4b0e926, at the top code. Each figure is the gain at 100 MHz and, in
parentheses, its fall at 3 GHz, in dB.

.. list-table::
   :header-rows: 1

   * - Stage
     - ``tt``
     - ``slow``
     - ``fast``
     - ``slow_lowres``
     - ``fast_highres``
   * - Input coupling
     - -0.40 (0.01)
     - -0.36 (0.02)
     - -0.45 (0.01)
     - -0.35 (0.01)
     - -0.46 (0.02)
   * - VGA
     - 12.39 (-0.72)
     - 13.63 (-1.41)
     - 11.17 (-0.39)
     - 11.48 (-0.73)
     - 13.42 (-0.83)
   * - Coupling to the follower
     - -0.25 (-0.04)
     - -0.22 (-0.04)
     - -0.29 (-0.04)
     - -0.22 (-0.03)
     - -0.29 (-0.04)
   * - Follower
     - -1.66 (-0.96)
     - -1.72 (-1.06)
     - -1.62 (-0.88)
     - -1.72 (-1.06)
     - -1.61 (-0.88)
   * - Main driver's coupling
     - -1.91 (0.04)
     - -1.63 (0.03)
     - -2.23 (0.05)
     - -1.63 (0.03)
     - -2.23 (0.04)
   * - Main driver
     - 8.48 (-0.16)
     - 7.66 (-0.16)
     - 9.08 (-0.16)
     - 7.66 (-0.16)
     - 9.08 (-0.16)
   * - Chain
     - 16.64 (-1.82)
     - 17.36 (-2.61)
     - 15.65 (-1.41)
     - 15.22 (-1.93)
     - 17.91 (-1.85)

The VGA node dominates the fall at ``slow``, where ``rsil`` is highest. The corner screen
(chapter Equations, section Corner screen) underestimates this VGA's top-code gain by 2.6 dB
at ``tt`` for the VGA as first sized (M1 at 0.15 V of overdrive, ``tests/cases/vga_hand_sizing.toml``)
and rejects it at ``fast`` for ``gain_top``, a listed miss (``test_screen_accepts_the_hand_sizing``,
strict xfail).

Gain by code
------------

The table is written by ``velum-sizer chain-table`` from the ``ac`` and ``dc`` runs of
``signoff run signoff/linear_driver.toml`` on the schematic. Gains are in dB at 100 MHz, the
bandwidth is the least over the codes and the supply current the greatest. The gain rises with
the code at every corner.

.. include:: chain_table.rst

Distortion and offset
---------------------

The ``thd`` bench drives each code at 1 GHz with the level that its AC gain at 1 GHz gives
for 0.41 V pp out, corrects the level up to three times until the swing lies between 0.40 and
0.42 V, and caps the top code's drive at 80 mV pp. ``python -m velum.measure thd`` then takes
harmonics 2 to 9 over the last 4 periods. The table gives THD in percent on the schematic, from
``signoff run signoff/linear_driver.toml`` in ``.ci/run`` on a clean clone of commit 81b01e4.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - ``tt``
     - 1.31
     - 0.63
     - 0.20
     - 0.11
     - 0.22
     - 0.25
     - 0.22
     - 0.21
   * - ``slow``
     - 1.13
     - 0.57
     - 0.21
     - 0.09
     - 0.17
     - 0.22
     - 0.22
     - 0.23
   * - ``fast``
     - 1.57
     - 0.75
     - 0.24
     - 0.12
     - 0.25
     - 0.28
     - 0.25
     - 0.22
   * - ``slow_lowres``
     - 1.49
     - 0.72
     - 0.24
     - 0.14
     - 0.25
     - 0.28
     - 0.26
     - 0.24
   * - ``fast_highres``
     - 1.17
     - 0.57
     - 0.20
     - 0.08
     - 0.18
     - 0.22
     - 0.20
     - 0.19

The worst code is code 0 at every corner, where the chain takes the largest input, and the worst
corner is ``fast`` at 1.57 % against 2 %. Slow transistors at 0 C with bcs ``rsil``, which no
corner holds, fail the limit at code 0. The swing lies between 0.406 and 0.417 V at every code
and corner in the same run. Before the VGA was resized (M1 at 0.15 V of overdrive), code 0 missed
at every corner, with 3.54 % at ``fast`` in the run of commit d258d8e.

Distortion by stage
-------------------

``velum-sizer thd-stages`` runs one transient a code at the level that the 1 GHz gain gives,
without the ``thd`` bench's corrections, and takes the differential third harmonic at the
chain's input and at the outputs of the VGA, the pre-driver and the main driver. The third
harmonic is signed against the cube of the fundamental's phase, positive where a stage expands
the peaks, so the shares of the stages add. The first table gives code 0 at each corner for the
VGA as first sized (M1 at 0.15 V of overdrive), from one run on commit eefffe4. The output lands
at 0.45 to 0.46 V pp there, above the ``thd`` bench's window, so each figure is about 1.25 times
what it is at 0.41 V.

.. list-table:: Third harmonic at code 0, share of each stage in percent
   :header-rows: 1

   * - Corner
     - In, mV pp
     - VGA
     - Pre-driver
     - Main driver
     - Output THD
   * - ``tt``
     - 285
     - 3.48
     - -0.32
     - 0.24
     - 3.41
   * - ``slow``
     - 261
     - 2.88
     - -0.28
     - 0.20
     - 2.82
   * - ``fast``
     - 327
     - 4.29
     - -0.37
     - 0.24
     - 4.16
   * - ``slow_lowres``
     - 320
     - 3.82
     - -0.37
     - 0.26
     - 3.74
   * - ``fast_highres``
     - 263
     - 3.17
     - -0.27
     - 0.19
     - 3.08

The budget of design review finding R4 gave the VGA 0.8 %, the pre-driver 0.3 % and the main
driver 0.5 % at the bottom code at ``slow_lowres``. The pre-driver and the main driver stay
inside their lines, and the pre-driver's share has the opposite sign, so it cancels part of the
rest. The VGA takes 4.8 times its line. Its third harmonic expands at code 0, where M1 carries
the least current, and compresses at code 7 (-0.13 to -0.17 % at every corner in the same run),
so the square-law picture of a compressing triode stage does not hold at the bottom code.

At code 0 M1 sits deep in triode with the least current, so M2 is weak against M1's channel
conductance and the gate swing is large against M1's overdrive. Over the designs tried, the
product of code 0's THD and the square of its linear gain stayed nearly constant for a given M1
overdrive and ratio of M1's conductance to M2's transconductance, and fell from about 5.7 to
about 3.5 at ``fast`` when M1 went to 0.2 V of overdrive with narrower fingers (3.12 um) and M2
to 30 fingers. The ``rsil`` spread keeps code 0's gain at ``fast`` about 2 dB below its worst
corner for ``gain_bottom``, so a lower THD at ``fast`` costs margin on ``gain_bottom``. A wider M2
costs about 0.6 GHz of bandwidth for each doubling, and M3 went from 16 to 10 fingers to win back
the VGA node's bandwidth. The second table is the resized chain, from one run on commit 4b0e926,
where the output lands at 0.42 to 0.43 V pp.

.. list-table:: Third harmonic at code 0 after resizing, share of each stage in percent
   :header-rows: 1

   * - Corner
     - In, mV pp
     - VGA
     - Pre-driver
     - Main driver
     - Output THD
   * - ``tt``
     - 247
     - 1.432
     - -0.158
     - 0.100
     - 1.389
   * - ``slow``
     - 229
     - 1.252
     - -0.148
     - 0.077
     - 1.197
   * - ``fast``
     - 280
     - 1.739
     - -0.180
     - 0.099
     - 1.667
   * - ``slow_lowres``
     - 282
     - 1.639
     - -0.193
     - 0.113
     - 1.582
   * - ``fast_highres``
     - 223
     - 1.291
     - -0.135
     - 0.066
     - 1.231

The VGA still takes about twice its line of R4, and the row holds because the pre-driver's share
cancels part of it and the output lands close to 0.41 V. More margin needs the VGA's gain to
track the load, for example through an ``rsil`` resistor in series with the M1B diode, so that
M1's overdrive follows the load's sheet resistance and the 2 dB spread of code 0's gain
closes. That change is not simulated.

The ``offset`` bench runs an operating point at each code for each of 40 mismatch samples at
``tt``. Sign-off's 3-sigma statistic takes one value a sample, so the bench prints the offset
of the code with the largest magnitude, with its sign. In the first sample the codes differ by
about 1 nV, because the coupling capacitors block every offset ahead of the main driver. The 3-sigma
interval about the mean is -11.7 to 8.5 mV against 20 mV in the same run.

Noise and common-mode rejection
-------------------------------

The ``noise`` bench integrates the differential output noise at the top code over 10 MHz to
10 GHz, with the 50 ohm sources and loads noisy as well as the chain. The ``cmrr`` bench runs each
code twice, with differential drive and with both sources in phase, and takes the least ratio of
the differential gain to the common-mode gain over 100 MHz to 3 GHz. Both are stretch rows.

.. list-table:: Stretch rows on the schematic, from the run of commit 81b01e4
   :header-rows: 1

   * - Row
     - Over the corners and codes
     - Limit
   * - ``noise``
     - 0.87 to 1.09 mV rms, 0.97 mV at ``tt``
     - none
   * - ``cmrr``
     - 0.92 to 1.92 dB
     - at least 20 dB, missed
   * - ``peaking``
     - 0.002 to 0.012 dB
     - at most 1 dB

``cmrr`` stays near 0 dB because each half amplifies its own input whatever the other does, as
design review finding R11 expects.

Saturation margins
------------------

The ``margins`` bench runs one operating point at code 0 and one at code 7 and prints, for every
device of the bias cell except the gain-code inverters, for M1 and M2 of one VGA half, for M4 of one
pre-driver half and for the main driver's replica M5R, the drain-source voltage (source-drain for
``sg13_lv_pmos``), the PSP model's saturation voltage ``vdss`` and their difference.
``velum-sizer margins`` prints them by corner, least margin first, and marks each current source,
cascode or diode below zero. The gain-code switches, M1 and its replica M1R are meant to be in
triode, so their margin is printed with that mark and not judged, and a switched DAC unit whose
bit is clear is marked off.

The table gives the margin in mV at the two limiting corners, from
``velum-sizer margins designs/linear_driver.toml --corners tt slow fast slow_lowres fast_highres``
on commit 611cddd. The last two columns are the same design point with M2 at 20 fingers and a
53.6 um load, the VGA that the chain is moving to, from the operating points of the
``bias-options`` run below (its first variant). The bias cell holds no resistor, so
``slow_lowres`` and ``fast_highres`` repeat the bias figures of ``slow`` and ``fast``.

.. list-table:: vds - vdsat in mV on the schematic
   :header-rows: 1

   * - Device
     - Role
     - ``slow``, 0
     - ``slow``, 7
     - ``fast``, 0
     - ``fast``, 7
     - M2 at 20, ``slow``, 7
     - M2 at 20, ``fast``, 7
   * - MPBASE, five base units
     - source
     - +332
     - +3
     - +431
     - +75
     - -14
     - +52
   * - MPDAC0, bit 0
     - source
     - off
     - -23
     - off
     - +55
     - -39
     - +34
   * - MPDAC1, bit 1
     - source
     - off
     - -47
     - off
     - +37
     - -61
     - +16
   * - MPDAC2, bit 2
     - source
     - off
     - -86
     - off
     - +3
     - -98
     - -15
   * - M2
     - cascode
     - +642
     - +87
     - +765
     - +273
     - +169
     - +318
   * - M1
     - triode
     - -154
     - +54
     - -147
     - +97
     - +37
     - +83
   * - Least of the others
     -
     - +276 (M4)
     - +276 (M4)
     - +249 (MNREF)
     - +249 (MNREF)
     - +276 (M4)
     - +249 (MNREF)
   * - ``vcas``, V
     -
     - 0.623
     - 0.953
     - 0.562
     - 0.917
     - 0.970
     - 0.940

At ``slow``, code 7, the replica puts ``vcas`` at 0.95 V, which leaves the base units 0.247 V
against 0.244 V of saturation voltage, and each switched unit less by its switch's drop (26 to 90
mV). The replica then carries 168.7 uA, where twelve units at code 0's drain voltage would carry
191 uA. ``vcas`` at the top code is M1's drain voltage plus M2's gate-source voltage in the VGA
itself (0.253 V and 0.717 V at ``slow`` with M2 at 20 fingers), both set by the VGA's operating
point at that code. No sizing of the replica in ``[bias]`` can lower it without lowering the VGA's
current, and ``replica_ratio`` only scales the replica and the DAC together.

The options were compared with
``velum-sizer bias-options designs/bias.options.toml --workers 2`` on commit 611cddd, each a change
to ``[bias]`` on the VGA with M2 at 20 fingers. The margins are at ``slow``, code 7, the supply is
the most over every corner and code (``fast``, code 7, in every row), and the gains are at 100 MHz
on the chain's schematic as of that commit, whose main driver has no cross-coupled capacitors, so
the rows are compared with each other. The area is the summed device footprint of the bias cell.

.. list-table:: Variants of the bias cell
   :header-rows: 1

   * - Variant
     - DAC, mV
     - M2, mV
     - Supply, mA
     - Least step ``slow_lowres``, dB
     - Least step ``fast_highres``, dB
     - Code 7 at ``slow_lowres``, dB
     - Bias area, um2
   * - as committed
     - -98
     - +169
     - 23.46
     - 0.53
     - 0.67
     - 13.87
     - 310
   * - units 2 wide
     - -77
     - +129
     - 24.09
     - 0.52
     - 0.70
     - 14.26
     - 531
   * - units 3 wide
     - -69
     - +110
     - 24.41
     - 0.52
     - 0.71
     - 14.43
     - 752
   * - L = 0.75 um
     - -119
     - +191
     - 22.73
     - 0.50
     - 0.59
     - 13.62
     - 381
   * - L = 0.2 um
     - -41
     - +169
     - 25.10
     - 0.72
     - 0.88
     - 14.02
     - 226
   * - switches 4 wide
     - -62
     - +138
     - 23.49
     - 0.46
     - 0.65
     - 14.08
     - 336
   * - units 2, switches 4 wide
     - -42
     - +97
     - 24.12
     - 0.49
     - 0.67
     - 14.45
     - 557
   * - L = 0.2 um, switches 4 wide
     - +4
     - +143
     - 25.13
     - 0.66
     - 0.81
     - 14.23
     - 252
   * - the same, 43 feed units, M4B 2.2 um
     - +4
     - +143
     - 23.65
     - 0.66
     - 0.81
     - 13.95
     - 244

Wider units at the same current lower the saturation voltage, but the current they then deliver
raises ``vcas`` with it, so three times the width still leaves -69 mV. They also lower the PMOS
reference's gate voltage, which raises the drain voltage of the NMOS mirror that feeds it and,
through its output conductance, every bias current (the driver's feed by 3.1 % at ``tt`` at twice
the width), so the supply rises by 0.63 mA at twice and 0.95 mA at three times the width. A shorter
unit moves every current the same way and more at ``fast`` than at ``tt``: at L = 0.2 um the
driver's feed is 6.9 % high at ``tt`` and 9.6 % at ``fast``, from the operating points of the same
run. With the feed cut to 43 units and M4B
widened to 2.2 um the DAC holds +4 mV for 0.19 mA more, but the driver's feed is then 1.9 % low at
``tt`` and 3.0 % low at ``slow``, and code 0 at ``fast_highres`` gains 0.29 dB toward the
``gain_bottom`` limit. Wider switches remove most of the switches' drop, but the current they
let through raises ``vcas``, so at four times the width the bit-2 units gain 36 mV and the base
units lose 25 mV. The cascode M2 keeps at least 97 mV in every variant.

No variant reaches saturation with no more supply current. With every DAC unit saturated the least
step rises by only 0.13 dB at ``slow_lowres`` and 0.14 dB at ``fast_highres``, so the small step
from code 6 to 7 is set mostly by the VGA, whose M1 is out of triode at the top code (+37 mV at
``slow``, +83 mV at ``fast``). ``[bias]`` is left as committed.

At the design point of this chapter, from
``velum-sizer margins designs/linear_driver.toml --corners tt slow fast slow_lowres fast_highres``
on commit b4953aa, the DAC still leaves saturation at the top code, by up to 91 mV at ``slow``.

.. list-table:: vds - vdsat in mV at the design point, schematic
   :header-rows: 1

   * - Device
     - ``slow``, 0
     - ``slow``, 7
     - ``fast``, 0
     - ``fast``, 7
   * - MPBASE
     - +310
     - -2
     - +409
     - +69
   * - MPDAC0
     - off
     - -29
     - off
     - +49
   * - MPDAC1
     - off
     - -52
     - off
     - +31
   * - MPDAC2
     - off
     - -91
     - off
     - -3
   * - M2
     - +704
     - +229
     - +804
     - +368
   * - M1 (triode)
     - -155
     - +40
     - -149
     - +80
   * - Least of the other sources and diodes
     - +276 (M4)
     - +276 (M4)
     - +249 (MNREF)
     - +249 (MNREF)

The trimmed variant above (L = 0.2 um, switches four times wider, 43 feed units, M4B 2.2 um)
was run on this design point as well, with an exploratory script that is not kept. It costs
0.2 mA at ``fast`` and lifts the least step from 0.56 to 0.68 dB, but code 0 at ``fast_highres``
rises from 5.23 to 5.57 dB on the search's netlist (5.98 dB on the schematic), past the chain
check's 0.5 dB target for ``gain_bottom``. Winning that back needs a shorter load, which costs
bandwidth, the row with the least margin. The DAC is therefore left out of saturation at the top
code, and ``gain_step`` keeps 0.56 dB at ``slow_lowres``.

Chain after extraction
----------------------

Every binding row holds after extraction, so the design point is judged on the chain that
layout will give, not on its schematic. ``velum-sizer chain-check`` runs the ``ac``, ``dc`` and
``thd`` benches at every corner on three netlists: the schematic, the schematic with the wiring
estimate of every cell (the netlist that the search sees), and the chain assembled from the
extraction of ``main_driver`` by ``signoff extract`` and the schematic of the other cells with
their wiring estimate. It prints each row at its worst corner and code on each netlist, and it
fails a design point whose assembled chain misses one of the targets below or whose schematic
misses a limit, since sign-off holds the schematic to every row until the top cell has a layout.

.. list-table:: Margin that the design point keeps on the assembled chain
   :header-rows: 1

   * - Row
     - Target
   * - ``bandwidth``
     - 0.3 GHz (10 %), at least 3.3 GHz
   * - ``gain_top`` and ``gain_bottom``
     - 0.5 dB
   * - ``supply``
     - 0.5 mA
   * - ``thd``
     - at most 1.8 %
   * - ``thd_swing``, ``gain_step`` and ``low_cutoff``
     - the limit itself

The design point before the neutralising capacitors (commit 219aab9) fails ``bandwidth`` by
0.92 GHz on the assembled chain, run with the extraction of that commit's drawing.

.. include:: chain_check_before.rst

The design point of this chapter meets every target. Its tables give the peaking of every
corner, at most 0.017 dB on the assembled chain, and THD at code 0, 1.42 % at ``fast`` and
1.46 % at ``slow_lowres``. Bandwidth keeps the least margin over its target, 0.03 GHz at
``slow``, code 7. On the schematic the neutralisers meet no wiring and peak up to 0.83 dB at
``slow_lowres``, and the harmonics at 2 and 3 GHz pass with less loss, so its THD at code 0
(1.88 % at ``slow_lowres``) is higher than the assembled chain's.

.. include:: chain_check.rst

The point was found in four steps, each judged with the chain check. The review's point (14 x 14 um
neutralisers, M2 at 20 fingers of 2.5 um, a 53.6 um load) gave 3.02 GHz on the assembled chain.
Larger neutralisers, 17 x 17 um, with M2 at 2 um a finger and a 50 um load, gave 3.40 GHz and met
every target on the assembled chain, but the schematic's THD at code 0 reached 2.20 % at
``slow_lowres``, past its limit. THD at code 0 comes from the VGA, and a wider cascode lowers it
most, so M2 went to 2.8 um a finger with a 46 um load, 16.5 x 16.5 um neutralisers, M1 at 3.22 um
a finger and DAC units of 3.9 um. With 15 x 15 um neutralisers on the VGA of the second step,
``gain_top`` missed its target and the schematic's ``thd`` its limit. The search from the last
point (chapter Search) found no smaller point that keeps its guard bands.

