Boost release overshoot
=======================

With the plan's magnitudes (OUT side 190 uA rising and 150 uA falling,
X side 80 uA on both edges) the settle bench met every row but showed
the release fault of the design review at the outer corners: the rising
edge overshot by 59 mV at ss_cold, and the falling edge by 90 mV at
ff_hot and fired its detector twice at ss_cold (schematic,
``signoff sim signoff/okaslew.toml settle``).

Three more runs of that bench at the four corners set the X-side
magnitudes apart. Taking the rising X-side sink down to 60 uA (with the
falling OUT-side sink at 110 uA) made the rising edge worse, 160 mV at
ss_cold and two firings at tt, so the sink went up to 100 uA instead.
A falling X-side source of 50 uA then removed the falling overshoot but
fired twice at tt, and 65 uA fired once. The settle bench in CI's
``signoff run`` on the committed sources (schematic) now reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Overshoot rising (mV)
     - Overshoot falling (mV)
     - Firings falling
   * - tt
     - 0.2
     - 0.1
     - 1
   * - ss_cold
     - 0.3
     - 0.1
     - 2
   * - ss_hot
     - 0.2
     - 0.1
     - 2
   * - ff_hot
     - 0.3
     - 35.0
     - 1

The second firing on the falling edge at the slow corners comes after
the detector has released with the output about 60 mV above its final
value, and the output then turns back up by about 40 mV before the
second firing. The likely reading is that X is still below the level at which
M2 sinks the load current when the X-side source stops. A
fixed X-side current cannot suit the slow and the fast corner at once,
so the case stays open in ``signoff/pending``.
