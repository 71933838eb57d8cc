Biquad A gain from its input to n2
.include $ROOT/spice/sapt_comp_bias.spice

* supply, bench currents and reference
vsup vdd 0 {vdd}
ibgin vdd ib_gin 5u
iba1 vdd ib_a1 5u
iba2 vdd ib_a2 5u
ibcm1 vdd ib_cm1 5u
ibcm2 vdd ib_cm2 5u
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

* input at the common mode, output of A2 held as biquad B's node would be
vinp inp 0 dc 0.9 ac 0.5
vinn inn 0 dc 0.9 ac 0.5 180
vn3p n3p 0 0.9
vn3n n3n 0 0.9

xa vdd 0 inp inn n2p n2n n3p n3n vref vp b0 b1 b2 b3 b4 ib_gin ib_a1 ib_a2 ib_cm1 ib_cm2 sapt_biquad_a

.control
set num_threads=1
save n2p n2n

* common mode of n2 and the gain at 10 kHz, where biquad A is flat at 0 dB
op
let n2_cm_error_mv = ((v(n2p) + v(n2n))/2 - 0.9)*1e3
print n2_cm_error_mv
ac lin 1 1e4 1e4
let gain_db = db(mag(v(n2p) - v(n2n)))
print gain_db
.endc
.end
