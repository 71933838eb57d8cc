* metal3 tolerance at the typical corner, typed in for the tests
.param
+ tol_m3 = 0.0
