Planted circuit faults
======================

Two circuit faults are planted by ``signoff/okaslew.toml``. Each is a
patch under ``tests/faults/`` that sign-off applies to a copy of the
project, which is then rebuilt with ``make netlist layout`` before the
one row named by the fault is rerun at every corner of that row. Both
slips sit in the core, so each patch changes the layout script and the
leaf schematic together. The extracted netlist then carries the fault
and LVS still matches (``signoff run signoff/okaslew_core.toml --only
lvs`` on each patched copy), so it is the row that has to catch it.

.. list-table::
   :header-rows: 1

   * - Fault
     - Design slip
     - Figure it moves
     - Row
     - Corners where the row fails
   * - ``rz_tenth_length``
     - Rz drawn 2 um long instead of 20 um
     - Rz
     - phase_margin
     - tt, ss_hot, ff_hot
   * - ``detector_lengths_swapped``
     - the detector's short-L and long-L input devices swapped
     - Vsw, which changes sign
     - idle_current
     - tt (its only corner)

Every figure below is simulated on the extracted core, with the bias
block and the trim DAC as schematics. The Rz and threshold tables come
from trial decks on the sources where the faults were first planted
(commit 614e6b3), before the detectors were redrawn; Rz has not changed
since. The phase margins and idle currents come from the sources of
commit cefe6cf, with the detectors redrawn.

Rz at a tenth of its length
---------------------------

The res_high_po of the nulling resistor keeps its width of 1.41 um and
loses one digit of its length. Rz is one of the parameters that the
model bench extracts for the Verilog-A model from block simulations.
At tt the model bench (``signoff sim signoff/okaslew.toml model
--corner tt``, on a copy of commit 49858e6 with the patch applied, on
the extracted core) reads rz_kohm = 0.718 with the fault, against
4.989 from the same bench on commit 95a8a41 without it. The model then follows the faulted circuit: model_settle
reads 6.8% and model_wake 8.0% in that run, both met.

Rz was measured with a trial deck through ``signoff sim`` on the clean
and the patched copy. X is held at 0.58 V by a voltage source and OUT
is driven at 1 MHz, and Rz is V(MILLER) divided by the current into the
X source. That current also carries M2's gate-drain capacitance, which
is the same with and without the fault.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rz clean (kOhm)
     - Rz with the fault (kOhm)
     - Phase margin clean (deg)
     - Phase margin with the fault (deg)
   * - tt
     - 4.70
     - 0.71
     - 73.4
     - 51.7
   * - ss_cold
     - 5.19
     - 0.79
     - 79.4
     - 55.1
   * - ss_hot
     - 5.50
     - 0.82
     - 76.1
     - 53.2
   * - ff_hot
     - 4.14
     - 0.63
     - 66.9
     - 48.3
   * - fs_hot
     - 5.54
     - 0.83
     - 77.0
     - 55.3

Rz falls to about 0.15 of its value rather than 0.1, because the
resistance of the contact heads does not scale with the length. The
clean phase margins come from ``signoff run signoff/okaslew.toml`` and
those with the fault from ``signoff sim signoff/okaslew.toml loop`` on a
copy with the patch applied, both on the sources of commit cefe6cf. The
row fails at three corners and is still met, by 0.1 and 0.3 degrees, at
ss_cold and fs_hot.

Detector input devices swapped
------------------------------

The detector's pair is asymmetric. INP drives the short-L device
(W 30, L 0.35) and INN the long-L one (W 19.5, L 0.52), so FIRE rises
once INP exceeds INN by Vsw. The patch gives INP the long-L device and
INN the short-L one, in the leaf schematic and in the layout script,
which draws both detectors from one procedure.

The open-loop amplifier's differential input was swept from -450 to
450 mV at a common mode of 0.5 V in a trial deck through
``signoff sim``, reading where UP and DN cross half the supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - UP crossing clean (mV)
     - UP crossing with the fault (mV)
     - DN crossing clean (mV)
     - DN crossing with the fault (mV)
   * - tt
     - 173.5
     - -168.5
     - -171.0
     - 170.5
   * - ss_cold
     - 153.5
     - -143.5
     - -153.5
     - 143.5
   * - ss_hot
     - 160.5
     - -153.5
     - -157.5
     - 155.5
   * - ff_hot
     - 191.2
     - -188.9
     - -185.0
     - 193.8
   * - fs_hot
     - 174.5
     - -167.5
     - -165.5
     - 169.5

With the fault both UP and DN sit at the supply at zero input error, so
both detectors fire at rest and the boost sources stay on. The idle
current at tt then reads 421.1 uA against 105.7 uA without the fault,
and the limit is 120 uA (the faults check of ``signoff run
signoff/okaslew.toml`` on the sources of commit cefe6cf).

Running the faults
------------------

A whole ``signoff run signoff/okaslew.toml`` runs the faults check
after the spec check and reuses the clean figures of that check, so it
only rebuilds two copies and reruns the two rows. On the sources of
commit cefe6cf it took 20 s on top of the spec check, and both faults
were caught. The first run of the faults, on commit 614e6b3, used
``--only spec,faults -j 2`` and took 29 s and about 38 core-seconds on
top of the spec check.

Note that ``--only faults`` by itself reruns the whole clean
specification in a copy, on one core for each fault. That run reached
its 60-minute time-out before it finished, so both faults were reported
as errors although each row had already failed in its patched copy.
