Bias mirror copies with 10 uA into iref, outputs held at 0.45 and 0.9 V

* supply and bench reference
vsup vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10meg

* outputs held at one voltage through ammeters
vout out 0 0.9
v1 out o1 0
v2 out o2 0
v3 out o3 0
v4 out o4 0
v5 out o5 0
v6 out o6 0
v7 out o7 0
v8 out o8 0
v9 out o9 0
v10 out o10 0
xbias vdd 0 iref o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 sapt_bias

.control
set num_threads=1
save v1#branch v2#branch v3#branch v4#branch v5#branch v6#branch v7#branch v8#branch v9#branch v10#branch

* sweep the outputs over the range of the consumers' gates
dc vout 0.45 0.9 0.45

* copy current at ib_gin at each output voltage
let gin_ua = -v1#branch[0]*1e6
print gin_ua
let gin_ua = -v1#branch[1]*1e6
print gin_ua

* spread of the ten copies over both voltages, against their mean
let imin = vecmin(-v1#branch)
let imax = vecmax(-v1#branch)
let isum = -v1#branch[0] - v1#branch[1]
foreach k 2 3 4 5 6 7 8 9 10
  let ik = -v{$k}#branch
  let a = vecmin(ik)
  let b = vecmax(ik)
  let imin = (imin + a - abs(imin - a))/2
  let imax = (imax + b + abs(imax - b))/2
  let isum = isum + ik[0] + ik[1]
end
let spread_pct = (imax - imin)/(isum/20)*100
print spread_pct
.endc
.end
