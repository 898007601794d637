Design review
=============

This table lists the failing cases found in the plan and how each is covered. The findings R1
to R14 of the plan's first review are not entered yet, which the pending row
``velum:review:table`` tracks.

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
     - not built yet
     - The chain's ``ac`` bench prints the smallest gain step between adjacent codes, listed in
       ``as_printed``, and a binding project row holds it above 0 dB at every corner.
     - The pending row ``linear_driver:spec:gain_top``, until the chain's ``ac`` bench exists
   * - S2
     - Every binding AC row looks at 100 MHz or above, so the area search can shrink the
       coupling capacitors and bias resistors until the high-pass corners approach 100 MHz.
       The bandwidth is measured from the lowered 100 MHz gain and still passes. The main
       driver alone shows it: a 6 um gate resistor moves its corner up more than fourfold while
       its 100 MHz gain barely moves.
     - not built yet for the chain, printed for the main driver
     - The chain's ``ac`` bench prints the lower -3 dB frequency for every code. It is held to
       20 MHz, which three 10 MHz corners give, as a sizer constraint and a binding project
       row. The main driver's own corner is printed as ``main_driver_ac.low_mhz`` with a stretch
       row of 10 MHz.
     - ``test_low_cutoff_follows_the_bias_resistor``; the stretch row ``driver_low_cutoff``;
       the pending row ``linear_driver:spec:bandwidth`` for the chain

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
