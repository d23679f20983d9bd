darlington_amp differential noise figure at 5 GHz

Vsupply vdd 0 {vdd}
Xdut inp inn outp outn vdd 0 darlington_amp

* ideal differential drive around the input level
Vdrive drive 0 dc 0 ac 1
Vcommon common 0 dc 0
Esource1 source1 common drive 0 0.5
Esource2 source2 common drive 0 -0.5

* 100 ohm differential source and load, 50 ohm each side
* The source resistors are noiseless and their noise at 290 K is added by hand below: ngspice 45
* gives a resistor with temp=16.85 a noise temperature of 317 K, its temp plus TNOM. The loads are
* noiseless because the noise figure counts what the block adds, not what it drives.
Rsource1 source1 inp 1e12 noisy=0
Rsource2 source2 inn 1e12 noisy=0
Vload1 load1 0 dc 0
Vload2 load2 0 dc 0
Rload1 load1 outp 1e12 noisy=0
Rload2 load2 outn 1e12 noisy=0

.control
set num_threads=1
* Under KLU an operating point of the extracted block fails at a few corners under one gmin and
* converges under another, in no order that we found. The deck starts at 1e-14 S, and the runner
* tries 1e-13 and 1e-12 S after a failed operating point, changing only this line.
option gmin=1e-14

* open-port levels
op
let vcm_in_v = (v(inp) + v(inn)) / 2
let vcm_out_v = (v(outp) + v(outn)) / 2
print vcm_in_v vcm_out_v

* one level for each port pair
alter vcommon dc = $&vcm_in_v
alter vload1 dc = $&vcm_out_v
alter vload2 dc = $&vcm_out_v
alter rsource1 = 50
alter rsource2 = 50
alter rload1 = 50
alter rload2 = 50

op
let vsrc_in_diff_v = v(source1) - v(source2)
let i_inp_ua = -i(esource1) * 1e6
let i_inn_ua = -i(esource2) * 1e6
let i_outp_ua = -i(vload1) * 1e6
let i_outn_ua = -i(vload2) * 1e6
print vsrc_in_diff_v i_inp_ua i_inn_ua i_outp_ua i_outn_ua

* noise of the block referred to the drive, against the source's own at 290 K
option sparse
noise v(outp,outn) vdrive lin 1 5e9 5e9
let added_v2 = inoise_spectrum ^ 2
let source_v2 = 4 * 1.380649e-23 * 290 * 100
let nf_5ghz_db = 10 * log10(1 + added_v2 / source_v2)

* A block without gain would read 0 dB, since ngspice then refers no noise to the input.
* This division fails the run in that case.
let vgain_5ghz_db = 10 * log10(onoise_spectrum ^ 2 / added_v2)
print vgain_5ghz_db nf_5ghz_db
.endc

.end
