# okaslew-buffer

okaslew-buffer is the unity-gain buffer that drives the SAR ADC of a
low-power microcontroller on SKY130. It is a two-stage Miller op-amp
(pfet_01v8_lvt input pair, nfet_01v8 common-source second stage,
cap_mim_m3_1 Miller capacitor, res_high_po nulling resistor) with a slew
enhancer. Two asymmetric comparators, whose input devices have unequal
channel lengths, watch the error between VIN and VOUT. When it exceeds
their switching threshold (171 mV on average at tt, 138.5 to 205 mV over
the four corners and 20 samples, printed by the idle bench in CI's run,
schematic) one of them gates a pair of boost current sources into the
compensation node X and the output, so a 0.5 V step slews at 58.8 to
118.7 V/us over both edges and the four corners (settle bench, same run,
schematic) instead of about 10 V/us unboosted (16 uA of tail current
into 1.5 pF, by hand). In the linear region the boost is idle. A bias mirror fed by a 10 uA reference
powers everything and takes the PD pin, and a 6-bit current DAC in the
first-stage load trims the offset once on the tester.

```
                      +----------------------------------------------+
  VIN  ---[1 kOhm]--->| INP                                          |
                      |   ota ---------- X ----------+--> OUT -------+--> VOUT --> switch --> 2 pF
                      |    ^ INN         |  Cc, Rz   |               |    (ADC)
                      |    +-------------|-----------|---------------+
                      |                  |           |               |
                      |   slew_detector (rise) --UP--+               |
                      |   slew_detector (fall) --DN--+--> slew_boost |
                      |                                (X and OUT)   |
                      |   trimdac (TRIM5..0) ---> first-stage load   |
                      |   bias (IBIAS 10 uA, PD) ---> every line     |
                      +----------------------------------------------+
```

## Blocks

| Block | Source | Contents |
|---|---|---|
| `ota` | `xschem/ota.sch` | lvt pair W 100 L 0.35 in weak inversion, NMOS mirror, M2, PMOS load, Cc 1.5 pF, Rz 5 kOhm, power-down pull-up of X |
| `slew_detector` | `xschem/slew_detector.sch` | asymmetric pair (L 0.35 and 0.52), current comparison, two inverters; used twice |
| `slew_boost` | `xschem/slew_boost.sch` | four sources switched at their drains, gates on their own bias lines with MOS decoupling |
| `bias` | `xschem/bias.sch` | reference diode, one mirror leg per line, PD switches, wake boost of the lines |
| `trimdac` | `xschem/trimdac.sch` | 6-bit binary current DAC steering between the two first-stage load nodes |
| `okaslew_core` | `spice/okaslew_core.spice` | `ota`, both detectors, `slew_boost` |
| `okaslew_amp` | `spice/okaslew_amp.spice` | core, bias and trim DAC, open loop |
| `okaslew_buffer` | `spice/okaslew_buffer.spice` | the macro, INN tied to OUT |

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IBIAS | input | 10 uA sunk by the bias diode |
| PD | input | high powers the buffer down, VOUT is then held low |
| TRIM5 to TRIM0 | input | static offset code, 32 is mid-scale |
| VIN | input | 0.25 to 0.75 V |
| VOUT | output | into the ADC's switch and 2 pF |

## Results

Every figure below is from the schematic netlists (first-cut transistors,
estimated junction areas, no extraction), taken from CI's run of
`signoff run signoff/okaslew.toml` (its `spec/values.csv`) on the
committed sources.

| Row | Limit | tt | Worst of the four corners | Status |
|---|---|---|---|---|
| settle_typ, both steps to 1 mV at tt | at most 200 ns | 88.8 ns | | met |
| settle_rise, 0.25 to 0.75 V | at most 200 ns | 66.2 ns | 83.0 ns (ss_hot) | met |
| settle_fall, 0.75 to 0.25 V | at most 200 ns | 88.8 ns | 117.5 ns (ff_hot) | met |
| phase_margin, boost idle | at least 55 deg | 85.0 deg | 79.9 deg (ff_hot) | met |
| boost_idle at 10 mV, 20 samples | 0 firings | 0 | 0 (80 runs) | met |
| wake, PD edge to 1 mV | at most 1500 ns | 167.5 ns | 298 ns (ss_cold) | met |
| vos_trimmed_typ, 20 samples | at most 1 mV | 0.17 mV | | met |
| vos_trimmed, code held, 20 samples | at most 3 mV | 0.17 mV | 1.05 mV (ss_hot) | met |
| vos_untrimmed, 20 samples | printed | -5.53 to 6.15 mV | | printed |
| idle_current, reference included | at most 120 uA | 106.6 uA | | met |
| model_settle, model against transistors | at most 15% | | | pending, the model is not built |
| settle_fast (stretch) | at most 120 ns | 88.8 ns | | met |
| slew_rise (stretch) | at least 40 V/us | 75.7 V/us | 58.8 V/us (ss_cold) | met |
| slew_fall (stretch) | at least 40 V/us | 92.0 V/us | 67.5 V/us (ss_cold) | met |

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 85 C) and ff_hot (1.98 V, 85 C). Rows with a tt figure only run
at tt. On each edge at tt the settle bench fires that edge's detector
exactly once and the other not at all. It prints V(X), which stays
between 0.348 and 0.705 V on every edge at every corner in the same run. The falling edge
fires twice at ss_cold and ss_hot, which is listed.

Items that are not met or not built yet are listed in `signoff/pending`,
which CI prints. The design review and its coverage are in
`doc/design_review.rst`, and each design failure met on the way has a
short note in `doc/`.

## Use

The project needs ngspice, xschem, Tcl with tcllib, the SKY130 PDK under
`$PDK_ROOT`, and the sign-off command `signoff`, which judges every
figure against the specification. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that all that failed is on the pending
list.

```
make settle    # netlist the leaves, run the settle bench at tt
make test      # netlist, Tcl tests, then signoff run on each configuration
```

`make crossings` runs the loop bench at the skewed crossings outside CI
and prints the headroom margins and the phase margin at each.

## CI

`.ci/run` installs its packages, then runs `make test` with an empty
HOME. Its run of these sources from a clean clone on 2026-12-24
spent 300 s in `make test` on 8 cores, so at most 2,400 core-seconds
(300 s times 8; the CPU time itself was not measured), against the
plan's budget of 8,000 core-seconds. It ends with `SIGNOFF OPEN`, with
model_settle as the only open locked row.
