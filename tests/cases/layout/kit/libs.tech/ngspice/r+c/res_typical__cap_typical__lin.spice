* MIM figures at the typical corner, typed in for the tests
.param
+ camimc=  2.00e-15  ; farad/micrometer^2
+ cpmimc = 0.19e-15 ; farad/micrometer
