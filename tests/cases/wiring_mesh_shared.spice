* wiring_mesh.spice with CB's terminal on the tap moved onto RLB's piece, so that the two share one
* point of the mesh
.subckt darlington_amp inp inn outp outn vdd vss
X0 tp inp b2p vss npn13g2 nx=2
X1 tp inp b2p vss npn13g2 nx=2
X2 outp b2p e2p_1 vss npn13g2 nx=5
X3 outp b2p e2p_2 vss npn13g2 nx=5
X4 e2p_1__emitter0xt0 vss__label5xt1 vss__label5xt0 rppd l=0.502u w=40u
X5 vss__label5xt1 e2p_2__emitter1xt0 vss__label5xt2 rppd l=0.502u w=40u
X6 tp__label12xt0 outp__label2xt0 vss__label5xt0 rppd l=2.7u w=12u
X7 fp__label9xt2 inp__label0xt0 vss__label5xt0 rppd l=0.81u w=1u
X8 fp__label9xt2 inp__label0xt1 vss__label5xt0 rppd l=0.81u w=1u
X9 vss__label5xt0 vss__label5xt1 vss__label5xt0 rppd l=2.7u w=12u
X10 tp__label12xt2 fp__label9xt1 vss__label5xt0 rppd l=0.61u w=2u
X11 tp__label12xt0 fp cap_cmim l=3u w=3u
X12 tn inn b2n vss npn13g2 nx=2
X13 tn inn b2n vss npn13g2 nx=2
X14 outn b2n e2n_1 vss npn13g2 nx=5
X15 outn b2n e2n_2 vss npn13g2 nx=5
X16 e2n_1__emitter2xt0 vss__label5xt1 vss__label5xt0 rppd l=0.502u w=40u
X17 e2n_2__emitter3xt0 vss__label5xt0 vss__label5xt2 rppd l=0.502u w=40u
X18 tn__label11xt2 outn__label3xt0 vss__label5xt0 rppd l=2.7u w=12u
X19 fn__label10xt0 inn__label1xt0 vss__label5xt0 rppd l=0.81u w=2u
X20 tn__label11xt0 fn vss__label5xt0 rppd l=0.61u w=2u
X21 tn__label11xt1 fn cap_cmim l=3u w=3u
Rw0 e2p_1 e2p_1__emitter0xn1 1
Rw1 e2p_1 e2p_1__emitter0xn2 2
Rw2 e2p_1__emitter0xn1 e2p_1__emitter0xt0 2
Rw3 e2p_1__emitter0xn2 e2p_1__emitter0xt0 1
Rw4 e2p_1__emitter0xn1 e2p_1__emitter0xn2 1
Rw5 e2p_2 e2p_2__emitter1xt0 2.6
Rw6 outp outp__label2xn0 4
Rw7 outp__label2xn0 outp__label2xn1 10
Rw8 outp__label2xn1 outp__label2xt0 10
Rw9 outp__label2xn0 outp__label2xt0 30
Rw10 outp__label2xn0 outp__label2xn2 7
Rw11 outp__label2xn3 outp__label2xn4 5
Rw12 inp inp__label0xt0 10
Rw13 inp inp__label0xt1 10
Rw14 inp__label0xt0 inp__label0xt1 1000
Rw15 fp fp__label9xt1 20
Rw16 fp fp__label9xt2 30
Rw17 fp__label9xt1 fp__label9xt2 50
Rw18 e2n_1 e2n_1__emitter2xt0 3
Rw19 e2n_2 e2n_2__emitter3xt0 5
Rw20 outn outn__label3xt0 24
Rw21 inn inn__label1xt0 7
Rw22 fn fn__label10xt0 8
Rw23 tn tn__label11xt0 7
Rw24 tn tn__label11xn0 2
Rw28 tn__label11xn0 tn__label11xt2 3
Rw29 tn__label11xn0 tn__label11xt1 4
Rw30 tp tp__label12xn0 2
Rw31 tp__label12xn0 tp__label12xt0 3
Rw32 tp__label12xn0 tp__label12xt1 4
Rw33 tp tp__label12xt2 5
Rw25 vss vss__label5xt0 0.5
Rw26 vss__label5xt0 vss__label5xt1 0.5
Rw27 vss__label5xt1 vss__label5xt2 1e12
Cw0 outp__label2xt0 vss__label5xt0 2e-15
Cw1 e2p_1__emitter0xt0 vss 1e-15
Cw2 inp__label0xt1 inn__label1xt0 0.5e-15
Rfloat0 net_1_2_n3 0 1e15
.ends darlington_amp
