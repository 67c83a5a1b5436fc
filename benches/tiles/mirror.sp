Ratio error of the 1:1 NMOS mirror tile at equal drain-source voltage

.param iref=5u

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iin vdd in {iref}

* MIRROR
xmirror in out 0 0 mirror_nmos_r1_w1u_l1u_f1_d1

* The output is held at the input's voltage, so both sides see the same VDS.
eout hold 0 in 0 1
vsense hold out 0

.control
op
let iout = i(vsense)
let ratio_error_pct = 100*abs(iout/@iin[dc] - 1)
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
