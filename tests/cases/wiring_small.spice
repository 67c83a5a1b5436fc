* a cut-down extracted netlist in the form that signoff extract writes
.subckt ota INP INN OUTP OUTN VCMO IBIAS VDD VSS
X0 cms1 o1n cap_cmim l=8u w=8u
Cw0 IBIAS INP 2e-17
Cw1 INP VSS 1.5e-15
Cw2 INN VSS 1.2e-15
Cw3 INP INN 0.3f
Cw4 OUTP o1n 4e-15
Cw5 OUTN o1p 5e-15
Cw6 OUTP VSS 1e-15
.ends ota
