* Stand-in netlist for lewtrim check: Q1, Q2 and the tracking diode of the p half
.subckt darlington_amp inp inn outp outn vdd vss
XQ1P_1 tp inp b2p vss npn13G2 Nx=2
XQ2P_1 outp b2p e2p vss npn13G2 Nx=3
XRLBP tp dp vss rppd w=12u l=2.55u b=0 m=1
XQDP dp dp outp vss npn13G2 Nx=1
XMBP b2p nbias vss vss sg13_hv_nmos w=200u l=1u ng=20 m=1
.ends darlington_amp
