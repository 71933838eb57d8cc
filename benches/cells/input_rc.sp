Input network pole behind the bench's 200 Ohm sources

* differential source at the common mode
vinp srcp 0 dc 0.9 ac 0.5
vinn srcn 0 dc 0.9 ac 0.5 180
rsrcp srcp inp 200
rsrcn srcn inn 200
xin inp inn outp outn 0 sapt_input_rc

.control
set num_threads=1
save outp outn

* -3 dB frequency of the differential output
ac dec 100 1e5 1e9
let gain = db(mag(v(outp) - v(outn)))
meas ac pole_hz when gain=-3.0103 fall=1
let pole_mhz = pole_hz/1e6
print pole_mhz
.endc
.end
