Gain margin with the switch open
================================

In the hold phase the 2 pF sits behind the open switch and OUT carries
only the core's own capacitance. The loop bench with the switch open
(loop gain by Tian's method, boost idle, CM 0.25, 0.5 and 0.75 V) gave
7.4 to 7.8 dB of gain margin at ss_cold and 8.8 to 9.4 dB at tt on the
extracted core, against 14 to 17 dB with the switch closed. Rz of
5 kOhm put the compensation zero far enough out that the loop gain
flattened above it while the core's inner poles turned the phase past
-180 degrees.

Trials on the extracted core (sources of commit 547b806, Rz's length
changed in both the schematic and the extracted netlist, loop bench
through ``signoff sim`` at tt, ss_cold and ff_hot; worst of both switch
states and the three common modes):

.. list-table::
   :header-rows: 1

   * - Change
     - Gain margin, worst (dB)
     - Phase margin, worst (deg)
   * - none (Rz L 20 um)
     - 7.4 (ss_cold)
     - 66.9 (ff_hot)
   * - 250 fF MIM on OUT
     - 7.6 (ss_cold)
     - 65.0 (ff_hot)
   * - 500 fF MIM on OUT
     - 8.2 (ss_cold)
     - 63.1 (ff_hot)
   * - Rz L 14 um
     - 11.0 (ss_cold)
     - 61.4 (ff_hot)
   * - Rz L 13 um
     - 11.7 (ss_cold)
     - 60.4 (ff_hot)
   * - Rz L 12 um
     - 12.4 (ss_cold)
     - 59.4 (ff_hot)
   * - Rz L 10 um
     - 14.0 (ss_cold)
     - 57.3 (ff_hot)

A capacitor on OUT barely helps, so Rz is now 13 um long (about
3.3 kOhm), which keeps the phase margin near the plan's 60 degrees at
ff_hot and the gain margin above 10 dB in both switch states.
