* okaslew model blocks: stages, detectors and wake with X and OUT held
.include ../spice/okaslew_amp.spice

* Set by the model bench from the closed-loop operating point and from
* the transistor settle run.
.param vx0=0.55 vout0=0.5 sr_rise=60e6 sr_fall=60e6

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
iref vdd ibias 10u

* POWER-DOWN
* Awake in the sweeps. The transient starts in power-down, as the wake
* deck does, so that the load's gate line starts from its keeper's
* level, and releases PD four times: at 300 ns
* with X held at 0 V, so M2 is off and OUT's current is the load alone;
* at 1.4 us with X at rest and 0.1 V of input difference, so X's current
* is the first stage's; at 2.5 us with 0.3 V, so the rising detector
* fires and the held currents are mostly its boost sources'; and at
* 3.7 us with -0.3 V for the falling detector. The model bench reads
* its windows at these times.
vpdsrc pd_src 0 dc 0 pwl(0 {vdd} 300n {vdd} 301n 0 1u 0 1.001u {vdd} 1.4u {vdd} 1.401u 0
+ 2.1u 0 2.101u {vdd} 2.5u {vdd} 2.501u 0 3.3u 0 3.301u {vdd} 3.7u {vdd} 3.701u 0)
rpd pd_src pd 1k

* STATIC PINS
.include trim_mid.spice

* INPUT
* After the wakes: a tracked move to 0.25 V, a 0.5 V rising step at
* 4.9 us, the way back, and a 0.5 V falling step at 5.5 us, each with
* 1 ns edges.
vsrc vsrc_base 0 dc {vout0} pwl(0 {vout0} 1.05u {vout0} 1.1u {vout0 + 0.1} 2.15u {vout0 + 0.1}
+ 2.2u {vout0 + 0.3} 3.3u {vout0 + 0.3} 3.35u {vout0 - 0.3} 4.5u {vout0 - 0.3} 4.55u {vout0}
+ 4.7u {vout0} 4.75u 0.25 4.9u 0.25 4.901u 0.75 5.5u 0.75 5.501u 0.25)
vdiff vsrc vsrc_base 0
rsrc vsrc vin 1k

xdut vdd 0 ibias pd trim5 trim4 trim3 trim2 trim1 trim0 vin out out x okaslew_amp

* HELD NODES
* The sweeps move vdiff and vmove_x from the operating point. OUT ramps
* at the boosted slew rate through each detector's release and stops
* 50 mV past the input. It then holds still, so the slow recovery of the
* load's current after each step can be read. Last, with VIN at 0.25 V,
* OUT is taken from 0.2 to 0.05 V over 30 ns, past the rising detector's
* knee at the corners that have one.
vhold_x x_base 0 dc {vx0} ac 0 pwl(0 0 1.05u 0 1.1u {vx0})
vmove_x x x_base 0
vhold_out out 0 dc {vout0} ac 0 pwl(0 {vout0} 4.7u {vout0} 4.75u 0.25 5.0u 0.25
+ {5.0e-6 + 0.55 / sr_rise} 0.8 5.3u 0.8 5.35u 0.75 5.6u 0.75 {5.6e-6 + 0.55 / sr_fall} 0.2
+ 6.25u 0.2 6.28u 0.05)

.control
save v(vdd) v(vin) v(out) v(x) v(pd_src) i(vhold_x) i(vmove_x) i(vhold_out) v(xdut.xcore.up) v(xdut.xcore.dn)
+ v(xdut.xcore.up_b) v(xdut.xcore.dn_b) v(xdut.xcore.miller) v(xdut.pload2)
set wr_singlescale
set wr_vecnames
option numdgt=8

* WAKE AND DETECTOR DELAYS
* Run first: the transient's start-up notes go to stderr and would
* otherwise split an echoed figure.
op
let vdd_level = v(vdd)
set vdd_value = "$&vdd_level"
alter vpdsrc dc = $vdd_value
tran 0.1n 6.5u 0 0.5n
let pd = v(pd_src)
let vin = v(vin)
let out = v(out)
let up = v(xdut.xcore.up)
let dn = v(xdut.xcore.dn)
let up_b = v(xdut.xcore.up_b)
let dn_b = v(xdut.xcore.dn_b)
let pload2 = v(xdut.pload2)
let iout = i(vhold_out)
let isink_x = -i(vmove_x)
wrdata transient.dat pd vin out up dn up_b dn_b pload2 iout isink_x
alter vpdsrc dc = 0

* FIRST STAGE
dc vdiff -0.1 0.1 2m
let vd = v(vin) - v(out)
let isink_x = -i(vmove_x)
wrdata stage1.dat vd isink_x
let out_rest = v(out)[0]
set out_rest_value = "$&out_rest"

* SECOND STAGE
* The first stage sits where it does in the closed loop.
dc vmove_x -0.5 0.12 5m
let vx = v(x)
let iout = i(vhold_out)
let isink_x = -i(vmove_x)
wrdata stage2.dat vx iout isink_x

