Bandgap reference under the DAC's switched-capacitor load, with its supply current and IBIAS_OUT

.include $ROOT/build/benches/stage.inc

* TIMING
* The DAC starts well after the startup row's 20 us, and the post script reads the settled reference
* just before it, where VREF must hold within 3 uV over 5 us. Two blocks of DAC periods follow, 8->8
* and then 0->0, with a microsecond between them. Eight periods, because a buffer that rectifies the
* kicks keeps moving VREF for several periods.
.param ramp=10u t_load=60u period=500n gap=5n edge=1n early=2n periods=8 pause=1u
.param t_second={t_load+periods*period+pause} t_stop={t_second+periods*period+pause}
.csparam t_stop={t_stop}

* DAC MODEL
* The summing nodes return to VCMI with the OTA's time constant at ss_hot, from beta FS/2 away. The
* post script's charge check holds these values to gatra/checks/bandgap.py.
.param tau=41n beta=0.13 full_scale=1.2 kick={beta*full_scale/2}

* SUPPLY AND BIAS LOAD
* The supply ramps from 0 V, so the operating point of the transient is the discharged circuit.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vcmi vcmi 0 0.6
vone one 0 1

xbg vref ibias vdd 0 bandgap

* IBIAS_OUT into a diode like the OTA's bias input
vibias ibias diode 0
xdiode diode diode 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* DAC CLOCKS
* A line switches its array's bottom plates at the centre of the non-overlap gap before each phase.
* P1E and P2 mark the ends of the sample and amplify phases for the post script.
.param line_pw={period/2-gap-edge} p1e_pw={period/2-2*gap-3*edge-early} p2_pw={period/2-2*edge}
vline1a line1a 0 pulse(0 1 {t_load+gap/2-edge/2} {edge} {edge} {line_pw} {period} {periods})
vline2a line2a 0 pulse(0 1 {t_load+period/2-gap/2-edge/2} {edge} {edge} {period/2+gap-edge} {period} {periods})
vline1b line1b 0 pulse(0 1 {t_second+gap/2-edge/2} {edge} {edge} {line_pw} {period} {periods})
vline2b line2b 0 pulse(0 1 {t_second+period/2-gap/2-edge/2} {edge} {edge} {period/2+gap-edge} {period} {periods})
vkicka kicka 0 pulse(0 1 {t_load+period/2-gap/2+edge/2} {edge/2} {edge/2} {edge} {period} {periods})
vkickb kickb 0 pulse(0 1 {t_second+period/2-gap/2+edge/2} {edge/2} {edge/2} {edge} {period} {periods})
vp1ea p1ea 0 pulse(0 1 {t_load+gap} {edge} {edge} {p1e_pw} {period} {periods})
vp2a p2a 0 pulse(0 1 {t_load+period/2} {edge} {edge} {p2_pw} {period} {periods})
vp1eb p1eb 0 pulse(0 1 {t_second+gap} {edge} {edge} {p1e_pw} {period} {periods})
vp2b p2b 0 pulse(0 1 {t_second+period/2} {edge} {edge} {p2_pw} {period} {periods})

* DAC ARRAYS
* Codes 8->8 put array p on VREF in the amplify phase and array n in the sample phase, and 0->0 the
* other way round. Outside the blocks both arrays rest on VSS.
bupp upp 0 v = v(line2a) + v(line1b)
bupn upn 0 v = v(line1a) + v(line2b)
.model dacswitch sw vt=0.5 vh=0 ron=100 roff=1e13
vdac vref vrefdac 0
srefp bottomp vrefdac upp 0 dacswitch
sgroundp bottomp 0 one upp dacswitch
srefn bottomn vrefdac upn 0 dacswitch
sgroundn bottomn 0 one upn dacswitch
carrayp bottomp topp {c_dac}
carrayn bottomn topn {c_dac}

* SUMMING NODES
* Each top plate is VCMI plus a node that an ideal switch sets to +-kick at the amplify edge and
* that then decays with tau. The array that rises to VREF sees its top plate start above VCMI.
.model kickswitch sw vt=0.5 vh=0 ron=1 roff=1e13
vkickup kickup 0 {kick}
vkickdown kickdown 0 {-kick}
ctaup returnp 0 1p
rtaup returnp 0 {tau/1p}
ctaun returnn 0 1p
rtaun returnn 0 {tau/1p}
skickpa returnp kickup kicka 0 kickswitch
skickpb returnp kickdown kickb 0 kickswitch
skickna returnn kickdown kicka 0 kickswitch
skicknb returnn kickup kickb 0 kickswitch
etopp topp vcmi returnp 0 1
etopn topn vcmi returnn 0 1

.control
set wr_singlescale
set wr_vecnames
* Steps of at most 5 ns: on a linear stand-in with 150 uS and 2 pF, load_error_pct read 0.004949 % at
* 5 ns against 0.004975 % at 0.25 ns, in a quarter of the time of 1 ns.
tran 5n $&t_stop 0 5n
wrdata outputs.txt v(vref) i(vdac) i(vdd) i(vibias) v(p1ea) v(p2a) v(p1eb) v(p2b) v(kicka) v(kickb) v(returnp) v(returnn)
.endc

.end
