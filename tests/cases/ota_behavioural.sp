.subckt ota INP INN OUTP OUTN VCMO IBIAS RESET RESETB VDD VSS
+ a1=100 a2=10 fp1=20k fp2=5meg cin=100f
+ k1=300 rs1=5k fg1=8meg
+ k2=100 focm=100k rs2=20k fg2=20meg voff=10m

* FIRST STAGE
* The load current falls as cmg1 rises, as with the PMOS loads of the real stage.
r1p o1p VSS 1meg
r1n o1n VSS 1meg
c1p o1p VSS {1/(6.283185307179586*fp1*1meg)}
c1n o1n VSS {1/(6.283185307179586*fp1*1meg)}
b1p VSS o1p i = {-0.5*a1/1meg}*(v(INP)-v(INN)) + {k1/1meg}*(0.5-v(cmg1))
b1n VSS o1n i = {0.5*a1/1meg}*(v(INP)-v(INN)) + {k1/1meg}*(0.5-v(cmg1))

* FIRST-STAGE COMMON-MODE LOOP
bsense1 cms1 VSS v = 0.5*(v(o1p)+v(o1n))
rs1 cms1 cmg1 {rs1}
cg1 cmg1 VSS {1/(6.283185307179586*fg1*rs1)}

* SECOND STAGE
r2 d2 VSS 1meg
c2 d2 VSS {1/(6.283185307179586*fp2*1meg)}
b2 VSS d2 i = {-a2/1meg}*(v(o1p)-v(o1n))
bop OUTP VSS v = v(ocm) + 0.5*v(d2)
bon OUTN VSS v = v(ocm) - 0.5*v(d2)

* OUTPUT COMMON-MODE LOOP
bsense2 cms2 VSS v = 0.5*(v(OUTP)+v(OUTN))
rs2 cms2 cmg2 {rs2}
cg2 cmg2 VSS {1/(6.283185307179586*fg2*rs2)}
rocm ocm VSS 1meg
cocm ocm VSS {1/(6.283185307179586*focm*1meg)}
bcm VSS ocm i = {k2/1meg}*(v(VCMO)+{voff}-v(cmg2))

* INPUTS AND BIAS
cinp INP VSS {cin}
cinn INN VSS {cin}
rbias IBIAS VSS 100k
rsupply VDD VSS 1meg
.ends ota
