* Matched 6 dB T pad for 50 ohm between ports b and c
R1 b mid 16.61394246
R3 mid 0 66.93104065
R2 mid c 16.61394246
