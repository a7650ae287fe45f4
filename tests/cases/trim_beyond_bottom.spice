* Planted offset beyond the trim range: -15 mV at mid-scale, 0.3 mV less per code
.param vdd=1.8 vin=0.5 b0=0 b1=0 b2=0 b3=0 b4=0 b5=1
.param code={32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0}

vsrc vin 0 {vin}
vout vout 0 {vin - 15e-3 - 0.3e-3 * (code - 32)}
rload vout 0 10meg
.end
