umbra_drive loop-gain phase margin and common-mode loop gain
.include ../spice/umbra_drive.spice
.include fixture.spice

* supplies and bench pins
vsup vdd_bench 0 {vdd}
xpkg vdd_bench vdd package
vvref vref 0 {vref}
vvmid vmid 0 {vmid}
xtie vdd 0 ldo_en core_en clamp tie_active

* 1 kohm source per side, with a small step for the closed-loop check
vsp srcp 0 pulse({vmid} {vmid+0.005} 50n 1n 1n 1u 2u)
vsn srcn 0 pulse({vmid} {vmid-0.005} 50n 1n 1n 1u 2u)
rsp srcp inp 1k
rsn srcn inn 1k

* the macro's blocks, wired as in umbra_analog with a probe at each stage-1 input
xldo vdd 0 vref vdda vdda ldo_en umbra_ldo
xrnet inp inn fbp fbn outp outn 0 umbra_rnet
xtrip vdda vcore vm vmid core_en 0 umbra_trip
xcore in1p in1n outp outn vcore vssa 0 clamp vm vdda umbra_core
xpd outp outn vmid vssa 0 core_en clamp umbra_pd
xloadp outp adc_load
xloadn outn adc_load

* tian probes, x side at the core input
.param vacp=0 vacn=0 iacp=0 iacn=0
vprobep in1p fbp dc 0 ac {vacp}
iprobep 0 in1p dc 0 ac {iacp}
vproben in1n fbn dc 0 ac {vacn}
iproben 0 in1n dc 0 ac {iacn}

.control
set num_threads=1
save in1p in1n outp outn vprobep#branch vproben#branch

* differential loop
alterparam vacp=1
alterparam vacn=-1
reset
ac dec 100 1k 2g
let vdm1 = (v(in1p) - v(in1n)) / 2
let idm1 = (i(vprobep) - i(vproben)) / 2
alterparam vacp=0
alterparam vacn=0
alterparam iacp=1
alterparam iacn=-1
reset
ac dec 100 1k 2g
let vdm2 = (v(in1p) - v(in1n)) / 2
let idm2 = (i(vprobep) - i(vproben)) / 2
let loop = -1 / (1 - 1 / (2 * (ac1.idm1 * vdm2 - ac1.vdm1 * idm2) + ac1.vdm1 + idm2))
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac loop_dc_db find loop_db at=1k
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg when loop_db=0 fall=1
meas ac last_phase_deg find loop_deg when loop_db=0 cross=last
let pm_deg = 180 + phase_deg
if last_phase_deg lt phase_deg
  let pm_deg = 180 + last_phase_deg
end
let crossover_mhz = crossover_hz / 1e6
print pm_deg crossover_mhz loop_dc_db

* loop gain at 100 kHz, return difference at 300 kHz
let loop_magnitude = mag(loop)
let return_magnitude = mag(1 + loop)
meas ac loop_100k find loop_magnitude at=100k
meas ac return_300k find return_magnitude at=300k
print loop_100k return_300k
wrdata stb.dat loop_db loop_deg

* common-mode loop
alterparam iacp=0
alterparam iacn=0
alterparam vacp=1
alterparam vacn=1
reset
ac dec 100 1k 2g
let vcm1 = (v(in1p) + v(in1n)) / 2
let icm1 = (i(vprobep) + i(vproben)) / 2
alterparam vacp=0
alterparam vacn=0
alterparam iacp=1
alterparam iacn=1
reset
ac dec 100 1k 2g
let vcm2 = (v(in1p) + v(in1n)) / 2
let icm2 = (i(vprobep) + i(vproben)) / 2
let cm_loop = -1 / (1 - 1 / (2 * (ac3.icm1 * vcm2 - ac3.vcm1 * icm2) + ac3.vcm1 + icm2))
let cm_magnitude = mag(cm_loop)
meas ac cm_loop_gain max cm_magnitude
print cm_loop_gain

* closed-loop step, which rings or runs away if the loop hides a right-half-plane pole
alterparam iacp=0
alterparam iacn=0
reset
* steps of at most 1 ns: the overshoot moved by 0.02 points against 0.2 ns at fs, 85 C, in half the time
tran 0.2n 1u 0 1n
let step = abs(v(outp) - v(outn))
meas tran step_final avg step from=0.8u to=1u
meas tran step_peak max step from=50n to=1u
let overshoot_pct = 100 * (step_peak - step_final) / step_final

print overshoot_pct
.endc
.end
