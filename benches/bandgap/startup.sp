Bandgap start-up from a discharged circuit on a 10 us supply ramp

.param ramp=10u t_stop=50u
.csparam t_stop={t_stop}

* The supply ramps from 0 V, so the operating point of the transient is the discharged circuit.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
xbg vref ibias vdd 0 bandgap
vibias ibias diode 0
xdiode diode diode 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

.control
set wr_singlescale
set wr_vecnames
tran 10n $&t_stop 0 20n
wrdata startup.txt v(vref) v(vdd)
.endc

.end
