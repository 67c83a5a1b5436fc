MDAC settling of FS/2 residue steps at the end of the 250 ns amplify phase and of a 1 us one

.include $ROOT/build/benches/stage.inc
.include $ROOT/build/benches/settling.inc
.param ibias_current=1.7u

* SUPPLIES AND REFERENCES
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
wrdata outputs.txt v(outp) v(outn) v(vcmo)
wrdata devices.txt $boot_nodes
.endc

.end
