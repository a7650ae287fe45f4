Rising detector below 0.12 V of output
======================================

The model bench holds X and OUT and sweeps the input difference with
OUT at eight levels from 40 to 300 mV, to read the rising detector's
threshold where its INN (OUT) sits. At fs_hot on the extracted core
(``signoff sim signoff/okaslew.toml model --corner fs_hot``) the
threshold falls from 162 mV at 0.3 V to 103 mV at 0.15 V and 22 mV at
0.12 V. At 0.10 V it reads -187 mV, and at 0.08 V and below the
detector is already firing at -300 mV, the start of the sweep. At the
other four corners the threshold stays between 142 and 182 mV down to
0.04 V.

The output reaches that region only outside the input range, when the
falling step at fs_hot undershoots to about 40 mV. The rising detector
then fires about 25 ns after the output has passed 0.12 V, with the
input at 0.25 V, and its boost lifts the output back by about 0.38 V
before it releases (the settle bench's falling step at fs_hot, 93.9 ns,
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
fs_hot. Whether the steps_firings row's one firing at fs_hot has the
same cause was not checked. The model carries the effect: each detector's
threshold falls by a logistic in the level of its INN, fitted to the
eight thresholds at each corner. It does not carry the slower firing
there, which leaves the model's falling step at fs_hot 21% faster than
the transistors' (the model_settle row, listed).
