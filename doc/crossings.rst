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
CROSSINGS_JOBS=3`` on commit 39bdb55, in which the detectors'
nfet_01v8_lvt loads (MDIODEP, MDIODEN, MTURN, MSINK) are 3, 4, 4 and
6 um wide at L 0.25 um. The 45 runs took 1 min 18 s on three cores.
The core is its extracted layout, with the compact drawing and the
power-down keepers. Bias, trim DAC and the detector bench's lone
detector are schematics. Note that signoff labels the rows of this run
"on the schematic" although the core is extracted (``netlist_label`` in
``signoff/pending``).

Loop, detector and wake
-----------------------

Phase margin is the worst over CM 0.25, 0.5 and 0.75 V with the switch
closed, and gain margin the worst over both switch states. Vsw, delay
and release come from the detector bench at CM 0.5 V.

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
     - 14.4
     - 12.8
     - 194.9
     - 3.79
     - 2.15
     - 182.7
   * - ff_cold
     - 521.4
     - 846
     - 65.0
     - 13.1
     - 17.2
     - 190.9
     - 3.13
     - 1.91
     - 150.0
   * - fs_cold
     - 441.1
     - 580
     - 73.0
     - 12.7
     - 11.2
     - 187.9
     - 4.00
     - 2.30
     - 218.6
   * - sf_cold
     - 701.9
     - 308
     - 74.2
     - 10.15
     - 15.0
     - 165.0
     - 3.31
     - 2.18
     - 155.5
   * - sf_hot
     - 415.0
     - 516
     - 61.1
     - 13.5
     - 14.0
     - 171.8
     - 3.66
     - 2.22
     - 180.6
   * - ss_cold_rc_low
     - 651.9
     - 353
     - 61.9
     - 13.6
     - 14.7
     - 166.3
     - 3.77
     - 2.39
     - 169.9
   * - ss_hot_rc_low
     - 365.5
     - 560
     - 59.8
     - 14.1
     - 12.3
     - 170.3
     - 4.12
     - 2.38
     - 169.0
   * - ff_hot_rc_high
     - 246.5
     - 1050
     - 71.9
     - 12.0
     - 11.6
     - 196.4
     - 3.69
     - 2.11
     - 182.3
   * - fs_hot_rc_low
     - 168.8
     - 783
     - 61.8
     - 15.0
     - 11.1
     - 189.4
     - 4.21
     - 2.32
     - 186.1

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
     - 67.8
     - 66.5
     - 67.8
     - 0
     - 67.8
     - 59.5
     - 0.430
     - 0.234
   * - ff_cold
     - 70.7
     - 55.4
     - 70.7
     - 0
     - 37.7
     - 92.9
     - 0.517
     - 0.287
   * - fs_cold
     - 119.7
     - 104.7
     - 119.7
     - 0
     - 29.9
     - 94.3
     - 0.534
     - 0.277
   * - sf_cold
     - 84.4
     - 61.8
     - 84.4
     - 0
     - 85.5
     - 98.9
     - 0.489
     - 0.226
   * - sf_hot
     - 79.9
     - 56.6
     - 79.9
     - 0
     - 141.6
     - 59.3
     - 0.412
     - 0.226
   * - ss_cold_rc_low
     - 85.1
     - 68.7
     - 85.1
     - 0
     - 137.0
     - 58.1
     - 0.528
     - 0.332
   * - ss_hot_rc_low
     - 82.2
     - 69.9
     - 82.2
     - 0
     - 123.3
     - 45.9
     - 0.450
     - 0.268
   * - ff_hot_rc_high
     - 99.4
     - 74.7
     - 99.4
     - 0
     - 3.5
     - 102.6
     - 0.436
     - 0.186
   * - fs_hot_rc_low
     - 81.5
     - 81.5
     - 58.3
     - 0
     - 70.5
     - 46.5
     - 0.462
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
     - 52.6
     - 118.9
     - 1
     - 0.347
     - 0.633
   * - ff_cold
     - 36.1
     - 68.4
     - 2
     - 0.468
     - 0.716
   * - fs_cold
     - 31.4
     - 112.0
     - 2
     - 0.451
     - 0.751
   * - sf_cold
     - 38.8
     - 105.1
     - 3
     - 0.402
     - 0.700
   * - sf_hot
     - 53.5
     - 100.8
     - 2
     - 0.327
     - 0.621
   * - ss_cold_rc_low
     - 49.2
     - 117.8
     - 2
     - 0.415
     - 0.734
   * - ss_hot_rc_low
     - 63.9
     - 104.1
     - 2
     - 0.360
     - 0.659
   * - ff_hot_rc_high
     - 42.3
     - 91.4
     - 2
     - 0.357
     - 0.647
   * - fs_hot_rc_low
     - 64.2
     - 166.3
     - 1
     - 0.367
     - 0.671

