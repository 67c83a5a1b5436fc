Bootstrapped input switch: tracking at the sampling instant, on-resistance and device voltages

* run.py puts the corner (.lib, .temp, vdd), cs (CA of gatra.blocks.capacitors) and the schematic of
* gatra.blocks.bootstrap here.

.param periods=14 period=500n
.param rise=5n fall=245n edge=50p
.param fs={1/period}
* band edge fs/(2 OSR), and a tone 7.5 degrees per period short of fs/2
.param slow={fs/12} fast={23*fs/48}
* Each tone crosses 0.6 V rising at the sampling instant of period 2, where its slope is largest.
.param t_zero={2*period+fall}
.csparam periods={periods}
.csparam period={period}
.csparam fall={fall}
.csparam stop={periods*period}

* SUPPLY AND COMMON MODE
vdd vdd 0 {vdd}
vcm cm 0 0.6

* PHASES
* P1 is high from 5 ns to 245 ns of every period, P1A in even periods only.
vp1 p1 0 pulse(0 {vdd} {rise} {edge} {edge} {fall-rise-edge} {period})
vp1a p1a 0 pulse(0 {vdd} {rise} {edge} {edge} {fall-rise-edge} {2*period})

* Each switch has a driver of its own, as in the MDAC.
.subckt driver phase ck ckb vdd vss
xn1 ckb phase vss vss sg13_lv_nmos w=1u l=0.13u
xp1 ckb phase vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 ck ckb vss vss sg13_lv_nmos w=1u l=0.13u
xp2 ck ckb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends driver

* TRACKING
* Each tone drives one switch closed every period (as for CA) and one closed in every other period
* (as for CB1). The sampling capacitor's top plate is held at 0.6 V.
vslow slow 0 sin(0.6 0.3 {slow} 0 0 {-360*slow*t_zero})
vfast fast 0 sin(0.6 0.3 {fast} 0 0 {-360*fast*t_zero})
xdrive_every_slow p1 ck_every_slow ckb_every_slow vdd 0 driver
xdrive_every_fast p1 ck_every_fast ckb_every_fast vdd 0 driver
xdrive_alternate_slow p1a ck_alternate_slow ckb_alternate_slow vdd 0 driver
xdrive_alternate_fast p1a ck_alternate_fast ckb_alternate_fast vdd 0 driver
xevery_slow slow out_every_slow ck_every_slow ckb_every_slow vdd 0 bootstrap
xevery_fast fast out_every_fast ck_every_fast ckb_every_fast vdd 0 bootstrap
xalternate_slow slow out_alternate_slow ck_alternate_slow ckb_alternate_slow vdd 0 bootstrap
xalternate_fast fast out_alternate_fast ck_alternate_fast ckb_alternate_fast vdd 0 bootstrap
cevery_slow out_every_slow cm {cs}
cevery_fast out_every_fast cm {cs}
calternate_slow out_alternate_slow cm {cs}
calternate_fast out_alternate_fast cm {cs}

* ON-RESISTANCE
* Each output is held 10 mV below its input, so the switch carries 10 mV / R.
vlow low 0 0.3
vmid mid 0 0.6
vhigh high 0 0.9
vout_low out_low 0 0.29
vout_mid out_mid 0 0.59
vout_high out_high 0 0.89
xdrive_low p1 ck_low ckb_low vdd 0 driver
xdrive_mid p1 ck_mid ckb_mid vdd 0 driver
xdrive_high p1 ck_high ckb_high vdd 0 driver
xlow low out_low ck_low ckb_low vdd 0 bootstrap
xmid mid out_mid ck_mid ckb_mid vdd 0 bootstrap
xhigh high out_high ck_high ckb_high vdd 0 bootstrap

* THRESHOLD PROBES
* Gate to bulk counts only outside inversion. These give the kit's threshold at the corner for the
* narrowest devices of the switch, the NMOS with the 0.9 V of source-to-bulk bias of the top input.
vprobe_gate probe_gate 0 1.5
vprobe_source probe_source 0 0.9
vprobe_drain probe_drain 0 0.95
xprobe_n probe_drain probe_gate probe_source 0 sg13_lv_nmos w=1u l=0.13u
vprobe_pdrain probe_pdrain 0 {vdd-0.05}
xprobe_p probe_pdrain 0 vdd vdd sg13_lv_pmos w=1u l=0.13u

* Gear integration keeps the 0.1 ns RC of the closed switch from ringing at 1 ns steps. On a draft of
* the switch at tt, these settings gave the tracking error and the on-resistance within 0.2 % of a run
* at 20 ps steps and reltol 1e-5.
.options method=gear reltol=1e-4

.control
* This ngspice build evaluates devices on two threads unless told otherwise.
set num_threads=1

* OFF-RESISTANCE AND THRESHOLDS
* At time zero P1 is low and every switch is open.
op
let threshold_n = @n.xprobe_n.nsg13_lv_nmos[vth]
let threshold_p = @n.xprobe_p.nsg13_lv_pmos[vth]
print threshold_n threshold_p
* a channel counts as inverted 50 mV beyond the larger threshold
let inverted = (abs(threshold_n) + abs(threshold_p) + abs(abs(threshold_n) - abs(threshold_p)))/2 + 50m
set inverted = "$&inverted"
echo "inverted_v = $inverted"
foreach level low mid high
  let resistance = 10m/abs(i(vout_{$level}))
  echo "roff_{$level}_ohm = $&resistance"
end

tran 1n $&stop

* TRACKING
* The error is read as P1 starts to fall, from period 2 on, and P1A is high in even periods. A case
* without a sample prints nothing, so that its figure is missing.
foreach tone slow fast
  let error = v(out_every_{$tone}) - v({$tone})
  let worst = 0
  let count = 0
  let k = 2
  while k < periods
    let t = k*period + fall
    meas tran sample find error at=$&t
    let worst = (worst + abs(sample) + abs(worst - abs(sample)))/2
    let count = count + 1
    let k = k + 1
  end
  if count > 0
    let worst = 1e3*worst
    echo "track_every_{$tone}_mv = $&worst"
  end

  let error = v(out_alternate_{$tone}) - v({$tone})
  let worst = 0
  let count = 0
  let k = 2
  while k < periods
    let t = k*period + fall
    meas tran sample find error at=$&t
    let worst = (worst + abs(sample) + abs(worst - abs(sample)))/2
    let count = count + 1
    let k = k + 2
  end
  if count > 0
    let worst = 1e3*worst
    echo "track_alternate_{$tone}_mv = $&worst"
  end
end

* ON-RESISTANCE
* 1 ns before P1 falls in the last period
let t_on = (periods - 1)*period + fall - 1n
foreach level low mid high
  meas tran current find i(vout_{$level}) at=$&t_on
  let resistance = 10m/current
  echo "ron_{$level}_ohm = $&resistance"
end

* DEVICE VOLTAGES
.endc
.end
