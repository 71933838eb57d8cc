Transconductor G and excess delay of every variant, outputs held at 0.9 V

vdd vdd 0 {vdd}
vinp inp 0 dc 0.9 ac 0.5
vinn inn 0 dc 0.9 ac 0.5 180

* one bias current per transconductor
iba vdd iba 5u
ibb vdd ibb 5u
ibc vdd ibc 5u
ibd vdd ibd 5u

xa vdd 0 inp inn iba a1p a1n sapt_ota_13
xb vdd 0 inp inn ibb b1p b1n b2p b2n sapt_ota_13_13
xc vdd 0 inp inn ibc c1p c1n c2p c2n sapt_ota_13_24
xd vdd 0 inp inn ibd d1p d1n d2p d2n sapt_ota_13_10

* output holds
va1p a1p 0 0.9
va1n a1n 0 0.9
vb1p b1p 0 0.9
vb1n b1n 0 0.9
vb2p b2p 0 0.9
vb2n b2n 0 0.9
vc1p c1p 0 0.9
vc1n c1n 0 0.9
vc2p c2p 0 0.9
vc2n c2n 0 0.9
vd1p d1p 0 0.9
vd1n d1n 0 0.9
vd2p d2p 0 0.9
vd2n d2n 0 0.9

.control
set num_threads=1
save va1p#branch va1n#branch vb1p#branch vb1n#branch vb2p#branch vb2n#branch vc1p#branch vc1n#branch vc2p#branch vc2n#branch vd1p#branch vd1n#branch vd2p#branch vd2n#branch

* G from the low-frequency current of the unit copy
ac lin 1 1e3 1e3
let g_13_us = 2*mag(i(va1p))*1e6
let g_13_13_us = 2*mag(i(vb1p))*1e6
let g_13_24_us = 2*mag(i(vc1p))*1e6
let g_13_10_us = 2*mag(i(vd1p))*1e6
let copy_13_13 = mag(i(vb2p))/mag(i(vb1p))
let copy_13_24 = mag(i(vc2p))/mag(i(vc1p))*13/24
let copy_13_10 = mag(i(vd2p))/mag(i(vd1p))*13/10
print g_13_us g_13_13_us g_13_24_us g_13_10_us
print copy_13_13 copy_13_24 copy_13_10

* excess delay from the 5 MHz phase of each output
ac lin 1 5e6 5e6
let w = 2*pi*5e6
let t_13_ns = -cph(i(va1p))/w*1e9
let t_13_13_ns = -cph(i(vb2p))/w*1e9
let t_13_24_ns = -cph(i(vc2p))/w*1e9
let t_13_10_ns = -cph(i(vd2p))/w*1e9
print t_13_ns t_13_13_ns t_13_24_ns t_13_10_ns
.endc
.end
