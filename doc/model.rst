Behavioural model
=================

``model/okaslew_buffer.va`` is the buffer as the chip's simulations see
it. It has the macro's pins (VDD, VSS, IBIAS, PD, TRIM5 to TRIM0, VIN,
VOUT), is compiled by OpenVAF into ``build/model/okaslew_buffer.osdi``
(``make model``) and is loaded through ``[spice] osdi``. OpenVAF is
continuous-time only, so the model has no events: every switch is a
tanh or a softplus and every delay is a lag on an internal node.

Structure
---------

- First stage. The error VIN - VOUT plus the offset drives a tanh
  transconductor, gm1, that limits at itail_sink when it pulls X down and
  at itail_source when it pushes X up (the folded stage sinks up to the
  tail current but sources only the fold current). Its current reaches X
  through a single pole, tau_stage, for the tail and fold nodes. X has
  ro1 to its rest level vx0, cx to VSS, and is clamped to the rails.
- Compensation. Rz from X to MILLER, Cc from MILLER to OUT, and M2's
  gate-drain capacitance cgd from X to OUT.
- Second stage. M2 is I = isrc (softplus((Vx - vt2)/s) /
  softplus((vx0 - vt2)/s))^2, square law above vt2 and exponential below,
  against a load of isrc. OUT steps couple into the load's gate line,
  which recovers slowly: the load current is scaled by
  1 - load_kick q, where q is OUT through a high-pass of tau_load.
- Detectors. Each fires on a tanh of the input difference past its
  threshold. Its inner node follows through a lag that runs at tau_on up
  to half swing, at tau_off down to it and at tau_fast beyond, and is
  squared at half swing, so a detector fires and releases after its own
  delays whatever the length of the firing. Each threshold falls by a
  logistic in the level of that detector's INN (OUT for the rising one,
  VIN for the falling one) below vsw_knee.
- Boost. The rising pair puts iup_out into OUT and takes iup_x out of
  MILLER; the falling pair puts idn_x into MILLER and takes idn_out out
  of OUT, each with a headroom factor.
- Power-down and wake. PD is a tanh at half the supply. Six wake nodes
  (first stage with the detectors, load, and one for each boost source)
  recharge at a limited rate after PD falls and discharge ten times
  faster when it rises, and each group's currents start once its node
  passes its threshold. In power-down X is parked at vx_pd, M2 holds OUT
  low, and VDD draws ipd; awake it draws iq.
- Trim and bias. The code is the sum of the six pins as logic levels,
  and the offset is vos + (code - 32) trim_step. IBIAS is a resistor,
  rbias, and every current follows V(IBIAS) / (rbias 10 uA).

Extraction
----------

The model bench (``benches/model_bench.tcl``, a command bench on the
core, bias and trim DAC) finds every parameter at the corner it runs at,
in its own run:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Block simulation
   * - vx0, vos, trim_step, iq, ipd, vx_pd, rbias
     - ``benches/model_rest.spice``: operating point of the closed loop at
       0.5 V, at codes 32 and 40, and with PD high
   * - gm1, itail_sink, itail_source
     - X and OUT held at rest, input difference swept over 0.1 V each way,
       tanh fitted on each side of the zero
   * - tau_stage
     - the phase of the same transconductance at 10 MHz
   * - isrc, gm2, vt2, m2_softness, ro1
     - X swept with OUT held: the load current with M2 off, M2's
       transconductance at rest and its current 80 mV above
   * - Rz, Cc, cgd, cx, cout
     - AC at 10 MHz with X driven and OUT held, then with X, OUT and INP
       driven together
   * - vsw_up, vsw_dn, iup_out, idn_out
     - input difference swept to 0.45 V each way: the detector's output at
       half the supply and the step in OUT's held current
   * - iup_x, idn_x
     - X swept at 0.3 V of input difference, read where MILLER sits at rest
   * - vsw_knee and its width
     - the rising detector's threshold with OUT held at eight levels from
       40 to 300 mV
   * - detection and release lags
     - a 0.5 V input step with OUT held, then OUT ramped through the
       release at the transistors' own 20 to 80% slew rate from the settle
       deck of the same run
   * - load_kick, tau_load
     - OUT's held current after those two ramps, three window means fitted
       with an exponential
   * - the six wake rates and thresholds
     - PD released four times with X and OUT held: the load current with
       M2 off, the first stage's current at 0.1 V, and the currents at
       0.3 V and -0.3 V of input difference for the boost sources

