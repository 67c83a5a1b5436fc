Bandgap supply rejection at 10 kHz, from a sine on the supply after a start from a discharged circuit

* After the ramp and 30 us to settle, the supply carries 10 mV at 10 kHz for three cycles; the post
* script fits the last two.
.param ramp=10u t_sine=40u ripple=10m frequency=10k
.param t_stop={t_sine+3/frequency}
.csparam t_stop={t_stop}

* The supply ramps from 0 V, so the operating point of the transient is the discharged circuit.
vramp vddramp 0 pwl(0 0 {ramp} {vdd})
vdd vdd vddramp sin(0 {ripple} {frequency} {t_sine})
xbg vref ibias vdd 0 bandgap
vibias ibias diode 0
xdiode diode diode 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

.control
set wr_singlescale
set wr_vecnames
tran 20n $&t_stop 0 100n
wrdata psrr.txt v(vref) v(vdd)
.endc

.end
