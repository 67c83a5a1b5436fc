Bandgap VREF noise density at an operating point reached by a transient from the discharged circuit

vdd vdd 0 {vdd} ac 1
xbg vref ibias vdd 0 bandgap
vibias ibias diode 0
xdiode diode diode 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* OPERATING POINT
* ngspice's Newton, gmin and source stepping do not converge on this circuit, so the point comes from
* a transient of 200 us from all-zero with the supply on (optran, as tran uic). Gear integration,
* because trapezoidal steps left the end point ringing off DC. The analyses after optran keep the
* last step's C/dt in the devices' Jacobian, so the step is long: 20 ns, 200 ns, 1 us and 2 us
* steps gave 501, 511, 514 and 519 uVrms on the schematic at tt.
.option method=gear

.control
set wr_singlescale
set wr_vecnames
optran 0 0 0 1u 200u 0
op
wrdata op.txt v(vref)
noise v(vref) vdd dec 25 1 10g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc

.end