* DETECTORS AND BOOST
dc vdiff -0.05 0.45 2m
let vd = v(vin) - v(out)
let up = v(xdut.xcore.up)
let iout = i(vhold_out)
let isink_x = -i(vmove_x)
wrdata boost_up.dat vd up iout isink_x
dc vdiff 0.05 -0.45 -2m
let vd = v(vin) - v(out)
let dn = v(xdut.xcore.dn)
let iout = i(vhold_out)
let isink_x = -i(vmove_x)
wrdata boost_dn.dat vd dn iout isink_x

* X-SIDE BOOST AT MILLER'S REST LEVEL
* The X-side sources' current crosses Rz, which would move MILLER by
* about 0.4 V from X. X is swept instead, so the bench can read each
* current where MILLER sits at rest, as it does while the boost slews.
alter vdiff dc = 0.3
dc vmove_x -0.2 0.6 5m
let vx = v(x)
let miller = v(xdut.xcore.miller)
let isink_x = -i(vmove_x)
wrdata boost_up_x.dat vx miller isink_x
alter vdiff dc = -0.3
dc vmove_x -0.6 0.2 5m
let vx = v(x)
let miller = v(xdut.xcore.miller)
let isink_x = -i(vmove_x)
wrdata boost_dn_x.dat vx miller isink_x
alter vdiff dc = 0

* OUT-SIDE BOOST AGAINST OUT
* OUT and VIN move together, 0.3 V apart with either detector fired and
* level with neither fired, so each step is that boost source's current
* at the level.
foreach level 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8
  alter vsrc dc = $level
  alter vhold_out dc = $level
  alter vdiff dc = 0
  op
  let idle = i(vhold_out)
  set idle_value = "$&idle"
  alter vdiff dc = 0.3
  op
  let up_step = i(vhold_out) - ($idle_value)
  set up_value = "$&up_step"
  alter vdiff dc = -0.3
  op
  let dn_step = i(vhold_out) - ($idle_value)
  echo "boost_out = $level $up_value $&dn_step"
end
alter vdiff dc = 0
alter vsrc dc = $out_rest_value
alter vhold_out dc = $out_rest_value

* RISING DETECTOR NEAR VSS
* Its pair loses headroom as INN, which is OUT, nears VSS, and its
* threshold falls. Each sweep starts 0.3 V below zero difference.
foreach level 0.04 0.06 0.08 0.1 0.12 0.15 0.2 0.3
  alter vsrc dc = $level
  alter vhold_out dc = $level
  dc vdiff -0.3 0.45 5m
  let vd = v(vin) - v(out)
  let up = v(xdut.xcore.up)
  wrdata threshold_{$level}.dat vd up
end
alter vsrc dc = $out_rest_value
alter vhold_out dc = $out_rest_value

* COMPENSATION AT 10 MHZ
* X driven with OUT held, then X, OUT and INP driven together, which
* takes Rz, Cc and the first stage out of X's admittance.
alter vhold_x acmag = 1
ac lin 1 10meg 10meg
let yx = -i(vhold_x)
let vm = v(xdut.xcore.miller)
let yx_re = real(yx)
let yx_im = imag(yx)
let vm_re = real(vm)
let vm_im = imag(vm)
echo "ac_held_yx = $&yx_re $&yx_im"
echo "ac_held_vm = $&vm_re $&vm_im"
alter vhold_out acmag = 1
alter vdiff acmag = 1
ac lin 1 10meg 10meg
let yx = -i(vhold_x)
let yout = -i(vhold_out)
let yx_re = real(yx)
let yx_im = imag(yx)
let yout_re = real(yout)
let yout_im = imag(yout)
echo "ac_driven_yx = $&yx_re $&yx_im"
echo "ac_driven_yout = $&yout_re $&yout_im"

* TAIL NODE
* OUT, which is INN, driven alone at 0.12 V of input difference each
* way, below either detector's threshold. With INN conducting the tail
* follows it, and the quadrature current at X holds the tail's charging
* current besides the paths through Cc and M2, which the other side
* shares.
alter vhold_x acmag = 0
alter vdiff acmag = 0
alter vhold_out acmag = 1
alter vdiff dc = 0.12
ac lin 1 10meg 10meg
let y = -i(vmove_x)
let y_re = real(y)
let y_im = imag(y)
echo "ac_tail_inn = $&y_re $&y_im"
alter vdiff dc = -0.12
ac lin 1 10meg 10meg
let y = -i(vmove_x)
let y_re = real(y)
let y_im = imag(y)
echo "ac_tail_inp = $&y_re $&y_im"
alter vdiff dc = 0
alter vhold_out acmag = 0

* INP alone: the first stage's transconductance and its phase lag.
alter vdiff acmag = 1
ac lin 1 10meg 10meg
let gm = -i(vmove_x)
let gm_re = real(gm)
let gm_im = imag(gm)
echo "ac_stage_gm = $&gm_re $&gm_im"

.endc
.end
