Boost tapered by the detector's own current
===========================================

The boost's release depends on how fast each detector's slow nodes
move, so a few femtofarads of wiring decide the overshoot (the design
review's R20). One way to bound it by the circuit is to let the boost
currents follow the detector pair's steered current, so that they fade
as the error falls, whatever the comparator's delay. This was drawn as a
schematic on its own branch of the sources and simulated, but it is not
in the design.

The trial added an analog output DIFF to each detector: 5 times its INN
current (a copy of PM) less 2 times its INP current (a copy of MIRP),
into a small nfet diode that FIRE_B holds low at rest, and a 1 uA
hysteresis into the comparison node while FIRE is high. The boost's
drain switches became throttles: the X-side sink on the rising edge and
the OUT-side sink on the falling edge are driven from DIFF, and the
OUT-side source on the rising edge and the X-side source on the falling
edge from a pfet diode fed by a copy of DIFF, with the bias-line banks
left as the current limits. On the rising edge the X side is driven
from DIFF directly and the OUT side through the second mirror, so the X
side always releases first.

Figures are from ``signoff sim --schematic`` with 15 fF added to every
inner net of the detector and to DIFF and the throttle gates (30 fF on
the tail), a stand-in for a drawing with short nets:

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - settle bench, nominal, five corners
     - overshoot at most 22.9 mV (ff_hot), no other-edge firing
   * - settle bench, 20 samples
     - overshoot up to 192 mV (ff_hot falling edge), one firing at
       ff_hot and one at fs_hot
   * - 20 to 80 % slew, nominal
     - 35.7 V/us falling at ss_cold, below the stretch row's 40 V/us
   * - 20 to 80 % slew, 20 samples
     - down to 5.7 V/us in single samples at ss_cold and fs_hot
   * - steps bench, hold phase
     - overshoot 224 to 307 mV
   * - steps bench, wake into an open switch
     - 265 ns at ss_cold

The taper had to run below Vsw to keep the slew. Tapering to zero
exactly at Vsw left the last part of the edge to the unboosted stage
(37 and 20 V/us at tt, 20 and 8 V/us at ss_cold), and a taper that
lasts past Vsw makes the boost's strength depend on the pair's
mismatch, which the samples show. On the bare output node the OUT-side
source moves OUT by 0.5 V in about a nanosecond, faster than any mirror
path can follow, so the hold-phase steps need a limit that senses OUT
itself (a clamp driven by a follower of VIN, for example) rather than a
faster detector.

The compact drawing of the core brought the plain design most of the
way instead: with the detectors' slow nets at 4 to 7 fF, the settle
bench's nominal overshoot fell from 133 (tt), 140 (ss_cold) and 182 mV
(fs_hot) to the figures in the datasheet.
