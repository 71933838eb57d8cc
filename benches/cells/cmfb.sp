CMFB output common mode at rest and with the node pair swung apart

* supply, reference and a swept differential test current
vsup vdd 0 {vdd}
vref vref 0 0.9
isw 0 sw 0
vsw sw 0 0

* 50 fingers
ib1 vdd ib1 5u
ip1 vdd np1 192.3077u
rp1 vdd np1 10meg
in1 vdd nn1 192.3077u
rn1 vdd nn1 10meg
cp1 np1 0 5p
cn1 nn1 0 5p
fp1 0 np1 vsw 1
fn1 nn1 0 vsw 1
x1 vdd 0 np1 nn1 vref ib1 sapt_cmfb_50

* 36 fingers
ib2 vdd ib2 5u
ip2 vdd np2 138.4615u
rp2 vdd np2 10meg
in2 vdd nn2 138.4615u
rn2 vdd nn2 10meg
cp2 np2 0 5p
cn2 nn2 0 5p
fp2 0 np2 vsw 1
fn2 nn2 0 vsw 1
x2 vdd 0 np2 nn2 vref ib2 sapt_cmfb_36

* 13 fingers
ib3 vdd ib3 5u
ip3 vdd np3 50.0000u
rp3 vdd np3 10meg
in3 vdd nn3 50.0000u
rn3 vdd nn3 10meg
cp3 np3 0 5p
cn3 nn3 0 5p
fp3 0 np3 vsw 1
fn3 nn3 0 vsw 1
x3 vdd 0 np3 nn3 vref ib3 sapt_cmfb_13

.control
set num_threads=1
save np1 nn1 np2 nn2 np3 nn3

* common mode at rest
op
let cm_error_50_mv = ((v(np1) + v(nn1))/2 - 0.9)*1e3
let cm_error_36_mv = ((v(np2) + v(nn2))/2 - 0.9)*1e3
let cm_error_13_mv = ((v(np3) + v(nn3))/2 - 0.9)*1e3
print cm_error_50_mv cm_error_36_mv cm_error_13_mv

* common mode with 30 nA a side pushed differentially, which swings each pair by 0.3 to 0.5 V
alter isw dc=30n
op
let swing_50_v = v(np1) - v(nn1)
let swing_36_v = v(np2) - v(nn2)
let swing_13_v = v(np3) - v(nn3)
let cm_swing_error_50_mv = ((v(np1) + v(nn1))/2 - 0.9)*1e3
let cm_swing_error_36_mv = ((v(np2) + v(nn2))/2 - 0.9)*1e3
let cm_swing_error_13_mv = ((v(np3) + v(nn3))/2 - 0.9)*1e3
print swing_50_v swing_36_v swing_13_v
print cm_swing_error_50_mv cm_swing_error_36_mv cm_swing_error_13_mv
.endc
.end
