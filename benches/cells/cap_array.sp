Capacitor array capacitance and branch tau at mid code
.include $ROOT/spice/sapt_comp_bias.spice

* compensation bias at code 7 drives vp as in the macro
* Code 7 of the re-centred tap string gives the branch tau that code 4 gave before the range was re-centred.
vsup vdd 0 {vdd}
iref vdd ib 5u
vc0 c0 vdd 0
vc1 c1 vdd 0
vc2 c2 vdd 0
xbias vdd 0 ib c0 c1 c2 vp sapt_comp_bias

* arrays at code 16, top held at 0.9 V
vtop tn 0 dc 0.9 ac 1
xn tn 0 vp 0 0 0 0 vp sapt_cap_array
vtopd tnd 0 dc 0.9 ac 1
xnd tnd 0 vp 0 0 0 0 vp sapt_cap_array_damped
vtop4 tn4 0 dc 0.9 ac 1
xn4 tn4 0 vp 0 0 0 0 vp sapt_cap_array_n4

.control
set num_threads=1
op
print v(vp)

* capacitance and phase lead at the cutoff frequency
ac lin 1 5meg 5meg
let omega = 2*pi*frequency
let y = -i(vtop)
let c16_pf = imag(y)/omega*1e12
let tau16_ns = real(y)/imag(y)/omega*1e9
let y = -i(vtopd)
let c16_damped_pf = imag(y)/omega*1e12
let y = -i(vtop4)
let c16_n4_pf = imag(y)/omega*1e12
let tau16_n4_ns = real(y)/imag(y)/omega*1e9
print c16_pf tau16_ns c16_damped_pf c16_n4_pf tau16_n4_ns
.endc
.end
