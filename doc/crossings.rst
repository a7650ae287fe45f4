Crossings
=========

``make crossings`` runs the crossings outside CI through ``signoff sim``,
so every run starts ngspice as sign-off does (design review of the plan,
R15). Its configuration, ``benches/crossings.toml``, includes the
project's sign-off configuration and adds the crossing corners, each of
which sets ``short=1`` for the steps deck. One run takes the loop,
detector and wake benches, and the shortest case of the steps bench once
its deck is in the tree, to every crossing with no mismatch samples. It
prints a table for each bench with every figure the bench printed, and
fails when a figure is missing at any crossing. The table below is
older. It came from the loop bench alone, run in plain ngspice with a
model header of its own and without sign-off's start-up file, so its
gain-dependent figures are not comparable with a run through sign-off.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temp (C)
     - res, cap
     - Pair Vsd at 0.25 V (mV)
     - Tail Vsd at 0.75 V (mV)
     - PM (deg)
     - UGF (MHz)
   * - fs_hot_low
     - fs
     - 1.62
     - 85
     - high
     - 8.2
     - 770
     - 84.9
     - 7.5
   * - fs_hot_high
     - fs
     - 1.98
     - 85
     - high
     - 10.9
     - 1086
     - 84.3
     - 8.6
   * - sf_hot_low
     - sf
     - 1.62
     - 85
     - low
     - 197.7
     - 514
     - 75.2
     - 14.2
   * - fs_cold_low
     - fs
     - 1.62
     - -40
     - high
     - 31.9
     - 572
     - 83.2
     - 7.7
   * - sf_cold_low
     - sf
     - 1.62
     - -40
     - high
     - 311.8
     - 311
     - 87.0
     - 12.3
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - low
     - 24.6
     - 726
     - 76.6
     - 11.8
   * - ff_cold_high
     - ff
     - 1.98
     - -40
     - low
     - 128.3
     - 842
     - 76.9
     - 12.6
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 85
     - high
     - 43.6
     - 1042
     - 87.0
     - 11.3
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
     - 234.3
     - 354
     - 73.6
     - 11.1
   * - ss_hot_rc_low
     - ss
     - 1.62
     - 85
     - low
     - 125.0
     - 555
     - 73.0
     - 11.7

The top of the input range holds everywhere, with at least 310 mV
across the tail. The bottom fails the plan's 0.12 V at every fs crossing
and at ff hot, and is listed in ``signoff/pending``. The phase margin
stays above 73 degrees. The ss crossings with res and cap low first
stopped on a model check, which is the note on the power-down pull-up.

Only the loop bench runs here. Settle, wake and the detector at these
crossings have not been run.
