* Stand-in cell for the stability bench: 100 ohm at every port, and an output of twice the
* differential input of which 46% lags through 5 ns
.subckt darlington_amp inp inn outp outn vdd vss
Rsupply vdd vss 330
Rinp inp vss 100
Rinn inn vss 100
Einput d vss inp inn 1
Rlag d lag 1k
Clag lag vss 5p
Efast zp tp d vss {2*(1-0.46)}
Eslow tp vss lag vss {2*0.46}
Eopposite zn vss zp vss -1
Rop zp outp 100
Ron zn outn 100
.ends darlington_amp
