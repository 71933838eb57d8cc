Common-mode reference output after a supply ramp

* the supply ramps from zero as at power-up, so the start-up circuit brings the loop up
vsup vdd 0 pwl(0 0 10u {vdd})
xref vdd 0 vref sapt_vcm_ref
cload vref 0 0.5p

.control
set num_threads=1
save vref
tran 20n 30u
meas tran vref_v find v(vref) at=30u
let vref_error_mv = (vref_v - 0.9)*1e3
print vref_error_mv
.endc
.end
