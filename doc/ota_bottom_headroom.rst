OTA headroom at the bottom of the input range
=============================================

At VIN 0.25 V the voltage across the input pair is VIN + Vsg of the lvt
pair minus Vgs of the NMOS mirror. It is smallest with fast PMOS (low
Vsg) and slow NMOS (high Vgs), hot. In this kit's corner names that
combination is ``fs``. The plan asks for at least 0.12 V.

The first-cut mirror (nfet_01v8, W 8 L 1) left 69 mV at tt and about
20 mV at ff_hot, in an operating point of the OTA alone with ideal
bias currents (a scratch deck that was not kept). We widened the
mirror to W 40 (20 fingers, L 1) and M2 with it (W 250, 125 fingers),
which put the mirror deeper into weak inversion and lowered its Vgs. The
loop bench now prints (schematic, CI's ``signoff run`` for the locked
corners and ``make crossings`` for the others, pair Vsd at CM 0.25 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair Vsd (mV)
   * - tt
     - 128
   * - ss_hot
     - 127
   * - ff_hot
     - 47
   * - ff, 1.62 V, 85 C
     - 25
   * - fs, 1.62 V, 85 C
     - 8
   * - fs, 1.62 V, -40 C
     - 32

At fs and hot the pair is in triode at the bottom of the range, and the
loop's unity-gain frequency falls from 15 to 7.5 MHz. Sizing alone cannot
recover 0.1 V here, because X idles at M2's Vgs and the pair's X-side
device sees the same shortfall as the diode side. The options are an
lvt mirror with a matching lvt M2, which the specification's device list
does not name for the second stage, or a level shift between X and M2's
gate, which adds a pole inside the loop.
The case stays open in ``signoff/pending``.
