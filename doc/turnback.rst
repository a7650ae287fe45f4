Turn-back after the boost releases
==================================

The settle bench prints ``turnback_rise_mv`` and ``turnback_fall_mv``:
the largest move of the output against the direction of its step between
the step's start and the end of its window. The falling 0.5 V step turns
back up by 130 to 150 mV at tt after the detector releases, and the
rising one down by about 60 mV. That recovery, at the first stage's slew
of about 10 V/us, sets the settling time of both edges.

Cause
-----

While a boost runs, its X-side current flows through Rz into Cc, so X
sits I_X Rz away from the Miller node (0.33 V for the 65 uA falling
source, 0.5 V for the 100 uA rising sink). M2's gate holds that offset
when the boost releases. It then drains through Rz into Cc, and the
Miller node drags OUT with it, so the output moves back by a fraction
Cc / (Cc + CL) of the offset, about 140 mV on the falling edge at tt. The
waveforms show X falling from 0.66 to 0.53 V within 5 ns of the falling
release while OUT climbs at about 10 V/us.

Trials
------

Each was run on trial netlists with the 6 uA detector tails through
``signoff sim ... settle`` at tt, ss_cold and ff_hot, where the falling
turn-back read 139.5, 134.4 and 186.8 mV without a change:

- Falling X-side source from 1 to 100 units with the OUT-side sink from
  1 to 200 units: the falling turn-back stayed between 96 and 290 mV,
  and no pair brought it below 100 mV at all three corners.
- A MIM capacitor from DN or DN_B to X (0.03 to 0.3 pF), to step X by
  the Rz offset at release: 141 to 523 mV, worse at tt and ss_cold for
  every size and polarity, because the capacitor adds to the charge held
  on X.

Committed state
---------------

The detector change (6 uA tails, nfet_01v8_lvt mirrors, see the note on
the detector's bottom headroom) moves the turn-back as below (settle
bench, schematic, folded-cascode first stage,
``signoff sim signoff/okaslew.toml settle --corner tt,ss_cold,ss_hot,ff_hot,fs_hot``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise before (mV)
     - Rise after (mV)
     - Fall before (mV)
     - Fall after (mV)
   * - tt
     - 59.4
     - 61.8
     - 130.3
     - 147.6
   * - ss_cold
     - 121.3
     - 160.9
     - 130.6
     - 136.3
   * - ss_hot
     - 116.0
     - 124.8
     - 141.6
     - 142.5
   * - ff_hot
     - 57.7
     - 42.9
     - 178.1
     - 149.1
   * - fs_hot
     - 101.9
     - 104.5
     - 331.9
     - 182.6

Fix
---

The X-side sources now inject at the Miller node, the junction of Rz
and Cc, instead of at X, so no boost current flows through Rz and X
keeps no offset to give back at release. The magnitudes were then swept
again over the five corners (settle bench, schematic, trial netlists):
the rising pair at 220 units into OUT and 80 out of the Miller node,
the falling pair at 90 into the Miller node and 250 out of OUT. With
them the falling edge fires its detector once at every corner and the
slew stays above 44 V/us. The run ``signoff sim signoff/okaslew.toml
settle steps wake loop idle detector supply`` at the five corners
(schematic, no mismatch) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise turn-back (mV)
     - Rise overshoot (mV)
     - Fall turn-back (mV)
     - Fall overshoot (mV)
   * - tt
     - 101.1
     - 1.3
     - 38.9
     - 0.2
   * - ss_cold
     - 123.8
     - 0.6
     - 46.5
     - 0.1
   * - ss_hot
     - 116.4
     - 1.3
     - 72.6
     - 0.2
   * - ff_hot
     - 59.7
     - 5.1
     - 29.4
     - 0.4
   * - fs_hot
     - 98.4
     - 2.0
     - 40.3
     - 0.3

The falling turn-back came down by a factor of 2 to 5. The rising
figure is now a dip rather than an overshoot: the OUT-side source lifts
the bare output to VIN within a few nanoseconds, the detector releases,
and the 2 pF behind the switch pulls the output back by about 100 mV,
which the first stage then recovers in 30 to 40 ns.

On the extracted core the detectors fire and release later, and the
rising edge overshoots by 79 to 146 mV and the falling one by 40 to
182 mV in CI's run of commit 26e732f (see the note on the drawn core).
That case is open in ``signoff/pending``.
