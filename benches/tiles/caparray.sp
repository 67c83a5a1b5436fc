Unit capacitance spread of the 4 x 4 cap_cmim array with its dummy ring

* Each unit's bottom plate is driven in turn with 1 V of AC and every other
* bottom plate is held at AC ground. The current into the common top plate
* then gives that unit's capacitance, its own wiring to TOP included. At
* 1 MHz the wiring resistance moves the reading by far less than 1 ppm.

* TOP PLATE AND DUMMIES
* The top plate rests at half the supply, as a summing node does.
vtop top 0 dc {vdd/2} ac 0
vdum dum 0 dc 0

* BOTTOM PLATES
vu1 u1 0 dc 0 ac 0
vu2 u2 0 dc 0 ac 0
vu3 u3 0 dc 0 ac 0
vu4 u4 0 dc 0 ac 0
vu5 u5 0 dc 0 ac 0
vu6 u6 0 dc 0 ac 0
vu7 u7 0 dc 0 ac 0
vu8 u8 0 dc 0 ac 0
vu9 u9 0 dc 0 ac 0
vu10 u10 0 dc 0 ac 0
vu11 u11 0 dc 0 ac 0
vu12 u12 0 dc 0 ac 0
vu13 u13 0 dc 0 ac 0
vu14 u14 0 dc 0 ac 0
vu15 u15 0 dc 0 ac 0
vu16 u16 0 dc 0 ac 0

xarray top u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 dum mimarray_u5p8u_c4_r4_d1_dd0c2326

.control
set num_threads=1
let units = 16
let farads = vector(units)
let k = 0
* alter takes a control variable only in its "alter NAME acmag = VALUE" form.
foreach source vu1 vu2 vu3 vu4 vu5 vu6 vu7 vu8 vu9 vu10 vu11 vu12 vu13 vu14 vu15 vu16
  alter $source acmag = 1
  ac lin 1 1meg 1meg
  let const.farads[k] = imag(i(vtop))/(2*pi*real(frequency))
  alter $source acmag = 0
  let k = k + 1
end

setplot const
let mean = mean(farads)
let spread = 100*maximum(abs(farads - mean))/mean
let least = minimum(farads)
print farads
if k = units
  if least > 0
    let unit_ff = mean*1e15
    echo "unit_spread_pct = $&spread"
    echo "unit_ff = $&unit_ff"
  else
    echo "caparray: a unit read no positive capacitance, no figures"
  end
else
  echo "caparray: $&k of $&units runs, no figures"
end
.endc

.end
