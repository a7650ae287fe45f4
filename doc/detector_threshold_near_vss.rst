Rising detector below 0.12 V of output
======================================

The model bench holds X and OUT and sweeps the input difference with
OUT at eight levels from 40 to 300 mV, to read the rising detector's
threshold where its INN (OUT) sits. At fs_hot on the extracted core
with the earlier drawing of the detectors (``signoff sim
signoff/okaslew.toml model --corner fs_hot``, commit 5ed944b) the
threshold falls from 162 mV at 0.3 V to 103 mV at 0.15 V and 22 mV at
0.12 V. At 0.10 V it reads -187 mV, and at 0.08 V and below the
detector is already firing at -300 mV, the start of the sweep. At the
other four corners the threshold stays between 142 and 182 mV down to
0.04 V.

The output reaches that region only outside the input range. With that
drawing the falling step at fs_hot undershot to about 40 mV. The rising detector
then fired about 25 ns after the output had passed 0.12 V, with the
input at 0.25 V, and its boost lifted the output back by about 0.38 V
before it released (the settle bench's falling step at fs_hot, 93.9 ns,
in a run of the settle deck with the detector outputs and X probed).

Cause
-----

The detector's pair is a pfet_01v8_lvt pair on nfet_01v8_lvt loads.
With its INN gate near VSS at fast PMOS and slow NMOS, the INN device's
drain-source voltage is the gap between its gate plus Vsg and the load's
Vgs, which is only tens of millivolts there, so the device is in triode
and the comparison of the two branch currents is lost.

Status
------

Not mended in this release. The settle, wake and idle rows are met at
fs_hot. Whether the steps_firings row's firings at fs_hot have the
same cause was not checked. The model carries the effect: each
detector's threshold falls by a logistic in the level of its INN,
fitted to the eight thresholds at each corner.

With the detectors redrawn on rows of their own (the note on the drawn
core), the model bench on commit cefe6cf's sources fits the knee at
134 mV at fs_hot and finds none above 40 mV at the other four corners
(its fit reads -67 to -100 mV there). The falling step at fs_hot now
undershoots to 67 mV, and the rising detector fires 14 ns later on the
transistors than on the model, which settles that edge 11% sooner;
model_settle is met there. With the earlier drawing the step undershot
to about 40 mV, the detector fired about 25 ns late, and the model
settled that edge 21% sooner, which missed the row.
