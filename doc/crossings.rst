Crossings
=========

``make crossings`` runs the crossings outside CI through ``signoff sim``,
so every run starts ngspice as sign-off does (design review, R15). Its
configuration, ``benches/crossings.toml``, includes the project's
sign-off configuration and adds the crossing corners, each of which sets
``short=1`` for the steps deck. One run takes the loop, detector and
wake benches and the shortest case of the steps bench (a 0.75 to 0.25 V
step in hold, into the bare output node) to every crossing with no
mismatch samples. It prints a table for each bench with every figure
the bench printed, and fails when a run gives no figures or a required
one is missing.

The table is from ``make crossings CROSSINGS_JOBS=3`` on the sources of
commit 72d2b0e. The core is its extracted layout; bias, trim DAC and the
detector bench's lone detector are schematic. The detectors have been
redrawn since (commit cefe6cf, the note on the drawn core), and the
crossings have not been run again on that drawing.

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
     - UGF at 0.5 V (MHz)
     - Vsw (mV)
     - Delay (ns)
     - Release (ns)
     - Wake (ns)
     - Short step settle (ns)
     - Short step overshoot (mV)
   * - ff_hot_1v62
     - ff
     - 1.62
     - 85
     - low
     - 217.9
     - 736
     - 67.9
     - 13.2
     - 188.9
     - 3.55
     - 2.14
     - 380.7
     - 45.8
     - 141.4
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
     - 521.2
     - 846
     - 70.1
     - 18.5
     - 186.9
     - 3.0
     - 1.96
     - 383.4
     - 33.8
     - 88.0
   * - fs_cold
     - fs
     - 1.62
     - -40
     - high
     - 440.8
     - 580
     - 80.3
     - 12.4
     - 180.8
     - 3.46
     - 2.15
     - 589.3
     - 44.6
     - 115.9
   * - sf_cold
     - sf
     - 1.62
     - -40
     - high
     - 701.3
     - 308
     - 79.8
     - 18.5
     - 160.2
     - 2.96
     - 2.09
     - 431.7
     - 58.4
     - 139.9
   * - sf_hot
     - sf
     - 1.62
     - 85
     - low
     - 414.3
     - 516
     - 66.4
     - 14.6
     - 168.2
     - 3.41
     - 2.18
     - 364.2
     - 45.1
     - 116.3
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
     - 651.5
     - 353
     - 68.0
     - 15.4
     - 159.8
     - 3.27
     - 2.21
     - 507.4
     - 41.1
     - 129.3
   * - ss_hot_rc_low
     - ss
     - 1.62
     - 85
     - low
     - 364.9
     - 560
     - 64.8
     - 12.5
     - 165.8
     - 3.73
     - 2.28
     - 437.2
     - 53.8
     - 131.9
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 85
     - high
     - 246.5
     - 1050
     - 78.0
     - 13.0
     - 192.7
     - 3.58
     - 2.16
     - 385.7
     - 45.6
     - 91.3
   * - fs_hot_rc_low
     - fs
     - 1.62
     - 85
     - low
     - 169.1
     - 783
     - 66.2
     - 11.3
     - 183.2
     - 3.77
     - 2.25
     - 461.2
     - 51.4
     - 176.5

Every block works at every crossing. The bottom of the input range
holds with at least 169 mV across the pair (fs hot with res and cap
low), and the top with 308 mV across the tail (sf cold). The phase margin
stays above 64.8 degrees, the thresholds between 160 and 193 mV, and
every wake fires each detector once and settles within 590 ns. The short
step settles within 59 ns of its start but overshoots by 88 to 177 mV and
fires the falling detector twice at sf_cold and ff_hot_rc_high. That is
the bare-node case of the design review (R16), which is open in
``signoff/pending``. None of the crossings is a row of the
configuration.
