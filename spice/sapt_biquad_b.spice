* Biquad B
.subckt sapt_biquad_b vdd vss n3p n3n n4p n4n vref vp b0 b1 b2 b3 b4 ib_b1 ib_b2 ib_cm3 ib_cm4

* loop transconductors
xb1 vdd vss n3p n3n ib_b1 n4p n4n n3n n3p sapt_ota_13_10
xb2 vdd vss n4p n4n ib_b2 n3n n3p sapt_ota_13

* common-mode control
xcm3 vdd vss n3p n3n vref ib_cm3 sapt_cmfb_36
xcm4 vdd vss n4p n4n vref ib_cm4 sapt_cmfb_13

* integrating capacitors
xc3p n3p vss vp b0 b1 b2 b3 b4 sapt_cap_array_damped
xc3n n3n vss vp b0 b1 b2 b3 b4 sapt_cap_array_damped
xc4p n4p vss vp b0 b1 b2 b3 b4 sapt_cap_array_n4
xc4n n4n vss vp b0 b1 b2 b3 b4 sapt_cap_array_n4
.ends sapt_biquad_b
