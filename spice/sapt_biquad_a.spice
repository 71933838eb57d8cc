* Biquad A
.subckt sapt_biquad_a vdd vss inp inn n2p n2n n3p n3n vref vp b0 b1 b2 b3 b4 ib_gin ib_a1 ib_a2 ib_cm1 ib_cm2

* input and loop transconductors
xgin vdd vss inp inn ib_gin n1p n1n sapt_ota_13
xa1 vdd vss n1p n1n ib_a1 n2p n2n n1n n1p sapt_ota_13_24
xa2 vdd vss n2p n2n ib_a2 n1n n1p n3p n3n sapt_ota_13_13

* common-mode control
xcm1 vdd vss n1p n1n vref ib_cm1 sapt_cmfb_50
xcm2 vdd vss n2p n2n vref ib_cm2 sapt_cmfb_13

* integrating capacitors
xc1p n1p vss vp b0 b1 b2 b3 b4 sapt_cap_array_damped
xc1n n1n vss vp b0 b1 b2 b3 b4 sapt_cap_array_damped
xc2p n2p vss vp b0 b1 b2 b3 b4 sapt_cap_array
xc2n n2n vss vp b0 b1 b2 b3 b4 sapt_cap_array
.ends sapt_biquad_a
