umbra_drive output common mode against the differential input
.include ../spice/umbra_drive.spice
.include fixture.spice

* supplies and bench pins
vsup vdd_bench 0 {vdd}
xpkg vdd_bench vdd package
vvref vref 0 {vref}
vvmid vmid 0 {vmid}
xtie vdd 0 ldo_en core_en clamp tie_active

* source swept symmetrically about vmid, 1 kohm per side
vsp srcp vmid dc 0
bsn srcn 0 v = 2 * v(vmid) - v(srcp)
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdd 0 vref vmid inp inn outp outn ldo_en core_en clamp umbra_analog
xloadp outp adc_load
xloadn outn adc_load

.control
set num_threads=1
save outp outn srcp srcn vmid
* 5 mV steps hold -50, 0 and 50 mV, where the figures are read
dc vsp -0.06 0.06 5m

* full scale is 0.1 V differential at the source, 0.4 V at the output
let in = v(srcp) - v(srcn)
let out = v(outp) - v(outn)
let cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vmid))
let full_scale = abs(in) lt 0.1001
meas dc out_cm_neg_mv find cm_mv at=-0.05
meas dc out_cm_zero_mv find cm_mv at=0
meas dc out_cm_pos_mv find cm_mv at=0.05
meas dc out_neg find out at=-0.05
meas dc out_pos find out at=0.05
let dc_gain = (out_pos - out_neg) / 0.2
let out_cm_max_mv = vecmax(abs(cm_mv) * full_scale)

* a macro that does not amplify has no common mode to report
if dc_gain lt 3.5
  let out_cm_max_mv = 1000
end
if dc_gain gt 4.5
  let out_cm_max_mv = 1000
end
print dc_gain out_cm_neg_mv out_cm_zero_mv out_cm_pos_mv out_cm_max_mv
wrdata cm.dat in cm_mv
.endc
.end
