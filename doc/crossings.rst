Crossings
=========

``make crossings`` runs the crossings outside CI through ``signoff sim``,
so every run starts ngspice as sign-off does (design review, R15). Its
configuration, ``benches/crossings.toml``, includes the project's
sign-off configuration and adds the crossing corners, each of which sets
``short=1`` for the steps deck. One run takes the loop, detector, wake
and wake_step benches and the shortest case of the steps bench (a 0.75
to 0.25 V step in hold, into the bare output node) to every crossing
with no mismatch samples. It prints a table for each bench with every
figure the bench printed, and fails when a run gives no figures or a
required one is missing. The wake_step bench must give wake_step_ns and
wake_step_firings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temp (C)
     - res, cap
   * - ff_hot_1v62
     - ff
     - 1.62
     - 85
     - low
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - fs_cold
     - fs
     - 1.62
     - -40
     - high
   * - sf_cold
     - sf
     - 1.62
     - -40
     - high
   * - sf_hot
     - sf
     - 1.62
     - 85
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
   * - ss_hot_rc_low
     - ss
     - 1.62
     - 85
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 85
     - high
   * - fs_hot_rc_low
     - fs
     - 1.62
     - 85
     - low

Run
---

The tables are from ``make netlist layout model && make crossings
CROSSINGS_JOBS=2`` on the sources of commit 9336e37, which is a208701
with the wake_step bench added to the run. The 45 runs took 1 min 51 s
on two cores. The core is its extracted layout, with the compact drawing
and the power-down keepers. Bias, trim DAC and the detector bench's lone
detector are schematics. Note that signoff labels the rows of this run
"on the schematic" although the core is extracted (``netlist_label`` in
``signoff/pending``).

Loop, detector and wake
-----------------------

Phase margin is the worst over CM 0.25, 0.5 and 0.75 V with the switch
closed, and gain margin the worst over both switch states.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Pair Vsd at 0.25 V (mV)
     - Tail Vsd at 0.75 V (mV)
     - PM (deg)
     - GM (dB)
     - UGF at 0.5 V (MHz)
     - Vsw (mV)
     - Delay (ns)
     - Release (ns)
     - Wake (ns)
   * - ff_hot_1v62
     - 218.1
     - 736
     - 63.1
     - 14.3
     - 12.8
     - 188.9
     - 3.55
     - 2.14
     - 182.2
   * - ff_cold
     - 521.4
     - 846
     - 65.0
     - 13.0
     - 17.2
     - 186.9
     - 3.00
     - 1.96
     - 145.2
   * - fs_cold
     - 441.1
     - 580
     - 73.0
     - 12.6
     - 11.2
     - 180.8
     - 3.46
     - 2.15
     - 220.6
   * - sf_cold
     - 701.9
     - 308
     - 74.2
     - 9.99
     - 15.0
     - 160.2
     - 2.96
     - 2.09
     - 135.3
   * - sf_hot
     - 415.0
     - 516
     - 61.1
     - 13.4
     - 14.0
     - 168.2
     - 3.41
     - 2.18
     - 180.6
   * - ss_cold_rc_low
     - 651.9
     - 353
     - 61.9
     - 13.5
     - 14.7
     - 159.8
     - 3.27
     - 2.21
     - 169.0
   * - ss_hot_rc_low
     - 365.5
     - 560
     - 59.8
     - 14.0
     - 12.3
     - 165.8
     - 3.73
     - 2.28
     - 166.1
   * - ff_hot_rc_high
     - 246.5
     - 1050
     - 71.9
     - 11.8
     - 11.6
     - 192.7
     - 3.58
     - 2.16
     - 182.5
   * - fs_hot_rc_low
     - 168.8
     - 783
     - 61.8
     - 14.9
     - 11.1
     - 183.2
     - 3.77
     - 2.25
     - 185.8

Every wake fires the rising detector once and the falling one never.

Step after a wake and short step
--------------------------------

The wake_step bench steps the input by 0.5 V in each direction 299.3 to
299.4 ns after PD falls. Settling is to 1 mV from the step's arrival,
and firings count the other edge's detector over both steps.

