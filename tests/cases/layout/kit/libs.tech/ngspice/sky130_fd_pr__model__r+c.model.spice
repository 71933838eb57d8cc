* metal3 width bias, typed in for the tests
.param
+ m3_dw = -0.025u
