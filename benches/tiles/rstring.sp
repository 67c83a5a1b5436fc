Ratio error of the interdigitated rppd pair tile

.param itest=10u

* SUPPLY
vdd vdd 0 {vdd}

* STRING
xstring plus1 minus1 plus2 minus2 0 rstring_rppd_w1u_l10u_r1_2_d1

* Each resistor carries the same current, so every unit drops the same voltage.
ia 0 plus1 {itest}
ib 0 plus2 {itest}
vsensea minus1 0 0
vsenseb minus2 0 0

.control
op
* An open resistor returns no current through its sense source, and then nothing is printed.
let current_a = i(vsensea)
let current_b = i(vsenseb)
if current_a > 0 and current_b > 0
  let r_a = v(plus1)/current_a
  let r_b = v(plus2)/current_b
  let r_a_kohm = r_a/1k
  let r_b_kohm = r_b/1k
  let ratio_error_pct = 100*abs((r_b/r_a)/2 - 1)
  echo "r_a_kohm = $&r_a_kohm"
  echo "r_b_kohm = $&r_b_kohm"
  echo "ratio_error_pct = $&ratio_error_pct"
end
.endc
.end
