* darlington_amp: differential Darlington feedback amplifier, first cut (hand-sized)
.subckt darlington_amp inp inn outp outn vdd vss

* bias reference, shared by both halves
XRREF vdd nbias vss rppd w=2u l=20u b=0 m=1
XMREF nbias nbias vss vss sg13_hv_nmos w=5u l=1u ng=1 m=1

* half p
XQ1P_1 tp inp b2p vss npn13G2 Nx=2
XQ1P_2 tp inp b2p vss npn13G2 Nx=2
XQ1P_3 tp inp b2p vss npn13G2 Nx=2
XQ1P_4 tp inp b2p vss npn13G2 Nx=2
XQ2P_1 outp b2p e2p vss npn13G2 Nx=5
XQ2P_2 outp b2p e2p vss npn13G2 Nx=5
XQ2P_3 outp b2p e2p vss npn13G2 Nx=5
XQ2P_4 outp b2p e2p vss npn13G2 Nx=5
XMBP b2p nbias vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1
XREP e2p vss vss rppd w=10u l=0.5u b=0 m=1
XRLAP vdd tp vss rppd w=4u l=1.8u b=0 m=1
XRLBP tp outp vss rppd w=4u l=0.7u b=0 m=1
XRF1P tp fp vss rppd w=2u l=1.27u b=0 m=1
XRF2P fp inp vss rppd w=2u l=1.27u b=0 m=1
XCBP tp fp cap_cmim w=5.8u l=5.8u m=1

* half n
XQ1N_1 tn inn b2n vss npn13G2 Nx=2
XQ1N_2 tn inn b2n vss npn13G2 Nx=2
XQ1N_3 tn inn b2n vss npn13G2 Nx=2
XQ1N_4 tn inn b2n vss npn13G2 Nx=2
XQ2N_1 outn b2n e2n vss npn13G2 Nx=5
XQ2N_2 outn b2n e2n vss npn13G2 Nx=5
XQ2N_3 outn b2n e2n vss npn13G2 Nx=5
XQ2N_4 outn b2n e2n vss npn13G2 Nx=5
XMBN b2n nbias vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1
XREN e2n vss vss rppd w=10u l=0.5u b=0 m=1
XRLAN vdd tn vss rppd w=4u l=1.8u b=0 m=1
XRLBN tn outn vss rppd w=4u l=0.7u b=0 m=1
XRF1N tn fn vss rppd w=2u l=1.27u b=0 m=1
XRF2N fn inn vss rppd w=2u l=1.27u b=0 m=1
XCBN tn fn cap_cmim w=5.8u l=5.8u m=1
.ends darlington_amp
