OTA loop gains in the amplify-phase network

.include $ROOT/build/benches/stage.inc
.param r_dc=10T
.param ibias_current=2u

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcmo vcmo 0 0.6
vquiet quiet 0 0.6
ibias vdd ibias {ibias_current}

* OTA
xota inp_ota inn_ota outp outn vcmo ibias 0 vdd vdd 0 ota

* AMPLIFY-PHASE NETWORK
csamplep sump quiet {c_sample}
cdacp sump quiet {c_dac}
cfeedbackp outn sump {c_feedback}
rdcp outn sump {r_dc} noisy=0
csamplen sumn quiet {c_sample}
cdacn sumn quiet {c_dac}
cfeedbackn outp sumn {c_feedback}
rdcn outp sumn {r_dc} noisy=0
cloadp outp 0 {c_load}
cloadn outn 0 {c_load}

* DC PATH
* The input pair draws about 0.5 pA of gate current, volts across 10 TOhm, and a
* DC path across CF alone also ties the input common mode to the output's, which
* lets the network rest with the OTA off. A servo through 1e15 H (6e16 Ohm at
* 10 Hz) closes the differential loop at DC with unity gain and holds the
* summing-node common mode at the quiet node, as the reset phase does.
edcp dcp quiet vol='0.5*(v(outn)-v(outp))'
edcn dcn quiet vol='0.5*(v(outp)-v(outn))'
ldcp dcp sump 1e15
ldcn dcn sumn 1e15
* The reset at every period holds the summing-node common mode at VCM, so that
* only the amplify band sees it float. A common-mode-only conductance of 1 uS to
* the quiet node stands for it (corner near 110 kHz, far below every crossover);
* without it the output common mode reaches the tail through CF at low
* frequency and turns the first-stage CM return ratio negative below 10 kHz.
bcmp quiet sump i=1u*(v(quiet)-0.5*(v(sump)+v(sumn)))
bcmn quiet sumn i=1u*(v(quiet)-0.5*(v(sump)+v(sumn)))
.nodeset v(sump)=0.6 v(sumn)=0.6 v(inp_ota)=0.6 v(inn_ota)=0.6 v(outp)=0.6 v(outn)=0.6

* DIFFERENTIAL PROBE
* The two series sources point opposite ways, so equal AC magnitudes inject in
* differential mode. The same holds for the two shunt sources.
vseriesp inp_ota sump dc 0 ac 0
vseriesn sumn inn_ota dc 0 ac 0
ishuntp 0 sump dc 0 ac 0
ishuntn sumn 0 dc 0 ac 0

* COMMON-MODE PROBES
* A current across RSk is the Norton form of a voltage in series with it.
iseries1 xota.cms1 xota.cmg1 dc 0 ac 0
ishunt1 0 xota.cmg1 dc 0 ac 0
iseries2 xota.cms2 xota.cmg2 dc 0 ac 0
ishunt2 0 xota.cmg2 dc 0 ac 0

.control
op
let cm_error_mv = 1000*abs(0.5*(v(outp)+v(outn)) - v(vcmo))
echo "cm_error_mv = $&cm_error_mv"
* vdd feeds the OTA's VDD pin and the IBIAS source
let supply_ua = -1e6*i(vdd)
echo "supply_ua = $&supply_ua"

* DIFFERENTIAL LOOP, SERIES AND SHUNT INJECTION
alter @vseriesp[acmag] = 1
alter @vseriesn[acmag] = 1
ac dec 20 1 10g
* Later lines read each run by its plot name, so a run must not land elsewhere.
strcmp plot_offset $curplot ac1
let vx = 0.5*(v(sump) - v(sumn))
let vy = 0.5*(v(inp_ota) - v(inn_ota))
let vo = 0.5*(v(outp) - v(outn))
let iy = -0.5*(i(vseriesp) + i(vseriesn))

alter @vseriesp[acmag] = 0
alter @vseriesn[acmag] = 0
alter @ishuntp[acmag] = 1
alter @ishuntn[acmag] = 1
ac dec 20 1 10g
let vx = 0.5*(v(sump) - v(sumn))
let vo = 0.5*(v(outp) - v(outn))
let iy = -0.5*(i(vseriesp) + i(vseriesn))
alter @ishuntp[acmag] = 0
alter @ishuntn[acmag] = 0

