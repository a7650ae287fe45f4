* okaslew loop: unity-gain loop gain by Tian's method, switch closed on 2 pF and open
.include ../spice/okaslew_core.spice
.include ../spice/okaslew_amp.spice
.include adc_load.spice

.param vmode=1 imode=0 vcm=0.5 closed=1

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
iref vdd ibias 10u

* STATIC PINS
vpd pd 0 0
.include trim_mid.spice

* INPUT
vsrc vsrc 0 {vcm}
rsrc vsrc vin 1k

* LOOP BREAK
* The probe sits between OUT and INN, so the DC loop stays closed and
* both detectors and the ADC load stay on their nets.
xdut vdd 0 ibias pd trim5 trim4 trim3 trim2 trim1 trim0 vin inn vout x okaslew_amp
vprobe inn vout dc 0 ac {vmode}
iprobe 0 vout dc 0 ac {imode}

* ADC LOAD
* closed=0 opens the switch, as in the hold phase
vclk clk_src 0 {vdd * closed}
rclk clk_src clk_in 1k
xload vddd 0 vout clk_in sample adc_load

.control
* The core is simulated from its extracted netlist, whose inner nets
* are named xota_tail and xota_g rather than xota.tail and xota.g.
save v(vdd) v(vout) v(inn) i(vprobe) v(xdut.xcore.xota_tail) v(x) v(xdut.xcore.xota_g) v(xdut.sx) v(xdut.sd)
let pm_worst = 180
let gm_worst = 1000
set wr_singlescale
set wr_vecnames

foreach tag 025 050 075

* HEADROOM AT BOTH INPUT ENDS
  alterparam vcm={$tag}e-2
  alterparam vmode=1
  alterparam imode=0
  reset
  op
  if $tag ne 050
    let tail = v(xdut.xcore.xota_tail)
    let pair_vsd = 1e3 * min(tail - v(xdut.sx), tail - v(xdut.sd))
    let cascode_vds = 1e3 * min(v(x) - v(xdut.sx), v(xdut.xcore.xota_g) - v(xdut.sd))
    let mirror_vds = 1e3 * min(v(xdut.sx), v(xdut.sd))
    let tail_vsd = 1e3 * (v(vdd) - tail)
    echo "pair_vsd_cm{$tag}_mv = $&pair_vsd"
    echo "cascode_vds_cm{$tag}_mv = $&cascode_vds"
    echo "mirror_vds_cm{$tag}_mv = $&mirror_vds"
    echo "tail_vsd_cm{$tag}_mv = $&tail_vsd"
  end

* VOLTAGE INJECTION
  ac dec 40 1k 2g
  let tv = -v(vout) / v(inn)
* Plot numbers depend on what ran before, so keep this plot's name
  set vplot = $curplot

* CURRENT INJECTION
  alterparam vmode=0
  alterparam imode=1
  reset
  ac dec 40 1k 2g
  let ib = -i(vprobe)
  let ti = (1 - ib) / ib
  let loop = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  wrdata loop_cm{$tag}.dat loop_db loop_deg

  let ugf = -1
  meas ac ugf when loop_db=0 fall=1
  if ugf > 0
    meas ac phase_at_ugf find loop_deg at=ugf
    let pm = 180 + phase_at_ugf
    let ugf_mhz = ugf / 1e6
    let gain = loop_db[0]
    echo "pm_cm{$tag}_deg = $&pm"
    echo "ugf_cm{$tag}_mhz = $&ugf_mhz"
    echo "gain_cm{$tag}_db = $&gain"
    if pm < pm_worst
      let pm_worst = pm
    end
  else
    echo "no unity-gain crossing at CM 0.$tag V"
    let pm_worst = -1000
  end

* Gain margin only where the phase reaches -180 degrees in the sweep
  let lowest_deg = vecmin(loop_deg)
  if lowest_deg < -180
    meas ac f180 when loop_deg=-180 fall=1
    meas ac gain_at_180 find loop_db at=f180
    let margin = -gain_at_180
    echo "gain_margin_cm{$tag}_db = $&margin"
    if margin < gm_worst
      let gm_worst = margin
    end
  else
    echo "note: phase stays above -180 degrees up to 2 GHz at CM 0.$tag V"
  end
end

* A missing crossing leaves no phase margin to print
if pm_worst > -1000
  echo "pm_deg = $&pm_worst"
end

* SWITCH OPEN
* The input can step in hold, so the loop must also be stable on OUT
* with the 2 pF cut off. Phase margin is not the concern there, gain
* margin is.
alterparam closed=0
foreach tag 025 050 075
  alterparam vcm={$tag}e-2
  alterparam vmode=1
  alterparam imode=0
  reset
  ac dec 40 1k 2g
  let tv = -v(vout) / v(inn)
  set vplot = $curplot
  alterparam vmode=0
  alterparam imode=1
  reset
  ac dec 40 1k 2g
  let ib = -i(vprobe)
  let ti = (1 - ib) / ib
  let loop = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  wrdata loop_open_cm{$tag}.dat loop_db loop_deg
  let lowest_deg = vecmin(loop_deg)
  if lowest_deg < -180
    meas ac f180 when loop_deg=-180 fall=1
    meas ac gain_at_180 find loop_db at=f180
    let margin = -gain_at_180
    echo "gain_margin_open_cm{$tag}_db = $&margin"
    if margin < gm_worst
      let gm_worst = margin
    end
  else
    echo "note: phase stays above -180 degrees up to 2 GHz at CM 0.$tag V, switch open"
  end
end

* Worst of both switch states; none found leaves the figure out
if gm_worst < 1000
  echo "gain_margin_db = $&gm_worst"
end
.endc
.end