.. list-table::
   :header-rows: 1

   * - Crossing
     - wake_step_ns
     - Rise settle (ns)
     - Fall settle (ns)
     - Firings
     - Overshoot rise (mV)
     - Overshoot fall (mV)
     - X min, rise (V)
     - X min, fall (V)
   * - ff_hot_1v62
     - 72.2
     - 65.2
     - 72.2
     - 0
     - 87.8
     - 58.4
     - 0.435
     - 0.235
   * - ff_cold
     - 66.1
     - 54.0
     - 66.1
     - 0
     - 36.7
     - 91.3
     - 0.517
     - 0.287
   * - fs_cold
     - 117.7
     - 104.6
     - 117.7
     - 0
     - 38.4
     - 93.7
     - 0.540
     - 0.277
   * - sf_cold
     - 79.8
     - 62.2
     - 79.8
     - 0
     - 64.1
     - 98.8
     - 0.498
     - 0.226
   * - sf_hot
     - 74.7
     - 49.3
     - 74.7
     - 0
     - 129.9
     - 58.6
     - 0.419
     - 0.227
   * - ss_cold_rc_low
     - 79.6
     - 67.0
     - 79.6
     - 0
     - 113.6
     - 57.9
     - 0.535
     - 0.333
   * - ss_hot_rc_low
     - 85.3
     - 70.9
     - 85.3
     - 0
     - 151.3
     - 45.0
     - 0.454
     - 0.268
   * - ff_hot_rc_high
     - 95.1
     - 73.0
     - 95.1
     - 0
     - 8.5
     - 101.2
     - 0.436
     - 0.187
   * - fs_hot_rc_low
     - 90.4
     - 80.1
     - 90.4
     - 0
     - 73.2
     - 116.1
     - 0.466
     - 0.272

The short step is the steps deck's first case in hold. The rising
detector never fires on it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Settle (ns)
     - Overshoot (mV)
     - Falling detector firings
     - X min (V)
     - X max (V)
   * - ff_hot_1v62
     - 52.7
     - 139.4
     - 1
     - 0.327
     - 0.633
   * - ff_cold
     - 36.1
     - 79.6
     - 2
     - 0.461
     - 0.716
   * - fs_cold
     - 31.3
     - 127.5
     - 2
     - 0.431
     - 0.751
   * - sf_cold
     - 38.8
     - 102.0
     - 3
     - 0.422
     - 0.700
   * - sf_hot
     - 53.5
     - 103.6
     - 2
     - 0.336
     - 0.621
   * - ss_cold_rc_low
     - 49.1
     - 119.1
     - 2
     - 0.413
     - 0.734
   * - ss_hot_rc_low
     - 63.8
     - 107.4
     - 2
     - 0.359
     - 0.659
   * - ff_hot_rc_high
     - 42.5
     - 118.1
     - 2
     - 0.349
     - 0.647
   * - fs_hot_rc_low
     - 64.3
     - 176.2
     - 1
     - 0.378
     - 0.671

Worst crossings
---------------

- wake_step_ns is 117.7 ns at worst (fs_cold, the falling step), against
  the 200 ns limit, and no crossing fires the other detector.
- The short step settles within 64.3 ns (fs_hot_rc_low), against 200 ns.
- Phase margin is 59.8 deg at worst (ss_hot_rc_low), against 55 deg.
- Gain margin misses its 10 dB limit at sf_cold with 9.99 dB, with the
  switch open at CM 0.75 V. Every other crossing has at least 11.8 dB
  (ff_hot_rc_high), and the closed switch gives at least 15.3 dB
  (fs_cold, CM 0.75 V).
- Vsw stays between 159.8 mV (ss_cold_rc_low) and 192.7 mV
  (ff_hot_rc_high), inside the nominal 150 to 200 mV.
- The short step overshoots by up to 176.2 mV (fs_hot_rc_low) and misses
  the steps_overshoot row's 100 mV at every crossing but ff_cold. That
  is the bare-node case of the design review (R16).
- The step after a wake overshoots by up to 151.3 mV (ss_hot_rc_low,
  rising). No row limits it.
- The input range holds at the bottom with 168.8 mV across the pair
  (fs_hot_rc_low) and at the top with 308 mV across the tail (sf_cold).
- Wake is 220.6 ns at worst (fs_cold), against 1500 ns. Detector delay
  is at most 3.77 ns (fs_hot_rc_low) and release at most 2.28 ns
  (ss_hot_rc_low).

None of the crossings is a row of the configuration.

Not run
-------

- Mismatch samples, at any crossing.
- The steps bench's other cases, switch closed and in hold, and its wake
  into an open switch.
- The settle, idle, supply, trim, model and noise benches.
- The schematic core (``--schematic``).
