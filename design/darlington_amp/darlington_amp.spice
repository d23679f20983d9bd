* darlington_amp: differential Darlington feedback amplifier, written by lewtrim write
* from design/darlington_amp/sizing.tcl
.subckt darlington_amp inp inn outp outn vdd vss ibias

* bias from the ibias pin, tail sink of both halves
XMREF ibias ibias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=1
XMT_1 s ibias vss vss sg13_hv_nmos w=311.95u l=0.5u ng=50 m=1
XMT_2 s ibias vss vss sg13_hv_nmos w=311.95u l=0.5u ng=50 m=1
XMT_3 s ibias vss vss sg13_hv_nmos w=311.95u l=0.5u ng=50 m=1
XMT_4 s ibias vss vss sg13_hv_nmos w=311.95u l=0.5u ng=50 m=1

* half p
XQ1P_1 tp inp b2p vss npn13G2 Nx=2
XQ1P_2 tp inp b2p vss npn13G2 Nx=2
XQ1P_3 tp inp b2p vss npn13G2 Nx=2
XQ1P_4 tp inp b2p vss npn13G2 Nx=2
XQ1P_5 tp inp b2p vss npn13G2 Nx=2
XQ1P_6 tp inp b2p vss npn13G2 Nx=2
XQ2P_1 outp b2p e2p_1 vss npn13G2 Nx=4
XQ2P_2 outp b2p e2p_2 vss npn13G2 Nx=4
XQ2P_3 outp b2p e2p_3 vss npn13G2 Nx=4
XQ2P_4 outp b2p e2p_4 vss npn13G2 Nx=4
XQ2P_5 outp b2p e2p_5 vss npn13G2 Nx=4
XQ2P_6 outp b2p e2p_6 vss npn13G2 Nx=4
XREP_1 e2p_1 s vss rppd w=166.665u l=0.51u b=0 m=1
XREP_2 e2p_2 s vss rppd w=166.665u l=0.51u b=0 m=1
XREP_3 e2p_3 s vss rppd w=166.665u l=0.51u b=0 m=1
XREP_4 e2p_4 s vss rppd w=166.665u l=0.51u b=0 m=1
XREP_5 e2p_5 s vss rppd w=166.665u l=0.51u b=0 m=1
XREP_6 e2p_6 s vss rppd w=166.665u l=0.51u b=0 m=1
XMBP b2p ibias vss vss sg13_hv_nmos w=100u l=0.5u ng=20 m=1
XRLAP vdd tp vss rppd w=16u l=7.91u b=0 m=1
XRLBP tp outp vss rppd w=14u l=2.57u b=0 m=1
XRF1P tp fp vss rppd w=2u l=0.5u b=0 m=1
XRF2P fp inp vss rppd w=2u l=0.5u b=0 m=1
XCBP fp inp cap_cmim w=4.08u l=3u m=1
XCNP outn b2p cap_cmim w=5.5u l=5u m=1

* half n
XQ1N_1 tn inn b2n vss npn13G2 Nx=2
XQ1N_2 tn inn b2n vss npn13G2 Nx=2
XQ1N_3 tn inn b2n vss npn13G2 Nx=2
XQ1N_4 tn inn b2n vss npn13G2 Nx=2
XQ1N_5 tn inn b2n vss npn13G2 Nx=2
XQ1N_6 tn inn b2n vss npn13G2 Nx=2
XQ2N_1 outn b2n e2n_1 vss npn13G2 Nx=4
XQ2N_2 outn b2n e2n_2 vss npn13G2 Nx=4
XQ2N_3 outn b2n e2n_3 vss npn13G2 Nx=4
XQ2N_4 outn b2n e2n_4 vss npn13G2 Nx=4
XQ2N_5 outn b2n e2n_5 vss npn13G2 Nx=4
XQ2N_6 outn b2n e2n_6 vss npn13G2 Nx=4
XREN_1 e2n_1 s vss rppd w=166.665u l=0.51u b=0 m=1
XREN_2 e2n_2 s vss rppd w=166.665u l=0.51u b=0 m=1
XREN_3 e2n_3 s vss rppd w=166.665u l=0.51u b=0 m=1
XREN_4 e2n_4 s vss rppd w=166.665u l=0.51u b=0 m=1
XREN_5 e2n_5 s vss rppd w=166.665u l=0.51u b=0 m=1
XREN_6 e2n_6 s vss rppd w=166.665u l=0.51u b=0 m=1
XMBN b2n ibias vss vss sg13_hv_nmos w=100u l=0.5u ng=20 m=1
XRLAN vdd tn vss rppd w=16u l=7.91u b=0 m=1
XRLBN tn outn vss rppd w=14u l=2.57u b=0 m=1
XRF1N tn fn vss rppd w=2u l=0.5u b=0 m=1
XRF2N fn inn vss rppd w=2u l=0.5u b=0 m=1
XCBN fn inn cap_cmim w=4.08u l=3u m=1
XCNN outp b2n cap_cmim w=5.5u l=5u m=1
.ends darlington_amp
