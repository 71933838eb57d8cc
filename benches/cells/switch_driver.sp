Bit line driver high level and rise into the bit line load

* supply, vp near its lowest code and the pin
vsup vdd 0 {vdd}
vvp vp 0 0.9
vpin pin 0 pulse(0 {vdd} 10n 100p 100p 40n 100n)

* bit line across eight arrays
x1 vdd 0 vp pin bit sapt_switch_driver
cbit bit 0 150f

.control
set num_threads=1
save bit vp
tran 10p 50n

* high level and rise from the pin's rising edge
meas tran bit_high find v(bit) at=45n
meas tran bit_low find v(bit) at=9n
let bit_high_error_mv = (bit_high - 0.9)*1e3
let bit_low_mv = bit_low*1e3
meas tran t10 when v(bit)=0.09 rise=1
meas tran t90 when v(bit)=0.81 rise=1
let rise_ns = (t90 - t10)*1e9
print bit_high_error_mv bit_low_mv rise_ns
.endc
.end
