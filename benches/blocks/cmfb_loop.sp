CMFB common-mode loop gain by Tian's method
.include header.spice
.include $ROOT/spice/sapt_cmfb.spice

* supply, reference and bias
vsup vdd 0 {vdd}
vref vref 0 0.9

* case 1: 50 fingers, 3.5 pF per side
ib1 vdd ib1 5u
ip1 vdd np1 192.3077u
rp1 vdd np1 10meg
in1 vdd nn1 192.3077u
rn1 vdd nn1 10meg
cp1 np1 0 3.5p
cn1 nn1 0 3.5p
xsense1 vdd 0 np1 nn1 vref ib1 vgy1 vc1 sapt_cmfb_sense rdeg=1068.32
xsink1 0 np1 nn1 vgx1 vc1 sapt_cmfb_sink_50
vi1 vgx1 vgy1 dc 0 ac 0
ii1 0 vgx1 dc 0 ac 0

* case 2: 50 fingers, 6.5 pF per side
ib2 vdd ib2 5u
ip2 vdd np2 192.3077u
rp2 vdd np2 10meg
in2 vdd nn2 192.3077u
rn2 vdd nn2 10meg
cp2 np2 0 6.5p
cn2 nn2 0 6.5p
xsense2 vdd 0 np2 nn2 vref ib2 vgy2 vc2 sapt_cmfb_sense rdeg=1068.32
xsink2 0 np2 nn2 vgx2 vc2 sapt_cmfb_sink_50
vi2 vgx2 vgy2 dc 0 ac 0
ii2 0 vgx2 dc 0 ac 0

* case 3: 13 fingers, 3.5 pF per side
ib3 vdd ib3 5u
ip3 vdd np3 50.0000u
rp3 vdd np3 10meg
in3 vdd nn3 50.0000u
rn3 vdd nn3 10meg
cp3 np3 0 3.5p
cn3 nn3 0 3.5p
xsense3 vdd 0 np3 nn3 vref ib3 vgy3 vc3 sapt_cmfb_sense rdeg=2349.76
xsink3 0 np3 nn3 vgx3 vc3 sapt_cmfb_sink_13
vi3 vgx3 vgy3 dc 0 ac 0
ii3 0 vgx3 dc 0 ac 0

* case 4: 13 fingers, 6.5 pF per side
ib4 vdd ib4 5u
ip4 vdd np4 50.0000u
rp4 vdd np4 10meg
in4 vdd nn4 50.0000u
rn4 vdd nn4 10meg
cp4 np4 0 6.5p
cn4 nn4 0 6.5p
xsense4 vdd 0 np4 nn4 vref ib4 vgy4 vc4 sapt_cmfb_sense rdeg=2349.76
xsink4 0 np4 nn4 vgx4 vc4 sapt_cmfb_sink_13
vi4 vgx4 vgy4 dc 0 ac 0
ii4 0 vgx4 dc 0 ac 0

* case 5: 36 fingers, 3.5 pF per side
ib5 vdd ib5 5u
ip5 vdd np5 138.4615u
rp5 vdd np5 10meg
in5 vdd nn5 138.4615u
rn5 vdd nn5 10meg
cp5 np5 0 3.5p
cn5 nn5 0 3.5p
xsense5 vdd 0 np5 nn5 vref ib5 vgy5 vc5 sapt_cmfb_sense rdeg=1364
xsink5 0 np5 nn5 vgx5 vc5 sapt_cmfb_sink_36
vi5 vgx5 vgy5 dc 0 ac 0
ii5 0 vgx5 dc 0 ac 0

* case 6: 36 fingers, 6.5 pF per side
ib6 vdd ib6 5u
ip6 vdd np6 138.4615u
rp6 vdd np6 10meg
in6 vdd nn6 138.4615u
rn6 vdd nn6 10meg
cp6 np6 0 6.5p
cn6 nn6 0 6.5p
xsense6 vdd 0 np6 nn6 vref ib6 vgy6 vc6 sapt_cmfb_sense rdeg=1364
xsink6 0 np6 nn6 vgx6 vc6 sapt_cmfb_sink_36
vi6 vgx6 vgy6 dc 0 ac 0
ii6 0 vgx6 dc 0 ac 0

