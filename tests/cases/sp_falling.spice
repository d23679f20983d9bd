* Stand-in cell for the sp bench: 100 ohm to ground at every port, gain 4/9*A with one pole at 5 GHz
.subckt darlington_amp inp inn outp outn vdd vss
Rinp inp vss 100
Rinn inn vss 100
Ep1 xp vss inp vss 1
Rp1 xp yp 1k
Cp1 yp vss {1/(2*3.14159265358979*1k*5e9)}
Ep2 zp vss yp vss 9
Rop zp outp 100
En1 xn vss inn vss 1
Rn1 xn yn 1k
Cn1 yn vss {1/(2*3.14159265358979*1k*5e9)}
En2 zn vss yn vss 9
Ron zn outn 100
Rsupply vdd vss 330
.ends darlington_amp
