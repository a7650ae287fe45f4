Clamp on the detector's comparison node
=======================================

Each slew detector compares two mirrored currents on its node Z: MPULL
sources twice the INN side's current and MSINK sinks twice the INP
side's, and the inverter MINV1 squares Z. While the detector fires, Z
sits at VDD. To release, it must fall about 1 V to the trip point of
MINV1 (near 0.55 V at ss_cold) on a net current that starts from zero
as the error passes Vsw. We drew a clamp that holds Z near the trip
point while the detector fires, to shorten the release (the design
review's R20). It is not in the design, because it does not help at
every corner, and the runs show why a faster release alone cannot meet
the overshoot rows.

Cause of the late release
-------------------------

We probed the settle deck on the extracted core of f104897 at ss_cold,
with the inner nets and device currents of the rising detector saved,
through ``signoff sim`` with a trial configuration. Times are from the
input step.

- The pair's two currents cross at 10.85 ns, with the error at about
  145 mV.
- The net current out of Z is 1.3 uA 0.9 ns later and about 4 uA after
  2.7 ns. Z carries about 11 fF with the devices on it (read from its
  slope), so it reaches the trip point 3.9 ns after the crossing.
- UP falls 0.6 ns later, at 15.35 ns, with the output 14 mV past the
  input.

Trial
-----

``MCLAMP`` is a pfet_01v8 of W 0.42 um and L 0.15 um with its source on
Z, gate on N1, drain on VSS and body on VDD. While the detector fires,
N1 is low and the device holds Z about one threshold above it. At rest
N1 is high and the device is off, so the idle current does not change.
Near the threshold it conducts a little as N1 falls, which widens the
spread of Vsw over the samples. It was drawn as one line of the
detector's table on ``det_p``, between MINV2P and MINV1P:

.. list-table::
   :header-rows: 1

   * - Check
     - f104897
     - With the clamp
   * - DRC, LVS (``signoff run signoff/okaslew_core.toml --only drc,lvs``)
     - 0 errors, match
     - 0 errors, match
   * - core area
     - 20,711 um2
     - 21,559 um2 (detector rows 96.4 to 101.0 um)
   * - extracted capacitance on Z, rising and falling detector
     - 4.9 and 5.4 fF
     - 5.2 and 5.5 fF
   * - extracted capacitance on N1, rising and falling detector
     - 5.7 and 6.3 fF
     - 7.0 and 7.6 fF
   * - idle_ua at tt
     - 104.51 uA
     - 104.51 uA
   * - vsw_min at ss_cold, 20 samples
     - 123.5 to 161.5 mV
     - 118.5 to 162.5 mV
   * - boost_fired at ss_cold, 20 samples
     - 0
     - 0

Probed on the trial netlist before drawing, the clamp holds Z at 1.16 V
at ss_cold with N1 at 0 V, 0.6 V above the trip point. At ff_hot it
holds Z at 1.2 V with N1 at about 0.2 V, so Z sits at the trip point
there. The pfet's threshold falls from ss_cold to ff_hot while the trip
point of MINV1 rises with VDD, so no single size holds Z just above the
trip point at both ends.

Results
-------

Settle bench on the extracted core, code 32. The trial netlists replace
the core's extracted and schematic netlists in a copy of
``signoff/okaslew.toml``. The clamp's figures are from the extraction of
the drawn clamp. Samples are the 20 fixed seeds of the overshoot and
settle_firings rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Overshoot rise / fall, nominal (mV)
     - Release rise / fall, nominal (ns)
     - Worst overshoot, 20 samples (mV)
     - Samples over 25 mV
     - Samples with an other-edge firing
   * - tt, f104897
     - 5.6 / 0.6
     - 11.49 / 9.38
     - 79.0
     - 10
     - 0
   * - tt, clamp
     - 12.2 / 0.3
     - 10.09 / 8.35
     - 51.0
     - 3
     - 0
   * - ss_cold, f104897
     - 21.0 / 0.3
     - 15.35 / 11.49
     - 161.7
     - 14
     - 0
   * - ss_cold, clamp
     - 24.7 / 0.3
     - 14.45 / 11.29
     - 138.6
     - 10
     - 0
   * - ss_hot, f104897
     - 15.3 / 5.3
     - 13.53 / 11.33
     - 134.0
     - 12
     - 0
   * - ss_hot, clamp
     - 7.2 / 0.3
     - 12.24 / 10.48
     - 189.7
     - 5
     - 0
   * - ff_hot, f104897
     - 27.2 / 35.2
     - 9.14 / 8.50
     - 96.8
     - 17
     - 0
   * - ff_hot, clamp
     - 19.6 / 0.8
     - 7.73 / 7.18
     - 54.1
     - 4
     - 0
   * - fs_hot, f104897
     - 5.4 / 122 (one firing)
     - 11.98 / 16.04
     - 218.3
     - 20
     - 11
   * - fs_hot, clamp
     - 9.4 / 15.2
     - 10.55 / 12.61
     - 214.0
     - 13
     - 3

Settling of the same runs, and the steps and wake_step benches at the
two worst corners:

.. list-table::
   :header-rows: 1

   * - Figure
     - f104897
     - Clamp
   * - settle_ns, nominal (tt, ss_cold, ss_hot, ff_hot, fs_hot)
     - 72.2, 92.6, 100.9, 67.1, 108.0
     - 79.1, 98.0, 108.2, 72.5, 116.8
   * - steps_overshoot_mv (ss_cold, fs_hot)
     - 374.9, 320
     - 318.4, 307.8
   * - steps_firings (ss_cold, fs_hot)
     - 0, 2
     - 0, 0
   * - steps settle_ns (ss_cold, fs_hot)
     - 92.56, 119.2
     - 101.4, 116.8
   * - wake_step_ns (ss_cold, fs_hot)
     - 113, 103.1
     - 94.53, 110.2
   * - wake_step_firings (ss_cold, fs_hot)
     - 0, 0
     - 0, 0

The 20 to 80 % slew moves by at most 1.1 V/us at any corner. The worst
sample at ss_hot rises from 134 to 190 mV, and settling is 5 to 9 ns
longer at every corner, so the clamp was not kept.

What it showed
--------------

The clamp brings the release forward by 0.9 to 1.4 ns on the rising
edge and by 0.2 to 1.3 ns on the falling edge, except for 3.4 ns on the
falling edge at fs_hot. On the trial netlist at ss_cold the rising
detector still releases 3.8 ns after the pair's currents cross, against
the 1 ns that R20 asks for. The net current out of Z still grows from
zero at the pair's transconductance, so the clamp saves only the part
of the swing above 1.16 V.

An earlier release also exposes the sampling switch. While a boost
runs, VOUT leads the sampled node by the OUT-side current across the
switch, from 58 mV halfway through the rising boost to 128 mV at its
release at ss_cold (f104897, with the sampled node probed). When the
boost releases, VOUT falls onto the sampled node within 1 ns, and the
error that the detector sees grows by the same amount. A detector that releases early therefore sees the
error above Vsw again and fires a second time, and that second boost
releases as late as the first. In the worst sample at ss_hot the rising
detector released with the output 82 mV short of the input, the error
then returned to 196 mV, and the second firing carried VOUT 190 mV past
the input. The same drop is most of what the settle bench reads as
rising overshoot: at ss_cold without the clamp, VOUT peaks about 35 mV
above the input while the sampled node is still about 95 mV below it.

A release must therefore land between the overshoot limit past the
input and Vsw less the switch drop. At ss_cold, with Vsw near 150 mV and
a drop of 128 mV, that is a window of about 50 mV, or 1 ns at the
boosted slew. The release time varies by more than that over the
samples (13.0 to 18.2 ns on the rising edge at ss_cold with the drawn
clamp), and a faster detector moves the release out of the window on
the other side. What remains open is a threshold or a hysteresis larger
than the switch drop, or an OUT-side current that has already fallen
when the detector releases.

Other trials
------------

These were run as trial netlists, the extracted core of f104897 with
devices added in both detectors and 1 to 2 fF of estimated wiring on
the nets they add to.

.. list-table::
   :header-rows: 1

   * - Trial
     - Result
   * - clamp as above, before drawing
     - 20 samples: 32.8 (tt), 160.4 (ss_cold), 90.3 (ss_hot), 37.1
       (ff_hot), 176.6 mV (fs_hot, 3 samples with an other-edge firing)
   * - clamp from a pfet_01v8_lvt of L 0.35 um
     - 91.7 mV nominal on the rising edge at fs_hot (a second firing),
       and N1 held at 0.35 to 0.6 V while firing at ff_hot
   * - clamp from an nfet_01v8 diode from Z to N1
     - 24.3 mV nominal on the falling edge at fs_hot, release 0.7 ns
       earlier at ss_cold
   * - MSINK and MPULL doubled (a second device of each in parallel)
     - release unchanged at ss_cold (15.22 ns), 61.6 mV nominal on the
       falling edge at fs_hot
   * - detector tails doubled (MTAIL W 39.96 um)
     - release 3 ns earlier at ss_cold, but idle_ua 119.93 uA at tt
       against the 120 uA row, and 28.3 mV nominal on the falling edge
       at fs_hot
   * - 6 uA added to the tail while the detector fires (a PDET source
       through a pfet switch on FIRE_B)
     - 20 samples: 42.0 (tt), 87.6 (ss_cold), 190.8 mV (fs_hot, 3
       samples with an other-edge firing), and 157.1 mV at ss_hot over
       the 19 samples that ran
   * - 12 uA added to the tail while firing
     - 102.8 (ss_hot) and 70.7 mV (fs_hot) nominal on the rising edge,
       after releases 51 and 125 mV short of the input
   * - clamp with 6 uA added while firing
     - 20 samples: 21.5 (tt), 72.8 (ss_cold), 183.3 (ss_hot), 30.2
       (ff_hot), 117.3 mV (fs_hot), no other-edge firing, but the
       nominal slew fell to 28.7 V/us (tt, falling) and 13.2 V/us
       (ff_hot, rising)

Not run with the clamp: the idle bench at corners other than ss_cold,
the loop, trim, detector, wake and model benches, and the crossings.
