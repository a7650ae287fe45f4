OTA headroom at the bottom of the input range
=============================================

With a plain NMOS mirror load, the voltage across the input pair at
VIN 0.25 V is VIN + Vsg of the lvt pair minus Vgs of the mirror. It is
smallest with fast PMOS (low Vsg) and slow NMOS (high Vgs), hot. In this
kit's corner names that combination is ``fs``.

The first cut widened the mirror to W 40 (20 fingers, L 1) and M2 with
it, which left 128 mV at tt but 47 mV at ff_hot and 8 mV at fs, 1.62 V,
85 C. There the X-side device was in triode, the falling 0.75 to 0.25 V
step took 457 ns and VOUT sat 31 mV below VIN at 0.25 V. Sizing could not
recover this, because X must idle at M2's Vgs and the X-side device
sees the same shortfall as the diode side.

The first stage was folded. The pair's drains now sit on the sources of
two nfet_01v8 cascodes (SX and SD), which are also the drains of a
wide-swing nfet_01v8 mirror whose gates hang on the diode side's cascode
drain G. Two matched pfet_01v8 fold sources of 8 uA feed G and X from
VDD, and the cascode gate line NCAS comes from a long diode in the bias
block, which holds SX and SD near 0.2 to 0.29 V. X no longer sets the
pair's drain voltage, so it can idle at M2's Vgs.

The loop bench prints the margins at CM 0.25 and 0.75 V. The table is
from ``signoff sim signoff/okaslew.toml loop`` at the five locked
corners on the schematic, with the estimated wire loads. Mirror and
cascode figures are the lower of the two sides, mirror at CM 0.25 V and
cascode at CM 0.75 V, where each is smallest.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair Vsd at 0.25 V (mV)
     - Mirror Vds (mV)
     - Cascode Vds (mV)
     - Tail Vsd at 0.75 V (mV)
   * - tt
     - 430
     - 241
     - 332
     - 712
   * - ss_cold
     - 650
     - 199
     - 438
     - 354
   * - ss_hot
     - 363
     - 287
     - 261
     - 561
   * - ff_hot
     - 248
     - 271
     - 250
     - 1049
   * - fs_hot
     - 165
     - 272
     - 283
     - 782

The mirror (W 8, L 2, four fingers) runs at a gm/Id of 8.7 to 11.7,
above the plan's 8, so that its Vdsat (0.14 to 0.20 V) stays at least
60 mV below its Vds at every corner while the pair keeps 165 mV at
fs_hot. These two figures come from an operating-point trial deck run
through ``signoff sim`` at the five corners, which is not kept. With a
gate area of 16 um2 a device, the mirror's share of the offset stays
near that of the first cut's mirror.
