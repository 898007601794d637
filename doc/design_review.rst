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
       driver alone shows it: with a 6 um gate resistor its corner moves from 4.9 MHz to
       27 MHz, the 100 MHz gain falls by only 0.33 dB, and the bandwidth rises.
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
re-sizing described in the chapter Main driver answers all three.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Status
     - Fix
     - Covered by
   * - M1
     - The stage gave 4.87 dB at ``slow_lowres`` after extraction, which left the chain's
       top-code estimate at 13.8 dB against 14 dB.
     - met
     - 216 um a side and a 38 x 38 um capacitor. The extracted stage gives 5.91 dB at
       ``slow_lowres`` and 6.34 dB at ``tt``, 1.04 and 1.02 dB more, for 1737 um2.
     - The stretch row ``driver_gain`` prints the stage gain at every corner. The chain's
       ``gain_top`` row is pending until the chain is built.
   * - M2
     - The 3-sigma offset of 40 samples read near 15 mV on the schematic, because the kit
       draws the channel length once per instance.
     - met
     - Eight finger groups a side. Sign-off gives 8.79 mV on the extracted netlist and
       10.26 mV on the schematic, seeds 1 to 40.
     - The stretch row ``driver_offset`` of the bench ``main_driver_offset``, at most 13 mV
   * - M3
     - The one-finger replica let the current per side range from 6.03 to 7.18 mA over the
       samples.
     - met on the extracted netlist, missed on the schematic
     - A replica of eight 3.375 um fingers at 612 uA. Sign-off gives 6.19 to 6.79 mA
       extracted. The schematic, which draws one length for the whole replica, gives 6.20
       to 6.90 mA.
     - The stretch rows ``driver_current_p_spread`` and ``driver_current_n_spread``, every
       sample within 5 % of 6.5 mA
