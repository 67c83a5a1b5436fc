Bandgap VREF at both ends of the supply range, after a start from a discharged circuit

* After the ramp to the corner's supply and 30 us to settle, the supply moves to 1.08 V and then to
* 1.32 V in 10 us steps, and holds each level for 40 us.
.param ramp=10u settle=30u move=10u hold=40u low=1.08 high=1.32
.param t_low={ramp+settle} t_high={t_low+move+hold} t_stop={t_high+move+hold}
.csparam t_stop={t_stop}

* The supply ramps from 0 V, so the operating point of the transient is the discharged circuit.
vdd vdd 0 pwl(0 0 {ramp} {vdd} {t_low} {vdd} {t_low+move} {low} {t_high} {low} {t_high+move} {high})
xbg vref ibias vdd 0 bandgap
vibias ibias diode 0
xdiode diode diode 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

.control
set wr_singlescale
set wr_vecnames
tran 20n $&t_stop 0 50n
wrdata line.txt v(vref) v(vdd)
.endc

.end
