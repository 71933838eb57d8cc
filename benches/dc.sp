SapTrimLowpass gain, output common mode and offset at mid codes
.include $ROOT/spice/sapt_biquad_a.spice
.include $ROOT/spice/sapt_biquad_b.spice
.include $ROOT/spice/saptrimlowpass.spice
.include $ROOT/benches/ports.spice
.include $ROOT/benches/wire_loads.spice
.option klu

.control
set num_threads=1
save vdd srcp srcn outp outn xdut.vref

* reach the operating point through a 10 us ramp, as at power-up
* The start-up row settles within 3.3 us of the ramp, so 20 us leaves a quiet last 2 us to measure.
let supply = @vsupply[dc]
let common = @vinp[dc]
set supply = "$&supply"
set common = "$&common"
alter @vsupply[pwl] = [ 0 0 10u $supply ]
alter @iref[pwl] = [ 0 0 10u 10u ]
alter @vinp[pwl] = [ 0 0 10u $common ]
alter @vinn[pwl] = [ 0 0 10u $common ]
alter @vcut4[pwl] = [ 0 0 10u $supply ]
alter @vcomp2[pwl] = [ 0 0 10u $supply ]
tran 20n 20u 0 100n
meas tran outp_swing pp v(outp) from=18u to=20u
meas tran outn_swing pp v(outn) from=18u to=20u
meas tran outp_final find v(outp) at=20u
meas tran outn_final find v(outn) at=20u
let output_cm = (outp_final + outn_final)/2
let output_cm_error_mv = (output_cm - 0.9)*1e3
let offset_mv = (outp_final - outn_final)*1e3
let moving = outp_swing + outn_swing
set output_cm = "$&output_cm"
set output_cm_error_mv = "$&output_cm_error_mv"
set offset_mv = "$&offset_mv"
set moving = "$&moving"

* check that the operating point agrees with the transient
op
let op_error = abs((v(outp) + v(outn))/2 - $output_cm)
set op_error = "$&op_error"
print v(xdut.vref)

* gain at 10 kHz around that operating point
ac lin 1 1e4 1e4
let gain = db(mag((v(outp) - v(outn))/(v(srcp) - v(srcn))))
set gain_db = "$&gain"

* void every figure when the outputs still move or the operating point differs
let void = ($moving gt 1e-3) + ($op_error gt 2e-3)
if void gt 0
  echo "unsettled: outputs move $moving V, operating point off by $op_error V"
  echo "gain_db = nan"
  echo "output_cm_error_mv = nan"
  echo "offset_mv = nan"
else
  echo "gain_db = $gain_db"
  echo "output_cm_error_mv = $output_cm_error_mv"
  echo "offset_mv = $offset_mv"
end
.endc
.end
