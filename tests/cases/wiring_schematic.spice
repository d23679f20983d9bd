* schematic of the hand-written RC cases: both halves, two Q1 and two Q2 units each
.subckt darlington_amp inp inn outp outn vdd vss
XQ1P_1 tp inp b2p vss npn13G2 Nx=2
XQ1P_2 tp inp b2p vss npn13G2 Nx=2
XQ2P_1 outp b2p e2p_1 vss npn13G2 Nx=5
XQ2P_2 outp b2p e2p_2 vss npn13G2 Nx=5
XREP_1 e2p_1 vss vss rppd w=40u l=0.502u b=0 m=1
XREP_2 e2p_2 vss vss rppd w=40u l=0.502u b=0 m=1
XRLBP tp outp vss rppd w=12u l=2.7u b=0 m=1
XRF1P tp fp vss rppd w=2u l=0.61u b=0 m=1
XRF2P fp inp vss rppd w=2u l=0.81u b=0 m=1
XCBP tp fp cap_cmim w=3u l=3u m=1
XQ1N_1 tn inn b2n vss npn13G2 Nx=2
XQ1N_2 tn inn b2n vss npn13G2 Nx=2
XQ2N_1 outn b2n e2n_1 vss npn13G2 Nx=5
XQ2N_2 outn b2n e2n_2 vss npn13G2 Nx=5
XREN_1 e2n_1 vss vss rppd w=40u l=0.502u b=0 m=1
XREN_2 e2n_2 vss vss rppd w=40u l=0.502u b=0 m=1
XRLBN tn outn vss rppd w=12u l=2.7u b=0 m=1
XRF1N tn fn vss rppd w=2u l=0.61u b=0 m=1
XRF2N fn inn vss rppd w=2u l=0.81u b=0 m=1
XCBN tn fn cap_cmim w=3u l=3u m=1
.ends darlington_amp
