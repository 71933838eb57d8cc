SapTrimLowpass start-up after a supply ramp
.include $ROOT/spice/sapt_biquad_a.spice
.include $ROOT/spice/sapt_biquad_b.spice
.include $ROOT/spice/saptrimlowpass.spice
.include $ROOT/benches/ports.spice
.include $ROOT/benches/wire_loads.spice
.option klu

.control
set num_threads=1
save vdd srcp outp outn xdut.vp xdut.vref xdut.b0 xdut.b1 xdut.b2 xdut.b3 xdut.b4

* read the point's supply and input common mode
let supply = @vsupply[dc]
let common = @vinp[dc]
set supply = "$&supply"
set common = "$&common"

* ramp supply, bench current, inputs and the high pins (codes 16 and 4) together over 10 us
alter @vsupply[pwl] = [ 0 0 10u $supply ]
alter @iref[pwl] = [ 0 0 10u 10u ]
alter @vinp[pwl] = [ 0 0 10u $common ]
alter @vinn[pwl] = [ 0 0 10u $common ]
alter @vcut4[pwl] = [ 0 0 10u $supply ]
alter @vcomp2[pwl] = [ 0 0 10u $supply ]
tran 10n 40u 0 20n

* settling of each signal to 1 % of its final value, at least 5 mV
let output_cm = (v(outp) + v(outn))/2
let vp = v(xdut.vp)
let vref = v(xdut.vref)
let b0 = v(xdut.b0)
let b1 = v(xdut.b1)
let b2 = v(xdut.b2)
let b3 = v(xdut.b3)
let b4 = v(xdut.b4)
let worst = 0
let unsettled = 0
foreach signal output_cm vp vref b0 b1 b2 b3 b4
  meas tran final find $signal at=40u
  let band = abs(final)*0.01
  if band lt 5e-3
    let band = 5e-3
  end
  let outside = abs($signal - final) gt band
  let settle = vecmax(outside*(time ge 10u)*time) - 10u
  if settle lt 0
    let settle = 0
  end
  let unsettled = unsettled + vecmax(outside*(time ge 37u))
  let settle_signal_us = settle*1e6
  echo "$signal settled $&settle_signal_us us after the ramp, final $&final V"
  if settle gt worst
    let worst = settle
  end
end
let settle_us = worst*1e6
if unsettled gt 0
  echo "a signal still moves at the end of the record"
  echo "settle_us = nan"
else
  print settle_us
end
.endc
.end
