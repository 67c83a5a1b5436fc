MDAC gain of the input and DAC paths, and its supply current

.include $ROOT/build/benches/stage.inc
.include $ROOT/build/benches/gain.inc
.param ibias_current=1.7u

* SUPPLIES AND REFERENCES
* vdd also feeds the IBIAS source, so its current is the whole supply current
vdd vdd 0 {vdd}
vrefp vrefp 0 0.6
vrefn vrefn 0 0
vcm vcm 0 0.6
vcmi vcmi 0 0.6
vcmo vcmo 0 0.6
ibias vdd ibias {ibias_current}

* MDAC
xmdac inp inn outp outn vcmo vrefp vrefn vcm vcmi ibias p1 p1e p2 p1a p1b p2a p2b
+ d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 nss_mdac
cloadp outp 0 {c_load}
cloadn outn 0 {c_load}

* The sparse KLU solver gives the same waveforms as the default solver on the extracted MDAC, in
* about half the time.
.option klu

.control
set wr_singlescale
set wr_vecnames
tran 0.1n $tran_stop 0 0.5n
wrdata outputs.txt v(outp) v(outn)

* SUPPLY CURRENT
* The supply row holds IBIAS at the top of its range. The same sources run again from the start,
* and a run keeps its mismatch sample across alterparam and reset.
alterparam ibias_current=2.3u
reset
tran 0.1n $supply_stop 0 0.5n
wrdata supply.txt i(vdd)
.endc

.end
