Design review
=============

The plan was reviewed before any design work by reading it against the
specification, looking for faults that a concrete case could show. Each
fault below was fixed in the plan. The last column says which bench, test
or run covers it in the project today, and says so plainly where that
part is not built yet.

Figures quoted here come from CI's ``signoff run signoff/okaslew.toml``
or from ``signoff sim signoff/okaslew.toml BENCH`` and ``make crossings``
on the same sources, on the schematic netlists (first-cut
transistors, no extraction), at the corner named. Where a later figure
comes from the extracted core (the core's layout extracted, with the
bias block and trim DAC as schematics), it says so and names its run:
CI is ``.ci/run`` on a clean clone of commit 26e732f, and the model
bench is ``signoff sim signoff/okaslew.toml model`` at each corner on
the sources of commit cefe6cf.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The output keeps slewing for the detector's release delay after the
       error falls below Vsw. With a Vsw of 25 to 60 mV the overrun at
       60 V/us crosses the other detector's threshold, which fires, and
       the buffer limit-cycles.
     - high
     - Vsw of 150 to 200 mV. The overrun at each corner and sample stays
       below Vsw, and below twice the lowest Vsw.
     - Detector bench (Vsw, delay, release on a ramp at the boosted
       slew). Settle and wake benches print firings per edge. On the
       schematic every edge fires its own detector once at the five
       corners and never the other. On the extracted core the detectors
       release late and the edges overshoot by 40 to 182 mV (CI), which
       is listed in ``signoff/pending``. See the notes on the turn-back and
       on the drawn core.
   * - R2
     - Equal boost currents on the X and OUT sides pull X to VSS, M2
       cuts off and the output overshoots by 0.35 to 0.4 V on release.
     - high
     - Separate magnitudes from the charge balance, about 80 uA on the X
       side and 190 uA on the OUT side on the rising edge.
     - Settle bench prints V(X) minimum and maximum and the overshoot per
       edge. V(X) stays between 0.35 and 0.71 V at all four corners.
   * - R3
     - The switch opens 500 ns after the step and kicks OUT by a few mV.
       A window that runs to the end of the track phase reads about
       500 ns.
     - medium
     - The window and the final value end where the switch-opening edge
       starts.
     - Settle measurement tests ``settle-report-hold-kick`` and
       ``settle-report-kick-inside-edge``. See the note on the settle
       window.
   * - R4
     - Breaking the feedback wire loses the operating point and the
       loading of INN and both detectors, so the phase margin reads high.
     - medium
     - Tian's method with the DC loop closed, real loading, switch closed
       on 2 pF.
     - Loop bench at every corner (phase_margin row).
   * - R5
     - A model with an instant boost slews later and settles sooner than
       the transistors, by more than 15% at the slow corners.
     - medium
     - A first-order lag on the boost control, delays extracted at each
       corner, X limited to the rails.
     - The Verilog-A model (note on the behavioural model): each
       detector has its own detection and release lags, extracted at the
       corner, and X is clamped to the rails. The model bench compares
       its settling with the transistors' (model_settle row, extracted
       core): at most 11.2% (fs_hot) over the five corners. With the
       earlier drawing of the detectors fs_hot read 21.5%, as the falling
       step undershot into the rising detector's collapse near VSS; the
       note on the behavioural model records the attempts and the
       redrawing that met it.
   * - R6
     - Open loop at 10 mV the output rails, so the boost source currents
       read zero whatever the detectors do.
     - low
     - Judge firing on the four switch-control nets at their midpoint.
     - Idle bench, 20 samples, every corner (boost_idle row).
   * - R7
     - The pair's headroom at VIN 0.25 V (VIN + Vsg - Vgs of the load)
       and the tail's at VIN 0.75 V can both run out at skewed corners.
     - high
     - Wide pair in weak inversion with its n-well on VDD, tail Vdsat
       at most 0.1 V, NMOS load sized for at least 0.12 V across the pair
       at the fast-PMOS hot corners.
     - Loop bench prints the margins at CM 0.25 and 0.75 V. The bottom
       end was short in the first cut, 47 mV at ff_hot against 120 mV,
       and was mended by the folded first stage (R14, R18). The
       crossings are run by ``make crossings``, outside CI, with the
       results in the note on crossings. See also the note on bottom-end
       headroom and the second review below.
   * - R8
     - A hard clamp of X to VDD in power-down drives the pair in reverse
       and draws hundreds of uA.
     - high
     - X pulled up by a long-L device of at most 1 uA.
     - Supply bench prints pd_ua: 0.73 uA at tt besides IBIAS on the
       first cut; on the extracted core, from VDD with IBIAS excluded,
       2.6 nA at tt and 0.56 uA at ff_hot (the datasheet's supply run).
   * - R9
     - Boost sources switched at the gate recover in tens of ns from a
       2 uA leg and kick the lines that share it.
     - high
     - Sources switched at the drain, gates on their own mirror legs with
       MOS decoupling.
     - Settle bench prints the tail bias line's kick per edge (4.4 to
       5.2 mV at all four corners). Wake bench.
   * - R10
     - Vsw spreads over process, temperature and mismatch, and a 150 mV
       nominal with small devices falls near 90 mV.
     - medium
     - Each detector device at least 10 um2, nominal set for the lowest
       Vsw over corners and 3 sigma.
     - Idle bench prints vsw_rise_mv and vsw_fall_mv for 20 samples at
       every corner. At tt they span 157 to 191 mV on the schematic. The
       project row vsw_min holds the lower one at 100 mV or more: at
       worst 120.5 mV at ss_cold (CI, extracted core).
   * - R11
     - A 20 um pair's offset exceeds a 10 mV trim range, and a wider
       range fails over temperature.
     - high
     - Input devices of at least 33 um2, range at least 10 mV each way,
       step at most 0.35 mV.
     - Trim bench, 20 samples at every corner. The step is about
       0.355 mV at tt and the range about 11 mV each way. The untrimmed
       offset has a sigma of 3.00 mV at tt (CI, extracted core), above
       the plan's 2.5 mV, and is listed. The trimmed rows are met at
       every corner.
   * - R12
     - A wide pair in weak inversion at Cc 1.2 pF leaves about 50 degrees
       at ss_cold.
     - high
     - Cc about 1.5 pF, Rz placing a left-half-plane zero at 1.5 to 2
       times the GBW.
     - Loop bench at every corner: 79.9 to 89.7 degrees on the first
       cut, and 66.9 (ff_hot) to 79.4 degrees (ss_cold) on the extracted
       core (CI).
   * - R13
     - A trim search that starts ngspice for every step costs more CPU
       time than CI has.
     - medium
     - One ngspice process per sample with ``alterparam`` and ``reset``.
     - Trim procedure (``trim/trim.tcl``). CI's run time is in the README.

