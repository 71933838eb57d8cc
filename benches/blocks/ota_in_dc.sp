Input transconductor DC transfer against input common mode
.include header.spice
.include $ROOT/spice/sapt_ota.spice

vdd vdd 0 {vdd}
ib vdd ib 5u
vcm cm 0 0.7
vid id 0 0
einp inp cm id 0 0.5
einn inn cm id 0 -0.5

xi vdd 0 inp inn ib op on sapt_ota_13
vop op 0 0.9
von on 0 0.9

.control
set num_threads=1
save vop#branch von#branch xi.xc.sp xi.xc.sn xi.xc.tp xi.xc.tn xi.dp xi.dn
save @m.xi.xc.xmtp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xi.xc.xmtn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xi.xc.xmp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xi.xc.xmn.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* gates at 0.7 V
dc vid -0.2 0.2 0.01
let io = (i(vop) - i(von))/2
let gd = 2*deriv(io)
let tail_p = v(xi.xc.sp) - v(xi.xc.tp)
let tail_n = v(xi.xc.sn) - v(xi.xc.tn)
let margin_p = tail_p - @m.xi.xc.xmtp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_n = tail_n - @m.xi.xc.xmtn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas dc g_cm07 find gd at=0
meas dc v_source_cm07 find v(xi.xc.sp) at=0
let tail_vds_min_cm07 = vecmin(tail_p)
print tail_vds_min_cm07
let tail_margin_min_cm07 = vecmin(margin_p)
print tail_margin_min_cm07
meas dc i_out_diff_02_cm07 find io at=0.2
let tail_vds_zero = tail_p[20]
let tail_vdsat_zero = @m.xi.xc.xmtp.msky130_fd_pr__nfet_01v8_lvt[vdsat][20]
print tail_vds_zero tail_vdsat_zero

* gates at 0.9 V
alter vcm dc=0.9
dc vid -0.2 0.2 0.01
let io = (i(vop) - i(von))/2
let gd = 2*deriv(io)
let tail_p = v(xi.xc.sp) - v(xi.xc.tp)
let margin_p = tail_p - @m.xi.xc.xmtp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas dc g_cm09 find gd at=0
meas dc v_source_cm09 find v(xi.xc.sp) at=0
let tail_vds_min_cm09 = vecmin(tail_p)
print tail_vds_min_cm09
let tail_margin_min_cm09 = vecmin(margin_p)
print tail_margin_min_cm09
meas dc i_out_diff_02_cm09 find io at=0.2

* gates at 1.1 V, pair saturation
alter vcm dc=1.1
dc vid -0.2 0.2 0.01
let io = (i(vop) - i(von))/2
let gd = 2*deriv(io)
let pair_p = v(xi.dp) - v(xi.xc.sp) - @m.xi.xc.xmp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_n = v(xi.dn) - v(xi.xc.sn) - @m.xi.xc.xmn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas dc g_cm11 find gd at=0
meas dc v_drain_cm11 find v(xi.dp) at=0
meas dc v_source_cm11 find v(xi.xc.sp) at=0
meas dc pair_margin_cm11 find pair_p at=0
let pair_margin_min_cm11 = vecmin(pair_n)
print pair_margin_min_cm11
.endc
.end
