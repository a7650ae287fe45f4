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
splits equally between the folded stage's two sides. PLOAD2 is now
decoupled to VDD at the load by a pfet_01v8_lvt MOS capacitor of about
1 pF (64 um by 2 um), and PTAIL is left as it was. A cascode on the load
was tried instead, with an ideal gate bias 1.05 V below VDD (schematic,
trial only): 111 ns at tt and 500 ns at ss_cold, so it was dropped.

The capacitor costs wake time. In power-down PLOAD2 is pulled to VDD,
so the capacitor must be charged again through the leg after PD falls:
with 2 pF the wake bench read 1306 ns at tt and the steps bench's wake
into an open switch 433 ns, and with 1 pF the wake read 790 ns (tt) and
848 ns (ss_cold). The wake boost of the PLOAD2 leg must grow with it.