Second review
-------------

Two more cases were found later by reading the plan and the
specification. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The bottom of the input range is worst with fast PMOS, slow NMOS,
       hot and at 1.62 V, and the top with slow PMOS at -40 C. The plan
       assigns both-ends checks to only some skewed corners. Note that
       in this kit's corner names that bottom-end case is ``fs`` (the
       plan's fs at 85 C). ``make crossings`` on the schematic gives a
       pair Vsd at VIN 0.25 V of 8 mV at fs, 85 C, 1.62 V and 198 mV at
       sf, so the case's substance holds while its corner names are
       swapped for this kit.
     - high
     - Every skewed crossing is run at both input ends and at both
       supply ends.
     - ``make crossings`` runs the loop, detector, wake, wake_step and
       short steps benches at every skewed crossing through ``signoff
       sim``, and the loop bench prints both input ends. The bottom end
       was mended by the folded first stage (R14, R18).
   * - S2
     - The model has the PD and TRIM pins but no behaviour behind them.
       A chip simulation that releases PD and samples 300 ns later
       converts correctly on the model and wrongly on silicon, because
       model_settle compares settling while awake only.
     - medium
     - PD cuts the model's currents and pulls VOUT low, a continuous wake
       lag is extracted at each corner, the trim code adds its offset,
       and a project row compares model and transistor wake times.
     - The model cuts its currents in power-down, parks X and pulls
       VOUT low, wakes through lags extracted at the corner, and adds the
       trim code's offset. The project row model_wake compares the
       model's wake time with the transistors': 2.5 to 9.8% over the five
       corners (model bench, extracted core). ``make firmware`` runs 100
       conversions on the model, sampling 1.7 us after each PD release
       (the datasheet's section on the firmware duty cycle).

Third review
------------

The first cut was simulated, its netlists and waveforms were read, and
the plan was reviewed again with the design. A last review covered the
fixes. Figures are from ``signoff sim`` or ``signoff run`` on the
schematic unless they say the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - At fs, 1.62 V, 85 C the X-side input device kept 10 mV at VIN
       0.25 V, because X idled at M2's Vgs. The falling step took 457 ns
       and VOUT sat 31 mV below VIN at 0.25 V.
     - high
     - Folded-cascode first stage (see R18), fs_hot locked, static error
       at 0.25, 0.5 and 0.75 V as project rows.
     - Every locked row at fs_hot. Loop bench: pair Vsd at VIN 0.25 V is
       165 mV at fs_hot (note on the bottom-end headroom). The trim bench
       prints the static error at three levels, 20 samples, every corner
       (static_error rows). The falling step at fs_hot settles in 82 ns
       on the schematic and in 122.1 ns on the extracted core (CI).
   * - R15
     - ``make crossings`` ran ngspice without sign-off's start-up file,
       so its gain-dependent figures were off by up to 2x.
     - medium
     - Crossings run through ``signoff sim`` with a configuration of
       their own outside ``signoff/``.
     - ``make crossings`` (``benches/crossings.toml``), recorded in the
       crossings note.
   * - R16
     - The OUT-side sources are sized for 2 pF, but the output is bare
       for the first nanoseconds of each step and during hold, so steps
       into a bare node overran by up to 0.5 V.
     - high
     - The OUT-side boost limited once the error falls below Vsw.
     - Not built. The steps bench holds the steps at both ends, switch
       closed and in hold, and a wake into an open switch. With the
       compact core, the power-down keepers (R22) and the widened
       detector loads (R25) the steps and steps_firings rows are met
       (worst 120.8 ns, fs_hot, no other-edge firing), but the steps in
       hold overshoot by 292 to 393 mV (steps_overshoot, listed in
       ``signoff/pending``).
   * - R17
     - A part whose offset lies beyond the trim range ended its search at
       code 0 or 63 and was reported as trimmed.
     - medium
     - A search that ends at either end code rejects the part.
     - Trim tests with planted offsets of 15 mV either way, which must
       fail with the rejection.
   * - R18
     - A cascode load with no fold current carries no current at all.
     - high
     - Two matched pfet_01v8 fold sources of 8 uA into G and X, paid for
       by a 36 uA second stage and 6 uA detector tails.
     - Loop bench: pair, cascode and mirror margins at both input ends.
       Supply bench: 110 uA at tt on the schematic and 105.7 uA on the
       extracted core (CI), against 120 uA.
   * - R19
     - An early release of the rising edge's OUT-side source alone lets
       its X-side sink pull X to VSS.
     - high
     - The rising edge's two sides switch together. Both X-side currents
       now inject at the Miller node rather than at X, which removes the
       Rz offset that set the turn-back (note on the turn-back).
     - Settle and steps benches print V(X) minimum per edge and step:
       above 0.48 V on every closed-switch step on the schematic. The
       wake into an open switch still pulls X to 0.06 V (listed with R16).

Fourth review
-------------

Once every locked row was met with the core extracted, the design was
read again as a designer reads it, against the sentence the
specification opens with. Figures in the failing cases are from CI's
run of commit 547b806 and ``signoff sim`` on the same sources
(extracted core, code 32, no mismatch). Figures in the last column are
from CI's run of commit 39bdb55 (extracted compact core with the widened
detector loads, schematic bias and trim DAC), nominal unless they name
the samples.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The detectors released 4 to 10.5 ns after the error fell below
       Vsw while the OUT-side source kept driving 2 pF at about
       100 V/us. The settle bench overshot 133 to 146 mV on the rising
       edge and 182 mV past final on the falling edge at fs_hot, where the
       other detector fired; a step in hold overshot 426 mV. Over 20
       samples the other detector fired in 12 samples at fs_hot.
     - high
     - The core redrawn compact (20,711 um2), the detectors' inner nets
       at 4 to 7 fF of wiring and their tails at 14 to 16 fF. A boost
       tapered by the detector's own steered current and a clamp on the
       detectors' comparison node were simulated and not adopted (notes
       on the tapered boost trial and on the detector clamp trial). The
       release is still set by the detectors' speed.
     - Settle bench, nominal: overshoot 22.6 (tt), 29.2 (ss_cold), 43.9
       (ss_hot), 12.4 (ff_hot) and 45.5 mV (fs_hot), no other-edge
       firing. Over 20 samples the overshoot reaches 160.6 mV and the
       other detector fires in 2 of 100 runs, both at fs_hot. Project
       rows overshoot, settle_firings and steps_overshoot miss and are
       listed in ``signoff/pending``.
   * - R21
     - OUT's swing kicked PLOAD2 by 10 mV and PTAIL by 7 mV through
       gate-drain capacitance, and VOUT followed their 45 ns recovery
       within 1 to 2 mV, which held settling at 86 ns at tt.
     - medium
     - PLOAD2 decoupled by 1 pF at the load and held through power-down
       by a keeper, with the load cut by a head switch in its source
       instead of by its gate, so the capacitor costs no wake time. PTAIL
       is not decoupled: a 100 pF trial capacitor on it left settling
       unchanged (note on the load line's tail).
     - Settle bench prints the PLOAD2 and PTAIL kicks per edge (PLOAD2
       now 5.0 to 6.7 mV). settle_ns 72.5 (tt) to 108.7 ns (fs_hot).
       Project row settle_tight (100 ns) misses at ss_hot (102.1) and
       fs_hot (108.7), listed.
   * - R22
     - After PD fell the boost lines took 400 to 850 ns to return from
       the rails, and a step 300 ns after PD fell settled in 272 ns at
       ss_cold with three firings of the other detector.
     - high
     - In power-down the boost lines, FEED and PLOAD2 are held near
       their levels by keepers of 60 to 80 nA from IBIAS, each line's
       own diode switched out; no line is pulled to a rail. The detectors
       stay gated by PD, because the lines are ready when PD falls.
     - Wake bench: 149 to 186 ns (was 415 to 531). Project rows
       wake_step (65 to 118 ns, 200 ns limit) and wake_step_firings (0),
       both met; pd_current at most 0.94 uA (ff_hot), met. The planted
       fault nbu_keeper_gate_on_pd is caught by wake_step_firings.
   * - R23
     - With the switch open the gain margin was 7.4 to 7.8 dB at ss_cold.
     - medium
     - Rz shortened from 20 to 13 um (about 3.3 kOhm); a capacitor on
       OUT barely helped (note on the gain margin in hold).
     - Loop bench, both switch states at three common modes: gain margin
       11.6 (ss_cold) to 14.1 dB, phase margin 62.1 (ff_hot) to 71.7
       degrees. Project row gain_margin, met. In the crossings the
       open-switch gain margin falls to 10.15 dB at sf_cold (crossings
       note).
   * - R24
     - ``make settle`` failed on a fresh clone, because its configuration
       names the extracted core and the model, which it did not build.
     - medium
     - ``make settle`` depends on the netlists, the layout and the model,
       and runs the settle bench at tt without mismatch samples, which
       ``make test`` runs.
     - Run on a fresh clone, then ``make test`` (CI).
   * - R25
     - CI's run of commit 701988f failed the specification's boost_idle
       row in one sample: at fs_hot, CM 0.25 V, the falling detector
       fired at a 10 mV input. Its pair had 10 to 45 mV of Vsd there,
       because the nfet_01v8_lvt diode loads held its drains at 0.56 to
       0.60 V, and its threshold fell from 157 mV at mid-scale to 86 mV
       at CM 0.25 V (nominal) and below 10 mV in that sample.
     - high
     - The detector loads widened to W 3 and 4 um at L 0.25, the same
       gate area, since the Vgs of nfet_01v8_lvt falls with width and
       not with a shorter L (note on the detector load trial).
     - Idle bench, 20 samples at every corner: no firing, vsw_min
       124.5 mV (ss_cold). The falling threshold at fs_hot, CM 0.25 V,
       is 136 mV nominal (trial bench).
