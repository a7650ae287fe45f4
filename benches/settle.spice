* okaslew settle: 0.25 to 0.75 V step and back, each at the start of a track phase
.include ../spice/okaslew_core.spice
.include ../spice/okaslew_buffer.spice
.include adc_load.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
iref vdd ibias 10u

* STATIC PINS
vpd pd 0 0
.include trim_mid.spice

* INPUT
vsrc vsrc 0 pwl(0 0.25 1u 0.25 1.001u 0.75 2u 0.75 2.001u 0.25)
rsrc vsrc vin 1k

xdut vdd 0 ibias pd trim5 trim4 trim3 trim2 trim1 trim0 vin vout okaslew_buffer

* ADC LOAD
* Track while clk_in is high: 0 to 500 ns, 1000 to 1500 ns, 2000 to 2500 ns.
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 499n 1000n)
rclk clk_src clk_in 1k
xload vddd 0 vout clk_in sample adc_load

.control
save v(vsrc) v(vin) v(vout) v(clk_in) v(xdut.xamp.xcore.up) v(xdut.xamp.xcore.dn) v(xdut.x) v(xdut.xamp.ptail) v(xdut.xamp.pload2)
tran 0.1n 2.52u 0 0.5n
let vsrc = v(vsrc)
let vin = v(vin)
let vout = v(vout)
let clk = v(clk_in)
let up = v(xdut.xamp.xcore.up)
let dn = v(xdut.xamp.xcore.dn)
let vx = v(xdut.x)
let ptail = v(xdut.xamp.ptail)
let pload2 = v(xdut.xamp.pload2)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata settle.dat vsrc vin vout clk up dn vx ptail pload2
.endc
.end
