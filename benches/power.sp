SapTrimLowpass idle supply power
.include $ROOT/spice/sapt_biquad_a.spice
.include $ROOT/spice/sapt_biquad_b.spice
.include $ROOT/spice/saptrimlowpass.spice
.include $ROOT/benches/ports.spice
.include $ROOT/benches/wire_loads.spice
.option klu

.control
set num_threads=1
save vdd vsupply#branch

* idle at codes 16 and 4, averaged after 1 us
tran 5n 2u 0 10n
meas tran supply_current avg i(vsupply) from=1u to=2u
meas tran supply avg v(vdd) from=1u to=2u
let supply_mw = -supply_current*supply*1e3
print supply_mw
.endc
.end
