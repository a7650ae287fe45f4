ngspice traps in the benches
============================

Two benches failed on their first run for reasons in ngspice's control
language, not in the circuit.

- The loop bench read ``ac1.tv`` after the second AC run. The two
  operating points before it and the AC runs take plot numbers that
  depend on what ran earlier, and the first AC plot was ``ac2``. The
  bench now keeps the plot's name in a variable (``$curplot``) and reads
  the vector through it.
- The idle bench compared nets with ``>`` and ``<`` in a ``let`` line.
  In a control block these are output and input redirection, so ngspice
  stopped with "ambiguous output redirect". The bench uses ``gt`` and
  ``lt``.
