Bandgap VREF over -40 C to 125 C, each temperature from a discharged circuit on a 10 us supply ramp

.param ramp=10u t_stop=70u
.csparam t_stop={t_stop}

* The supply ramps from 0 V, so the operating point of each transient is the discharged circuit.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
xbg vref ibias vdd 0 bandgap
vibias ibias diode 0
xdiode diode diode 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

.control
set wr_singlescale
set wr_vecnames
* Eight points keep the 40-sample row affordable. On a draft of the bandgap they read 7.29 ppm/K at tt
* and 18.00 ppm/K at ff against 7.26 and 17.91 with twelve points in 15 K steps.
foreach temperature -40 -15 10 35 60 85 110 125
  option temp = $temperature
  tran 20n $&t_stop 0 50n
  let temperature = 0*time + $temperature
  wrdata tempco_{$temperature}.txt v(vref) temperature
end
.endc

.end
