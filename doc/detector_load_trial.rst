Wider detector loads for headroom at low common mode
====================================================

Each slew detector's pfet_01v8_lvt pair (MINP W 30 L 0.35, MINN W 19.5 L
0.52) works into two nfet_01v8_lvt diodes, MDIODEP (W 1.5 L 0.5) and
MDIODEN (W 2 L 0.5), which MSINK and MTURN copy into the comparison
node. The pair's Vsd is TAIL less the diode's Vgs. We tried to widen
that gap by giving the loads a lower Vgs. Each trial that we ran on the
idle bench met it, and every trial made the settle bench's rising
overshoot worse at some corner. Trial E (loads W 3 and 4 at L 0.25, the
drawn gate area) is now in the design, because the boost_idle row is the
specification's and the overshoot rows were missed before it too.

Problem
-------

The boost_idle row fails in one of the 20 samples at fs_hot: sample 4 at
CM 0.25 V fires the falling detector (boost_fired = 2). At fs_hot
nominal and CM 0.25 V, TAIL sits at 0.61 V and MIRP and MIRN at 0.56 to
0.60 V, so the pair has 10 to 45 mV of Vsd and is in triode. MIRP is the
tighter side, because at a 10 mV input the short-L device carries the
larger current, into the narrower diode. At CM 0.5 V the pair has 70 to
200 mV.

The thresholds collapse with the headroom. We read them at fs_hot
nominal on a trial copy of the idle bench that sweeps the input
difference at four common modes:

.. list-table::
   :header-rows: 1

   * - CM (V)
     - 0.2
     - 0.25
     - 0.3
     - 0.5
   * - rising threshold (mV)
     - 124.7
     - 145.3
     - 153.3
     - 164.6
   * - falling threshold (mV)
     - 50.7
     - 85.5
     - 113.7
     - 156.5

Load Vgs against size
---------------------

A shorter L does not lower the Vgs of nfet_01v8_lvt. The threshold of
this device is set by its width (it rises as the finger narrows), and
below L 0.35 it rises with shorter L as well. A diode at 3 uA and fs_hot
reads:

.. list-table::
   :header-rows: 1

   * - W / L (um)
     - Vgs (mV)
   * - 1.5 / 0.5 (MDIODEP as drawn)
     - 598
   * - 1.5 / 0.35
     - 599
   * - 1.5 / 0.25
     - 619
   * - 1.5 / 0.15
     - 627
   * - 3 / 0.5
     - 553
   * - 3 / 1
     - 551
   * - 6 / 0.5
     - 503

A lower Vgs therefore costs width, and with it gate area on MIRP and
MIRN, unless L is cut to 0.25 or 0.35 at the same time.

Trials
------

Each trial scaled a diode and its copy together (MSINK twice MDIODEP on
two fingers, MTURN equal to MDIODEN), so finger widths and every ratio
were kept. The det_n row stayed 96.4 um wide. Trials B and C passed DRC
and LVS (``signoff run signoff/okaslew_core.toml --only drc,lvs``), and
the fault patch for swapped detector lengths still applied. Every figure
is from the extracted core.

.. list-table::
   :header-rows: 1

   * - Trial
     - MDIODEP, MSINK (W)
     - MDIODEN, MTURN (W)
     - L
     - gate area on MIRP (um2)
   * - as drawn
     - 1.5, 3
     - 2, 2
     - 0.5
     - 2.25
   * - A
     - 3, 6
     - 4, 4
     - 0.5
     - 4.5
   * - B
     - 6, 12
     - 8, 8
     - 0.5
     - 9.0
   * - C
     - 6, 12
     - 8, 8
     - 0.35
     - 6.3
   * - D
     - 4.5, 9
     - 6, 6
     - 0.35
     - 4.7
   * - E
     - 3, 6
     - 4, 4
     - 0.25
     - 2.25
   * - H
     - 3, 6
     - 4, 4
     - 0.35
     - 3.15
   * - I
     - 2.25, 4.5
     - 3, 3
     - 0.25
     - 1.69
   * - J
     - 4.5, 9
     - 6, 6
     - 0.25
     - 3.4

Two further trials widened only the MIRP side (MDIODEP 6 and 3 at L
0.35, MDIODEN left at 2). They raised both thresholds at mid-scale (184
and 202 mV for the wider one) and the falling detector no longer fired
within -300 mV at CM 0.3 V and below, so the two sides must be scaled
together.

Thresholds at fs_hot nominal, same trial bench:

