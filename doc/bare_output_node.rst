Boost on a bare output node
===========================

The steps bench holds ten steps at the start of a track phase (switch
closed) and the same ten in the middle of a hold phase: 0.22, 0.35 and
0.5 V, up and down, at both ends of the input range. It ends with a wake
from PD into the open switch with the 2 pF discharged. Settling counts
from the start of the track phase in which the step must hold. With the
boost sized for 2 pF (OUT side 190 and 150 uA, X side 100 and 65 uA),
the folded-cascode first stage and the detector of the note on its
bottom headroom, it reads (schematic,
``signoff sim signoff/okaslew.toml steps --corner tt,ss_cold,ss_hot,ff_hot,fs_hot``):

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns
     - other_firings
     - Overshoot closed (mV)
     - Overshoot in hold (mV)
     - Firings in hold, most of one detector
     - vx_min_v (wake)
   * - tt
     - 125.4
     - 0
     - 0.4
     - 682
     - 5
     - 0.061
   * - ss_cold
     - 167.2
     - 0
     - 114
     - 621
     - 5
     - 0.080
   * - ss_hot
     - 131.4
     - 0
     - 100
     - 619
     - 5
     - 0.098
   * - ff_hot
     - 95.8
     - 0
     - 25
     - 624
     - 3
     - 0.063
   * - fs_hot
     - 167.7
     - 0
     - 63
     - 529
     - 4
     - 0.110

Both rows of the bench are met, and the worst settling is the wake at
every corner. What fails is R16 itself: every step in hold runs 0.53 to
0.68 V past its final value and rings between the two detectors before
it settles in the hold phase, the 0.22 V rise to 0.75 V with the switch
closed overshoots by 114 mV at ss_cold, and the wake pulls X down to
0.06 V (M2 off, R2 and R19). The lowest V(X) of any step other than the
wake is 0.13 V, on a step in hold.

Cause
-----

For the first few nanoseconds of a step Rz isolates Cc (Rz Cc is
7.5 ns) and the switch's on-resistance isolates the 2 pF, so OUT sees
about 0.5 pF and the 190 uA OUT-side source moves it at about 380 V/us.
A 0.5 V error is gone in about 1.3 ns, before the detector can release,
and the overrun is several hundred millivolts. In hold the 2 pF is off
for the whole step.

Trials
------

The slew_boost leaf sees only X and OUT. Three things were tried in it,
none of which is committed:

- The rising OUT-side source fed from a pfet_01v8 follower of X, so that
  its current falls as X rises (class AB around M2). The follower and
  the source need about 2 V above X (each pfet_01v8 of W 1 um needs
  about 1 V of Vsg at 1 uA), so in a trial at tt the source sat nearly
  off with X at idle, X fell to 0.03 V on every rising step and the
  0.22 V rise in hold fired each detector 17 to 18 times.
- OUT-side and X-side magnitudes on the falling edge (OUT sink 1 to 200
  units, X source 1 to 100 units). No pair removed the ringing in hold
  or the turn-back (see the turn-back note).
- A MIM capacitor from the control line to X, to step X by the Rz drop
  at firing and release. It made the turn-back worse in both polarities.

Any sensing through X acts only after Rz Cc, which is far too late on a
bare node. What bounds the overrun for every load is an OUT-side current
that falls with the error itself (VIN - VOUT), and neither boost leaf
has both: slew_boost has no input pin, and the detector's outputs are
logic levels that drive the switch gates. A graded OUT-side source
needs a new net between the detector and slew_boost (or INP into
slew_boost), which is a change to ``okaslew_core`` at the SPICE level.
The case stays open.