.control
set num_threads=1
save vgx1 vi1#branch np1 nn1 vgx2 vi2#branch np2 nn2 vgx3 vi3#branch np3 nn3 vgx4 vi4#branch np4 nn4 vgx5 vi5#branch np5 nn5 vgx6 vi6#branch np6 nn6
op
let cm_err_1_mv = ((v(np1) + v(nn1))/2 - 0.9)*1e3
let cm_err_2_mv = ((v(np2) + v(nn2))/2 - 0.9)*1e3
let cm_err_3_mv = ((v(np3) + v(nn3))/2 - 0.9)*1e3
let cm_err_4_mv = ((v(np4) + v(nn4))/2 - 0.9)*1e3
let cm_err_5_mv = ((v(np5) + v(nn5))/2 - 0.9)*1e3
let cm_err_6_mv = ((v(np6) + v(nn6))/2 - 0.9)*1e3
print cm_err_1_mv cm_err_2_mv cm_err_3_mv cm_err_4_mv cm_err_5_mv cm_err_6_mv
alter vi1 acmag=1
alter vi2 acmag=1
alter vi3 acmag=1
alter vi4 acmag=1
alter vi5 acmag=1
alter vi6 acmag=1
ac dec 40 10 1g
alter vi1 acmag=0
alter vi2 acmag=0
alter vi3 acmag=0
alter vi4 acmag=0
alter vi5 acmag=0
alter vi6 acmag=0
alter ii1 acmag=1
alter ii2 acmag=1
alter ii3 acmag=1
alter ii4 acmag=1
alter ii5 acmag=1
alter ii6 acmag=1
ac dec 40 10 1g
* 50 fingers at 3.5 pF
let t = -1/(1-1/(2*(ac1.i(vi1)*ac2.v(vgx1)-ac1.v(vgx1)*ac2.i(vi1))+ac1.v(vgx1)+ac2.i(vi1)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_50f_3p5pf_hz when tdb=0 cross=last
meas ac ph_50f_3p5pf find tph when tdb=0 cross=last
let pm_50f_3p5pf_deg = 180 + ph_50f_3p5pf - 360*floor((180 + ph_50f_3p5pf)/360)
print pm_50f_3p5pf_deg
* 50 fingers at 6.5 pF
let t = -1/(1-1/(2*(ac1.i(vi2)*ac2.v(vgx2)-ac1.v(vgx2)*ac2.i(vi2))+ac1.v(vgx2)+ac2.i(vi2)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_50f_6p5pf_hz when tdb=0 cross=last
meas ac ph_50f_6p5pf find tph when tdb=0 cross=last
let pm_50f_6p5pf_deg = 180 + ph_50f_6p5pf - 360*floor((180 + ph_50f_6p5pf)/360)
print pm_50f_6p5pf_deg
* 13 fingers at 3.5 pF
let t = -1/(1-1/(2*(ac1.i(vi3)*ac2.v(vgx3)-ac1.v(vgx3)*ac2.i(vi3))+ac1.v(vgx3)+ac2.i(vi3)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_13f_3p5pf_hz when tdb=0 cross=last
meas ac ph_13f_3p5pf find tph when tdb=0 cross=last
let pm_13f_3p5pf_deg = 180 + ph_13f_3p5pf - 360*floor((180 + ph_13f_3p5pf)/360)
print pm_13f_3p5pf_deg
* 13 fingers at 6.5 pF
let t = -1/(1-1/(2*(ac1.i(vi4)*ac2.v(vgx4)-ac1.v(vgx4)*ac2.i(vi4))+ac1.v(vgx4)+ac2.i(vi4)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_13f_6p5pf_hz when tdb=0 cross=last
meas ac ph_13f_6p5pf find tph when tdb=0 cross=last
let pm_13f_6p5pf_deg = 180 + ph_13f_6p5pf - 360*floor((180 + ph_13f_6p5pf)/360)
print pm_13f_6p5pf_deg
* 36 fingers at 3.5 pF
let t = -1/(1-1/(2*(ac1.i(vi5)*ac2.v(vgx5)-ac1.v(vgx5)*ac2.i(vi5))+ac1.v(vgx5)+ac2.i(vi5)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_36f_3p5pf_hz when tdb=0 cross=last
meas ac ph_36f_3p5pf find tph when tdb=0 cross=last
let pm_36f_3p5pf_deg = 180 + ph_36f_3p5pf - 360*floor((180 + ph_36f_3p5pf)/360)
print pm_36f_3p5pf_deg
* 36 fingers at 6.5 pF
let t = -1/(1-1/(2*(ac1.i(vi6)*ac2.v(vgx6)-ac1.v(vgx6)*ac2.i(vi6))+ac1.v(vgx6)+ac2.i(vi6)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_36f_6p5pf_hz when tdb=0 cross=last
meas ac ph_36f_6p5pf find tph when tdb=0 cross=last
let pm_36f_6p5pf_deg = 180 + ph_36f_6p5pf - 360*floor((180 + ph_36f_6p5pf)/360)
print pm_36f_6p5pf_deg
.endc
.end
