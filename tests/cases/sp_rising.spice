* Stand-in cell for the sp bench: as sp_falling, with a high-pass corner at 5 GHz in place of the pole
.subckt darlington_amp inp inn outp outn vdd vss
Rinp inp vss 100
Rinn inn vss 100
Ep1 xp vss inp vss 1
Cp1 xp yp {1/(2*3.14159265358979*1k*5e9)}
Rp1 yp vss 1k
Ep2 zp vss yp vss 9
Rop zp outp 100
En1 xn vss inn vss 1
Cn1 xn yn {1/(2*3.14159265358979*1k*5e9)}
Rn1 yn vss 1k
En2 zn vss yn vss 9
Ron zn outn 100
Rsupply vdd vss 330
.ends darlington_amp