.. list-table::
   :header-rows: 1

   * - Trial
     - falling, CM 0.2 / 0.25 / 0.3 / 0.5 (mV)
     - rising, CM 0.25 / 0.5 (mV)
   * - as drawn
     - 50.7 / 85.5 / 113.7 / 156.5
     - 145.3 / 164.6
   * - A
     - 77.7 / 108.2 / 130.5 / 160.5
     - 152.6 / 168.5
   * - B
     - 130.5 / 145.6 / 154.0 / 165.5
     - 161.5 / 171.6
   * - C
     - 134.5 / 148.7 / 156.5 / 166.5
     - 163.0 / 172.8
   * - D
     - 115.5 / 136.4 / 149.3 / 164.6
     - 160.5 / 171.5
   * - E
     - 112.4 / 135.7 / 150.9 / 165.5
     - 162.6 / 171.9
   * - H
     - 92.6 / 119.9 / 138.9 / 162.5
     - 156.8 / 169.6
   * - I
     - 82.9 / 112.8 / 135.2 / 162.6
     - 157.5 / 169.5

With C at fs_hot and CM 0.25 V, TAIL falls to 0.546 V, MIRP to 0.52 V
and MIRN to 0.45 V, so the pair has 23 to 97 mV of Vsd against 10 to 45
mV as drawn. The short-L side is still close to triode. The trials at L
0.25 (E, I) do better on the thresholds than their load Vgs alone would
suggest. We did not find out why.

The idle bench at fs_hot with 20 samples (``signoff sim
signoff/okaslew.toml idle --corner fs_hot``):

.. list-table::
   :header-rows: 1

   * - Trial
     - boost_fired
     - vsw_min over samples (mV)
   * - C
     - 0 in every sample
     - 152.5 to 175.2
   * - D
     - 0 in the 13 samples run
     - falling 143.5 to 172.6
   * - E
     - 0 in every sample
     - 131.5 to 180.9
   * - I
     - 0 in every sample
     - 127.5 to 188.6

The spread grows as the loads get smaller. The falling threshold's sigma
is 9.2 mV with C, 16.2 mV with E and 22.7 mV with I.

C also fired nothing in the 14 tt samples that ran before the run was
stopped, and their thresholds lay between 159.2 and 188.3 mV.

Settle bench
------------

The settle bench at the five corners without samples (``signoff sim
signoff/okaslew.toml settle --corner tt,ss_cold,ss_hot,ff_hot,fs_hot
--samples 0``) is where every trial fails. Overshoot, rising / falling
edge, in mV:

.. list-table::
   :header-rows: 1

   * - Trial
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - fs_hot
   * - as drawn
     - 5.6 / 0.6
     - 21.0 / 0.3
     - 15.3 / 5.3
     - 27.2 / 35.2
     - 5.4 / 122
   * - C
     - 68.5 / 16.3
     - 70.9 / 9.5
     - 88.1 / 18.5
     - 64.3 / 41.1
     - 35.1 / 41.4
   * - D
     - 29.3 / 17.3
     - 78.1 / 6.3
     - 70.1 / 11.2
     - 49.5 / 35.4
     - 18.8 / 41.0
   * - E
     - 22.6 / 0.3
     - 29.2 / 0.3
     - 43.9 / 3.5
     - 11.5 / 12.4
     - 5.7 / 45.5
   * - H
     - 5.4 / 0.8
     - 30.5 / 0.3
     - 49.4 / 2.0
     - 29.9 / 26.2
     - 5.2 / 51.1
   * - I
     - 6.5 / 0.3
     - 43.9 / 0.3
     - 13.3 / 0.3
     - 12.5 / 7.4
     - 6.1 / 61.7
   * - J
     - 35.7 / 0.3
     - 76.7 / 9.6
     - 52.2 / 12.9
     - 19.9 / 33.3
     - 22.2 / 44.9

The other figures of the bench held in every trial. The worst settle_ns
was 105.2 to 110.1 ns at fs_hot (108.0 as drawn) and the lowest slew
46.8 to 47.5 V/us at ss_cold (45.6 as drawn). Every trial removed the
falling step's firing of the rising detector at fs_hot, and the falling
overshoot there fell from 122 mV to 41 to 62 mV.

The rising overshoot at ss_cold is worse in every trial, even in I,
which has less gate area than the drawn loads. In I the rising detector
releases at the same time as the drawn design (15.35 ns after the step),
but OUT climbs 57 mV in the last nanosecond before the release against
40 mV as drawn, and peaks at 0.794 V against 0.771 V. The trials with
more gate area (C, D, J) also release 1 to 2 ns later at every corner.
The release is still timed by the detectors to about a nanosecond (the
overshoot row in the pending list), so any change to the loads moves the
rising overshoot at some corner. The trials were stopped there, and the
remaining checks (idle at the other corners with samples, supply, steps,
wake and wake_step) were not run.

Adopted
-------

Trial E went into the design (commit 39bdb55). CI's run of that commit
on the extracted core meets boost_idle at every corner over 20 samples,
and vsw_min is 124.5 mV at worst (ss_cold). Over 20 samples the settle
bench's overshoot fell from 218.3 to 160.6 mV at worst, the other
detector fires in 2 runs of 100 instead of 11, and the switch-closed
steps no longer fire it. The nominal rising overshoot is larger at tt,
ss_cold and ss_hot (22.6, 29.2 and 43.9 mV), as in the trial. A release
that does not depend on nanosecond timing is still needed for the
overshoot rows, which stay in the pending list.
