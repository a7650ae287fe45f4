* okaslew steps: step sizes from just above Vsw to 0.5 V at both ends, switch closed and in hold, wake into an open switch
.include ../spice/okaslew_core.spice
.include ../spice/okaslew_buffer.spice
.include adc_load.spice

* short=1 runs only the 0.5 V fall into a bare node, for the crossings.
* The flag goes into the table, so the post script knows which set to expect.
.param short=0
vshort short 0 {short}

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
iref vdd ibias 10u

* STATIC PINS
.include trim_mid.spice

* INPUT AND POWER-DOWN
* Full run: ten steps at the start of tracks 1 to 10, the same ten at the
* middle of holds 10 to 19, then PD from 20.6 us (the 2 pF discharges in
* track 21), VIN to 0.75 V and PD released at the middle of hold 21.
* Short run: one 0.5 V fall at the middle of hold 1.
vfull full 0 pwl(0 0.25 1u 0.25 1.001u 0.47 2u 0.47 2.001u 0.25 3u 0.25 3.001u 0.6 4u 0.6 4.001u 0.25
+ 5u 0.25 5.001u 0.75 6u 0.75 6.001u 0.53 7u 0.53 7.001u 0.75 8u 0.75 8.001u 0.4 9u 0.4 9.001u 0.75
+ 10u 0.75 10.001u 0.25 10.75u 0.25 10.751u 0.47 11.75u 0.47 11.751u 0.25 12.75u 0.25 12.751u 0.6
+ 13.75u 0.6 13.751u 0.25 14.75u 0.25 14.751u 0.75 15.75u 0.75 15.751u 0.53 16.75u 0.53 16.751u 0.75
+ 17.75u 0.75 17.751u 0.4 18.75u 0.4 18.751u 0.75 19.75u 0.75 19.751u 0.25 21.1u 0.25 21.101u 0.75)
vone one 0 pwl(0 0.75 1.75u 0.75 1.751u 0.25)
eone vsrc vsrc_full one 0 {short}
efull vsrc_full 0 full 0 {1 - short}
vpdfull pd_full 0 pwl(0 0 20.6u 0 20.601u {vdd} 21.75u {vdd} 21.751u 0)
epd pd_src 0 pd_full 0 {1 - short}
rsrc vsrc vin 1k
rpd pd_src pd 1k

xdut vdd 0 ibias pd trim5 trim4 trim3 trim2 trim1 trim0 vin vout okaslew_buffer

* ADC LOAD
* Track while clk_in is high, the first 500 ns of every microsecond.
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 499n 1000n)
rclk clk_src clk_in 1k
xload vddd 0 vout clk_in sample adc_load

.control
save v(vsrc) v(vout) v(clk_in) v(pd) v(short) v(xdut.xamp.xcore.up) v(xdut.xamp.xcore.dn) v(xdut.x)
* The stop time follows the short flag, read from the operating point.
op
let selected = v(short)
if selected > 0.5
  tran 0.1n 2.52u 0 0.5n
else
  tran 0.1n 22.52u 0 0.5n
end
let vsrc = v(vsrc)
let vout = v(vout)
let clk = v(clk_in)
let pd = v(pd)
let short = v(short)
let up = v(xdut.xamp.xcore.up)
let dn = v(xdut.xamp.xcore.dn)
let vx = v(xdut.x)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata steps.dat vsrc vout clk pd short up dn vx
.endc
.end
