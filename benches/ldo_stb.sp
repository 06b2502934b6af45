umbra_drive LDO loop phase margin
.include ../spice/umbra_drive.spice
.include fixture.spice

* supply through the package
vsup vdd_bench 0 dc {vdd} ac 0
xpkg vdd_bench vdd package
vvref vref 0 {vref}
vvmid vmid 0 {vmid}
xtie vdd 0 ldo_en core_en clamp tie_active

* the amplifier as the load, quiet inputs
rsp vmid inp 1k
rsn vmid inn 1k
xldo vdd 0 vref vdda sense ldo_en umbra_ldo
xrnet inp inn in1p in1n outp outn 0 umbra_rnet
xtrip vdda vcore vm vmid core_en 0 umbra_trip
xcore in1p in1n outp outn vcore vssa 0 clamp vm vdda umbra_core
xpd outp outn vmid vssa 0 core_en clamp umbra_pd
xloadp outp adc_load
xloadn outn adc_load

* tian probe, vdda to sense
vprobe sense vdda dc 0 ac 0
iprobe 0 vdda dc 0 ac 0

.control
set num_threads=1
save vdda vdd vprobe#branch vsup#branch

* load current
op
let load_ma = -1000 * i(vsup)
print load_ma

* voltage injection
alter vprobe ac = 1
ac dec 50 1k 1g
let vx = v(vdda)
set first = $curplot

* current injection
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 1k 1g
let ix = i(vprobe)

* loop gain from the two injections
let tv = -{$first}.vx / ({$first}.vx + 1)
let ti = (1 + ix) / (-ix)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_deg find loop_deg when loop_db=0 fall=1
meas ac last_crossover_deg find loop_deg when loop_db=0 cross=last
let pm_deg = 180 + crossover_deg
if last_crossover_deg lt crossover_deg
  let pm_deg = 180 + last_crossover_deg
end
print pm_deg

* ripple on the supply
alter iprobe ac = 0
alter vsup ac = 1
ac dec 10 100k 10meg
let rejection = -db(v(vdda) / v(vdd))
meas ac psrr_ldo_db find rejection at=1meg
.endc
.end
