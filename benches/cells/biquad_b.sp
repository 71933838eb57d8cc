Biquad B gain from a unit transconductor's input to n4
.include $ROOT/spice/sapt_comp_bias.spice

* supply, bench currents and reference
vsup vdd 0 {vdd}
ibin vdd ib_in 5u
ibb1 vdd ib_b1 5u
ibb2 vdd ib_b2 5u
ibcm3 vdd ib_cm3 5u
ibcm4 vdd ib_cm4 5u
vref vref 0 0.9

* switch gates from the compensation bias at code 4, cutoff code 16
ibcomp vdd ib_comp 5u
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 vdd 0
xcomp vdd 0 ib_comp c0 c1 c2 vp sapt_comp_bias
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
eb4 b4 0 vp 0 1

* drive n3 as A2 does, from a unit copy at the common mode
vinp inp 0 dc 0.9 ac 0.5
vinn inn 0 dc 0.9 ac 0.5 180
xin vdd 0 inp inn ib_in n3p n3n sapt_ota_13

xb vdd 0 n3p n3n n4p n4n vref vp b0 b1 b2 b3 b4 ib_b1 ib_b2 ib_cm3 ib_cm4 sapt_biquad_b

.control
set num_threads=1
save n4p n4n

* common mode of n4 and the gain at 10 kHz, where biquad B is flat at 0 dB
op
let n4_cm_error_mv = ((v(n4p) + v(n4n))/2 - 0.9)*1e3
print n4_cm_error_mv
ac lin 1 1e4 1e4
let gain_db = db(mag(v(n4p) - v(n4n)))
print gain_db
.endc
.end
