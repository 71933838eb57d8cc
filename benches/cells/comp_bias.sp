Compensation bias vp and replica tracking at compensation codes 0 and 7

* supply and one copy at each end of the code range
vsup vdd 0 {vdd}
i0 vdd ib0 5u
i7 vdd ib7 5u
x0 vdd 0 ib0 0 0 0 vp0 sapt_comp_bias
x7 vdd 0 ib7 vdd vdd vdd vp7 sapt_comp_bias

.control
set num_threads=1
save vdd vp0 vp7 x0.xcore.x x0.xcore.r x7.xcore.x x7.xcore.r
op

* vp and the headroom of the output stage at the highest vp
let vp_0_v = v(vp0)
let vp_7_v = v(vp7)
let headroom_0_mv = (v(vdd) - v(vp0))*1e3
print vp_0_v vp_7_v headroom_0_mv

* replica drain against the tap string, code 0 then code 7
let track_error_pct = (v(x0.xcore.x)/v(x0.xcore.r) - 1)*100
print track_error_pct
let track_error_pct = (v(x7.xcore.x)/v(x7.xcore.r) - 1)*100
print track_error_pct
.endc
.end
