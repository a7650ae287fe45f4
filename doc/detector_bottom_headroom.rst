Detector tails and bottom headroom
==================================

The detector's tail went from 8 to 6 uA (MTAIL from 8 to 6 fingers of
the PDET diode) to pay for the fold sources of the first stage. Vsw
stayed in range without a change to the pair (151.5 to 184.4 mV over
the five corners), but the idle bench then fired at a 10 mV input in 14
of 20 samples at fs_hot, all at the 0.25 V common mode, and the settle
bench's falling step at fs_hot turned into a limit cycle between the
two detectors (16 firings of each, 450.6 ns).

The idle failure is not new. With 8 uA tails the same 14 samples fire
(``signoff sim signoff/okaslew.toml idle --corner fs_hot --samples 20``,
folded-cascode first stage, schematic), and the falling step fires each
detector 3 times (153 ns).

Cause
-----

The detector's pair drains sit on nfet_01v8 diodes, so at VIN 0.25 V
the pair keeps VIN + Vsg - Vgs across it. With fast PMOS and slow NMOS at
85 C that is about zero: the pair is in triode, its threshold moves with
mismatch, and on a falling step the falling detector releases only when
the output is about 200 mV under the input. This is R14 in the
detector.

Fix
---

The two diodes (MDIODEP, MDIODEN) and their copies (MTURN, MSINK) are
now nfet_01v8_lvt of the same sizes, so every ratio and Vsw's
asymmetry are kept and the pair gains the difference in threshold
(roughly 0.2 V). The idle bench with 20 samples at every corner
(``signoff sim signoff/okaslew.toml idle --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --samples 20``,
schematic) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - vsw_rise_mv nominal
     - vsw_fall_mv nominal
     - vsw_rise_mv, 20 samples
     - vsw_fall_mv, 20 samples
     - boost_fired
   * - tt
     - 173.5
     - 171.1
     - 149.5 to 189.5
     - 141.5 to 207.5
     - 0
   * - ss_cold
     - 154.5
     - 154.5
     - 130.5 to 170.5
     - 124.5 to 191.5
     - 0
   * - ss_hot
     - 161.5
     - 158.5
     - 138.4 to 176.5
     - 130.5 to 194.5
     - 0
   * - ff_hot
     - 190.0
     - 183.8
     - 165.7 to 205.5
     - 155.2 to 219.6
     - 0
   * - fs_hot
     - 179.5
     - 171.6
     - 153.5 to 195.6
     - 139.5 to 215.5
     - 0

The nominal columns come from the same command with ``--samples 0``.
The falling detector's sigma rose with the lvt devices (at tt from 9.9
to 15.8 mV, against about 11 mV for the rising one), and the lowest Vsw
over corners and samples is 124.5 mV at ss_cold. The settle bench's falling step at fs_hot now fires once and
settles in 126.1 ns.
