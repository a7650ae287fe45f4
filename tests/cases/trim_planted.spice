* Planted offset for the trim procedure: 4 mV at mid-scale, 0.3 mV less per code, 2 mV more per volt of VIN above 0.5 V
.param vdd=1.8 vin=0.5 b0=0 b1=0 b2=0 b3=0 b4=0 b5=1
.param code={32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0}

vsrc vin 0 {vin}
vout vout 0 {vin + 4e-3 - 0.3e-3 * (code - 32) + 2e-3 * (vin - 0.5)}
rload vout 0 10meg
.end