Worst crossings
---------------

- wake_step_ns is 119.7 ns at worst (fs_cold, the falling step), against
  the 200 ns limit, and no crossing fires the other detector.
- The short step settles within 64.2 ns (fs_hot_rc_low), against 200 ns.
- Phase margin is 59.8 deg at worst (ss_hot_rc_low), against 55 deg.
- Gain margin is 10.15 dB at worst (sf_cold, switch open, CM 0.75 V),
  which meets the 10 dB limit by 0.15 dB. Every other crossing has at
  least 12.0 dB (ff_hot_rc_high), and the closed switch gives at least
  15.5 dB (fs_cold, CM 0.75 V).
- Vsw stays between 165.0 mV (sf_cold) and 196.4 mV (ff_hot_rc_high),
  inside the nominal 150 to 200 mV.
- The short step overshoots by up to 166.3 mV (fs_hot_rc_low) and misses
  the steps_overshoot row's 100 mV at every crossing but ff_cold and
  ff_hot_rc_high. That is the bare-node case of the design review (R16).
- The step after a wake overshoots by up to 141.6 mV (sf_hot, rising).
  No row limits it.
- The input range holds at the bottom with 168.8 mV across the pair
  (fs_hot_rc_low) and at the top with 308 mV across the tail (sf_cold).
- Wake is 218.6 ns at worst (fs_cold), against 1500 ns. Detector delay
  is at most 4.21 ns (fs_hot_rc_low) and release at most 2.39 ns
  (ss_cold_rc_low).

None of the crossings is a row of the configuration.

Against the previous run
------------------------

The previous run was on 9336e37, with the loads 1.5, 2, 2 and 3 um wide
at L 0.5 um. The loop figures other than gain margin, and with them the
input range, are unchanged to the digits shown. The short step settles
within 0.2 ns of before, with the same firings.

- Vsw rose by 3.6 to 7.1 mV at every crossing. Its top, at
  ff_hot_rc_high, is now 3.6 mV under the 200 mV limit.
- Detector delay rose by 0.11 to 0.54 ns, most at fs_cold and
  ss_cold_rc_low. Release moved by -0.05 to +0.18 ns.
- The open-switch gain margin rose by 0.1 to 0.2 dB everywhere, so
  sf_cold went from 9.99 dB, under the limit, to 10.15 dB.
- Wake at sf_cold rose from 135.3 to 155.5 ns. Elsewhere it moved by at
  most 5 ns.
- The short step's overshoot fell at every crossing but sf_cold (102.0
  to 105.1 mV), by up to 27 mV, and ff_hot_rc_high (91.4 mV) now meets
  the 100 mV limit.
- wake_step_ns moved by -8.9 to +5.5 ns. At fs_hot_rc_low the rising
  step is now the slower one (81.5 ns), while before the falling step
  was the slower at every crossing.

Not run
-------

- Mismatch samples, at any crossing.
- The steps bench's other cases, switch closed and in hold, and its wake
  into an open switch.
- The settle, idle, supply, trim, model and noise benches.
- The detector threshold at CM 0.25 and 0.75 V, because the detector
  bench runs at 0.5 V only.
- The schematic core (``--schematic``).
