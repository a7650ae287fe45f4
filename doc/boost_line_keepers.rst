Bias lines held through power-down
==================================

The boost lines (PBU, PBD, NBU, NBD) sit on about 0.5 pF of MOS
decoupling each and on source banks of 90 to 250 units, fed by 1 uA
legs. Power-down used to pull them to the rails, so after PD fell they
took 400 to 850 ns to return, while the output was awake at 415 ns
(tt) and 531 ns (ss_cold), and a step 300 ns after PD fell settled in
272 ns at ss_cold with three firings of the other detector.

In power-down each line's own diode is now switched out (a head switch
on the pfet diodes, a foot switch on the nfet diodes) and a keeper of
60 to 80 nA from IBIAS holds it near its level. PBU, PBD and FEED are
joined and share one keeper, and NBU and NBD share a copy of it. The
second-stage load's line PLOAD2 has a keeper of its own and its load
is cut by a head switch in its source, so its 1 pF of decoupling stays
charged too. Every keeper diode is denser than its line's diode, so
the lines rest on their strong side and recover through their own
diode when PD falls, which is fast, where a line held on the weak side
creeps back at its leg's 1 uA.

Figures are from ``signoff sim signoff/okaslew.toml`` on the extracted
core with the bias block as a schematic, no mismatch:

.. list-table::
   :header-rows: 1

   * - Corner
     - pd_ua
     - wake_ns, before
     - wake_ns, now
   * - tt
     - 0.23
     - 415
     - 150.7
   * - ss_cold
     - 0.24
     - 531
     - 183.3
   * - ss_hot
     - 0.18
     - 447
     - 178.9
   * - ff_hot
     - 0.94
     - 340
     - 149.0
   * - fs_hot
     - 0.33
     - 462
     - 185.5

(``before`` is the run of commit 547b806, ``now`` the sources of commit
3234511.) At ff_hot the power-down current is close to its 1 uA row:
the core leaks about 0.37 uA, the biased boost banks' off drain
switches about 0.32 uA, and the keepers the rest.

Failures met on the way:

- One 50 nA keeper per line, with a pmos line of its own to feed the
  nfet keepers, drew 1.22 uA at ff_hot. Joining the lines that share a
  level brought it under 1 uA, and so did taking the bias block's own
  logic off short channels (its leakage at ff_hot fell from 191 nA to
  0.3 nA with the PD and wake gates at L 0.5, widened to keep their
  edges).
- Keeper sinks at L 20 gave a false operating point at ss_hot (PBU at
  0.15 V with 18.5 uA in the keeper) and failed gmin stepping at the ss
  corners; stacks of L 20 devices failed the operating point too, and
  nfet_01v8 above L 20 has no model. The sinks are L 16.
- The PLOAD2 keeper diode first had L 2: the line then rested 80 mV on
  its weak side and crept back over 400 ns, so the wake read 355 ns at
  tt. At L 16 it rests 60 to 150 mV on the strong side and the wake is
  150 ns.
- Drain-side cuts of the legs gave a false operating point at ss_hot,
  and FEED left pulled up with its old wake boost held NBU 65 mV high
  after PD fell.
