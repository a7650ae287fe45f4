Design review
=============

The plan was reviewed before any design work by reading it against the
specification, looking for faults that a concrete case could show. Each
fault below was fixed in the plan. The last column says which bench, test
or run covers it in the project today, and says so plainly where that
part is not built yet.

Figures quoted here come from CI's ``signoff run signoff/okaslew.toml``
or from ``signoff sim signoff/okaslew.toml BENCH`` and ``make crossings``
on the same sources, all on the schematic netlists (first-cut
transistors, no extraction), at the corner named.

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
       slew). Settle and wake benches print firings per edge. At tt
       every edge fires once. The falling edge fires its detector twice at
       ss_cold and ss_hot, and overshoots by 35 mV at ff_hot, so R1 is
       not yet met at those corners (listed in ``signoff/pending``). See
       the note on boost release.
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
     - Not built yet. The model, its bench and the model_settle row are
       listed in ``signoff/pending``.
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
       end is still short: 47 mV at ff_hot against 120 mV (listed). The
       crossings are run by ``make crossings``, outside CI, with the
       results in the note on crossings. See also the note on bottom-end
       headroom and the second review below.
   * - R8
     - A hard clamp of X to VDD in power-down drives the pair in reverse
       and draws hundreds of uA.
     - high
     - X pulled up by a long-L device of at most 1 uA.
     - Supply bench prints pd_ua: 0.73 uA at tt besides IBIAS.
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
       every corner. At tt they span 157 to 191 mV. No project row holds
       their minimum yet.
   * - R11
     - A 20 um pair's offset exceeds a 10 mV trim range, and a wider
       range fails over temperature.
     - high
     - Input devices of at least 33 um2, range at least 10 mV each way,
       step at most 0.35 mV.
     - Trim bench, 20 samples at every corner. The step is about
       0.355 mV at tt and the range about 11 mV each way. The untrimmed
       offset has a sigma of 3.3 mV at tt, above the plan's 2.5 mV, and
       is listed. The trimmed rows are met at every corner.
   * - R12
     - A wide pair in weak inversion at Cc 1.2 pF leaves about 50 degrees
       at ss_cold.
     - high
     - Cc about 1.5 pF, Rz placing a left-half-plane zero at 1.5 to 2
       times the GBW.
     - Loop bench at every corner: 79.9 to 89.7 degrees.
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
     - ``make crossings`` runs the loop bench, which prints both input
       ends, at fs and sf hot and cold at 1.62 V, fs hot at 1.98 V, ff
       hot at 1.62 V and cold at 1.98 V, and ff and ss against the
       opposite res and cap corner. It runs outside CI. The bottom end is
       still short at fs and ff hot and is listed.
   * - S2
     - The model has the PD and TRIM pins but no behaviour behind them.
       A chip simulation that releases PD and samples 300 ns later
       converts correctly on the model and wrongly on silicon, because
       model_settle compares settling while awake only.
     - medium
     - PD cuts the model's currents and pulls VOUT low, a continuous wake
       lag is extracted at each corner, the trim code adds its offset,
       and a project row compares model and transistor wake times.
     - Not built yet. The rule stands in the model's row of
       ``signoff/pending``.