* FIRST-STAGE CM LOOP
alter @iseries1[acmag] = 1
ac dec 20 1 10g
let vg = v(xota.cmg1)
alter @iseries1[acmag] = 0
alter @ishunt1[acmag] = 1
ac dec 20 1 10g
let vg = v(xota.cmg1)
let vs = v(xota.cms1)
alter @ishunt1[acmag] = 0

* OUTPUT CM LOOP
alter @iseries2[acmag] = 1
ac dec 20 1 10g
let vg = v(xota.cmg2)
alter @iseries2[acmag] = 0
alter @ishunt2[acmag] = 1
ac dec 20 1 10g
let vg = v(xota.cmg2)
let vs = v(xota.cms2)

* RETURN RATIOS
* Tian's T = -(V + I)/(1 + V + I), with V the driving-side voltage of the
* series run and I the current into the driven side in the shunt run, both per
* unit injection. At 1 Hz the gates draw no current, so the shunt run gives RSk.
let t_dm = -(ac1.vx + ac2.iy)/(1 + ac1.vx + ac2.iy)
let rs1 = real(ac4.vg[0] - ac4.vs[0])
let v1 = ac3.vg/rs1 - 1
let i1 = (ac4.vs - ac4.vg)/rs1 + 1
let t_cm1 = -(v1 + i1)/(1 + v1 + i1)
let rs2 = real(ac6.vg[0] - ac6.vs[0])
let v2 = ac5.vg/rs2 - 1
let i2 = (ac6.vs - ac6.vg)/rs2 + 1
let t_cm2 = -(v2 + i2)/(1 + v2 + i2)

* FEEDBACK FACTOR
* The summing node obeys yx*vx + yf*vo + iy = injected current in both runs,
* which gives its admittances. beta includes the OTA's own input admittance.
let a1 = ac1.vx
let b1 = ac1.vo
let r1 = -ac1.iy
let a2 = ac2.vx
let b2 = ac2.vo
let r2 = 1 - ac2.iy
let det = a1*b2 - a2*b1
let yx = (r1*b2 - r2*b1)/det
let yf = (a1*r2 - a2*r1)/det
let yin = ac1.iy/ac1.vy
let beta = yf/(yx + yin)
let gain_db = db(t_dm/beta)

* DC GAIN AT 10 HZ
let freq = real(frequency)
let k = 0
let k10 = 0
while k < length(freq)
  if abs(log10(freq[k])-1) < abs(log10(freq[k10])-1)
    let k10 = k
  end
  let k = k + 1
end
let dc_gain_db = gain_db[k10]

* PHASE MARGINS
* Every unity crossing counts and the smallest margin wins. The phase is
* unwrapped from 1 Hz, where a loop with negative feedback has T > 0.
foreach loop dm cm1 cm2
  let t = t_$loop
  let mdb = db(t)
  let phase = 180/pi*cph(t)
  let found = 0
  let margin = 1e6
  let crossing = 0
  let k = 1
  while k < length(mdb)
    let above_before = mdb[k-1] ge 0
    let above_after = mdb[k] ge 0
    if above_before ne above_after
      let share = mdb[k-1]/(mdb[k-1] - mdb[k])
      let candidate = 180 + phase[k-1] + share*(phase[k] - phase[k-1])
      if candidate < margin
        let margin = candidate
        let crossing = 10^(log10(freq[k-1]) + share*(log10(freq[k]) - log10(freq[k-1])))
      end
      let found = 1
    end
    let k = k + 1
  end
  let pm_$loop = margin
  let crossing_$loop = crossing
  let valid_$loop = found*(real(t[0]) gt 0)*(mdb[0] gt 0)
end

* FIGURES
if $plot_offset ne 0
  echo "ota_loop: the AC runs did not land in plots ac1 to ac6, no figures"
else
  echo "dc_gain_db = $&dc_gain_db"
  if valid_dm ne 0
    echo "pm_deg = $&pm_dm"
    let ugf_mhz = crossing_dm/1e6
    echo "ugf_mhz = $&ugf_mhz"
  else
    echo "ota_loop: no pm_deg, the differential loop gain at 1 Hz is not above 1 with a positive real part, or never crosses 1"
  end
  if valid_cm1*valid_cm2 ne 0
    let cm_pm_deg = pm_cm1
    if pm_cm2 < pm_cm1
      let cm_pm_deg = pm_cm2
    end
    echo "cm_pm_deg = $&cm_pm_deg"
  else
    echo "ota_loop: no cm_pm_deg, a CM loop gain at 1 Hz is not above 1 with a positive real part, or never crosses 1"
  end
end
.endc

.end
