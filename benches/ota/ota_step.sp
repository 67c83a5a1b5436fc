OTA closed-loop step of FS/2 in the amplify-phase network, with ideal switches

.include $ROOT/build/benches/stage.inc
.param ibias_current=2u
.param step_sign=1
* FS/2 at the output is 0.6 V differential, so each CS bottom plate moves by 0.6/(2G) = 75 mV
.param plate_step={0.6*c_feedback/(2*c_sample)}
.param t_reset=250n t_settled=5u

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcmo vcmo 0 0.6
vcm vcm 0 0.6
ibias vdd ibias {ibias_current}

* OTA
xota sump sumn outp outn vcmo ibias 0 vdd vdd 0 ota

* AMPLIFY-PHASE NETWORK
* The sampled charge sits on CS. At t_reset the reset switches open, and the CS bottom plates
* then step in opposite directions in 1 ns, which the loop turns into a step of FS/2 at the output.
vplatep platep 0 pwl(0 0.6 {t_reset} 0.6 {t_reset+1n} {0.6+step_sign*plate_step})
vplaten platen 0 pwl(0 0.6 {t_reset} 0.6 {t_reset+1n} {0.6-step_sign*plate_step})
csamplep sump platep {c_sample}
csamplen sumn platen {c_sample}
cdacp sump vcm {c_dac}
cdacn sumn vcm {c_dac}
cfeedbackp outn sump {c_feedback}
cfeedbackn outp sumn {c_feedback}
cloadp outp 0 {c_load}
cloadn outn 0 {c_load}

* RESET SWITCHES
* Ideal switches: CF shorted, the outputs shorted together and the summing nodes held at VCM
* until t_reset.
vreset reset 0 pwl(0 1 {t_reset-0.1n} 1 {t_reset} 0)
.model ideal sw vt=0.5 vh=0 ron=1 roff=1e15
sresetp outn sump reset 0 ideal
sresetn outp sumn reset 0 ideal
sshort outp outn reset 0 ideal
ssump sump vcm reset 0 ideal
ssumn sumn vcm reset 0 ideal

.control
* The control block cannot read .param values: 490n is t_reset + 240 ns, 5.25u is t_reset + t_settled.
tran 0.2n 5.25u 0 0.5n
let vout = v(outp) - v(outn)
meas tran v_end find vout at=490n
meas tran v_settled find vout at=5.25u
let step_error_pct_fs = 100*abs(v_end - v_settled)/1.2
let settled_v = v_settled
let constants = ln(0.6/abs(v_end - v_settled))
echo "settled_v = $&settled_v"
echo "step_error_pct_fs = $&step_error_pct_fs"
echo "step_constants = $&constants"
.endc

.end
