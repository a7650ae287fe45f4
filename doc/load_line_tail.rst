Settling tail from the load's gate line
=======================================

On the extracted core the settle bench settled in 86 ns at tt although
the boosted slew ends near 15 ns. OUT's ramp couples through the
gate-drain capacitance of the 120 um second-stage load into PLOAD2,
which rose 14 to 17 mV during each edge and returned through its 1 uA
diode with a time constant near 40 ns. VOUT followed that return within
1 to 2 mV, so the tail, not the loop, set the settling time. PTAIL
moved 10 to 12 mV the same way, through the tail source's drain, which
follows the input pair's common source.

Trials on the extracted core (sources of commit 547b806, a capacitor
added to each line in a copy of the amp's netlist, settle bench at tt
through ``signoff sim``) told the two lines apart:

.. list-table::
   :header-rows: 1

   * - Capacitor added
     - PLOAD2 kick (mV)
     - PTAIL kick (mV)
     - settle_ns
   * - none
     - 16.0
     - 11.5
     - 83.4
   * - 100 pF on PTAIL
     - 17.2
     - 0.05
     - 84.0
   * - 100 pF on PLOAD2
     - 0.12
     - 11.6
     - 61.7
   * - 1 pF on PLOAD2
     - 7.0
     - 11.5
     - 44.2
   * - 2 pF on PLOAD2
     - 4.4
     - 11.5
     - 55.3
   * - 3 pF on PLOAD2
     - 3.2
     - 11.5
     - 57.6

Only the load's line matters, because a change of the tail current
splits equally between the folded stage's two sides. A cascode on the
load was tried instead, with an ideal gate bias 1.05 V below VDD
(schematic, trial only): 111 ns at tt and 500 ns at ss_cold, so it was
dropped.

A pfet_01v8_lvt MOS capacitor of about 1 pF (64 um by 2 um) from PLOAD2
to VDD at the load was then drawn into the compact core, and it did
shorten settling, but it costs wake time. In power-down PLOAD2 is pulled
to VDD, so the capacitor must be charged again after PD falls, and the
line then returns to its level with a time constant near 70 ns (the
capacitor over the gm of its 1 uA diode), which shows in VOUT as a tail
of a few millivolts. With the wake boost of the PLOAD2 leg raised from
W 3.2 to W 12 to pay for the charge, the comparison on the compact core
with the power-down keepers of the boost lines (settle, wake and
wake_step benches through ``signoff sim``, no mismatch, extracted core)
read:

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns, 1 pF
     - settle_ns, none
     - wake_ns, 1 pF
     - wake_ns, none
     - wake_step_ns, 1 pF
     - wake_step_ns, none
   * - tt
     - 70.8
     - 81.6
     - 368.9
     - 189.9
     - 79.1
     - 82.1
   * - ss_cold
     - 88.7
     - 104.9
     - 357.5
     - 190.0
     - 69.2
     - 103.4
   * - ss_hot
     - 100.7
     - 113.3
     - 425.0
     - 199.6
     - 150.7
     - 109.2
   * - ff_hot
     - 68.1
     - 74.7
     - 384.5
     - 214.0
     - 117.1
     - 87.0
   * - fs_hot
     - 108.3
     - 121.0
     - 429.0
     - 203.4
     - 161.9
     - 120.0

The capacitor bought 6 to 16 ns of settling but doubled the wake, which
the plan budgets at 250 ns, and it left a 70 ns time constant in the
wake response, so in this form it was not kept. The design now keeps
PLOAD2 at its level through power-down, as the boost lines are: the
load is cut by a head switch in its source instead of by its gate, a
keeper from IBIAS holds the line, and the 1 pF decoupling at the load
keeps its charge, so that it costs nothing at wake (the bias and OTA
schematics; R21 in the design review note).
