* okaslew wake_step: 0.5 V step 300 ns after PD falls, from the power-down operating point
.include ../spice/okaslew_core.spice
.include ../spice/okaslew_buffer.spice
.include adc_load.spice

* rise=1 steps 0.25 to 0.75 V, rise=0 steps 0.75 to 0.25 V.
.param rise=1

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
iref vdd ibias 10u

* STATIC PINS
.include trim_mid.spice

* POWER-DOWN RELEASE
* PD is high at the operating point, which stands for a sleep of any length.
vpdsrc pd_src 0 pwl(0 {vdd} 700n {vdd} 701n 0)
rpd pd_src pd 1k

* INPUT
* The step starts the track phase at 1 us, 300 ns after PD falls, so the
* buffer wakes into an open switch.
vsrc vsrc 0 pwl(0 {0.75 - 0.5 * rise} 1u {0.75 - 0.5 * rise} 1.001u {0.25 + 0.5 * rise})
rsrc vsrc vin 1k

xdut vdd 0 ibias pd trim5 trim4 trim3 trim2 trim1 trim0 vin vout okaslew_buffer

* ADC LOAD
* Track while clk_in is high: 0 to 500 ns and 1000 to 1500 ns.
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 499n 1000n)
rclk clk_src clk_in 1k
xload vddd 0 vout clk_in sample adc_load

.control
save v(vsrc) v(vout) v(clk_in) v(pd) v(xdut.xamp.xcore.up) v(xdut.xamp.xcore.dn) v(xdut.x)
+ v(xdut.xamp.pbu) v(xdut.xamp.pbd) v(xdut.xamp.nbu) v(xdut.xamp.nbd)
set wr_singlescale
set wr_vecnames
option numdgt=8

* RISING STEP
alterparam rise=1
reset
tran 0.1n 1.52u 0 0.5n
let vsrc = v(vsrc)
let vout = v(vout)
let clk = v(clk_in)
let pd = v(pd)
let up = v(xdut.xamp.xcore.up)
let dn = v(xdut.xamp.xcore.dn)
let vx = v(xdut.x)
let pbu = v(xdut.xamp.pbu)
let pbd = v(xdut.xamp.pbd)
let nbu = v(xdut.xamp.nbu)
let nbd = v(xdut.xamp.nbd)
wrdata wake_step_rise.dat vsrc vout clk pd up dn vx pbu pbd nbu nbd

* FALLING STEP
alterparam rise=0
reset
tran 0.1n 1.52u 0 0.5n
let vsrc = v(vsrc)
let vout = v(vout)
let clk = v(clk_in)
let pd = v(pd)
let up = v(xdut.xamp.xcore.up)
let dn = v(xdut.xamp.xcore.dn)
let vx = v(xdut.x)
let pbu = v(xdut.xamp.pbu)
let pbd = v(xdut.xamp.pbd)
let nbu = v(xdut.xamp.nbu)
let nbd = v(xdut.xamp.nbd)
wrdata wake_step_fall.dat vsrc vout clk pd up dn vx pbu pbd nbu nbd
.endc
.end
