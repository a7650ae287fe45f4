* Tester deck with no VOUT node, so every reading fails
.param vdd=1.8 vin=0.5 b0=0 b1=0 b2=0 b3=0 b4=0 b5=1

vsrc vin 0 {vin}
rload vin 0 10meg
.end