The bench then runs the settle deck (``benches/settle.spice``) and the
wake deck (``benches/wake.spice``) once around the transistors and once
around the model, with the same stimulus, ADC load and clock, and prints
``settle_error_pct`` (the worse edge) and ``wake_error_pct``. The fitting
procedures are in ``model/extract.tcl``, with their tests in
``tests/model.test``.

Agreement
---------

Model bench at each corner (``signoff sim signoff/okaslew.toml model
--corner C``, commit 5ed944b, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise, transistors / model (ns)
     - Fall, transistors / model (ns)
     - settle_error_pct
     - Wake, transistors / model (ns)
     - wake_error_pct
   * - tt
     - 89.7 / 93.7
     - 90.7 / 83.6
     - 7.8
     - 431 / 406
     - 5.9
   * - ss_cold
     - 114.9 / 113.5
     - 100.9 / 97.0
     - 3.9
     - 549 / 536
     - 2.3
   * - ss_hot
     - 108.6 / 105.8
     - 113.4 / 103.9
     - 8.3
     - 467 / 435
     - 6.8
   * - ff_hot
     - 80.3 / 83.1
     - 80.3 / 77.1
     - 4.0
     - 353 / 321
     - 8.9
   * - fs_hot
     - 116.1 / 108.0
     - 93.9 / 73.7
     - 21.5
     - 474 / 473
     - 0.2

model_settle (at most 15%) is met at four corners and missed at fs_hot,
and model_wake (at most 15%, a project row) at all five. At fs_hot the
falling step undershoots to about 40 mV, where the rising detector's
threshold collapses (see the note on the rising detector below 0.12 V).
The transistors' detector then fires about 25 ns late and its boost
lifts the output by about 0.38 V, while the model's fires after its
normal lag. A lag that lengthens near the knee, timed from a ramp of OUT
past it, made that edge 28.1% slow; timed from the instant the fitted
threshold is passed, 28.0%. With either, the model's detector fires at
about the transistors' time but its inner node only just passes half
swing before the output rises out of the collapse, so it releases at
once and lifts the output by about 0.1 V. Neither was kept.

A fifth attempt made the detector snap once its inner node passes half
swing: tau_fast 0.2 ns in place of 1 ns, and the gate of the boost
currents 10 mV wide in place of 50 mV (both constants of the model, not
extracted). The five corners' model bench runs with that detector, on
commit 95a8a41 with the trial model compiled in its place, read 9.0% at
tt, 3.0% at ss_cold, 8.3% at ss_hot, 8.7% at fs_hot (falling step 85.8
against 93.9 ns) and 20.7% at ff_hot (falling step 63.7 against
80.3 ns). At ff_hot the squarer falling pulse holds the falling boost a
little longer and the output undershoots to about 50 mV, against the
transistors' 130 mV. At fs_hot the model still fires its rising
detector about 20 ns before the transistors do, so the row is met
there by a waveform that differs from the transistors'. Trial
runs at fs_hot (the settle deck on the model alone, through ``signoff
sim`` with a scratch command bench) that also slowed the rising
detector's firing by two to four times below the knee fired it at about
the transistors' time and lifted the output to about 0.4 V, as the
transistors do, but the model then returned to 0.25 V more slowly than
the transistors and the falling step settled in 112 to 124 ns. That
difference was not traced further. None of these was kept, and the
row is listed in ``signoff/pending``.

What the model leaves out
-------------------------

- The boost switches' charge kicks at firing and release, which show as
  steps of 30 to 140 mV on the transistors' edges at tt, are not
  modelled. Charges added by hand to an earlier state of the model, at
  tt only, moved its falling edge by 6 to 9 ns, and were not kept.
- Mismatch. The model is extracted at each corner without samples, so
  its offset is the systematic one at code 32, -0.32 to -0.97 mV over the
  corners. A chip simulation that needs a part's offset sets vos.
- Noise: the model is noiseless.
- The threshold's collapse is fitted on the rising detector and used for
  both, since the falling one is the same leaf with its inputs swapped.
