umbra_drive trip-point regulator: operating point, loop margin, vcore load step and start-up
.include ../spice/umbra_drive.spice
.include fixture.spice

.param wake = 0

* supply through the package
vsup vdd_bench 0 {vdd}
xpkg vdd_bench vdd package
vvref vref 0 {vref}
vvmid vmid 0 {vmid}

* the enables held active, or raised together at 100 ns as the sequencer raises ldo_en and
* core_en, with the clamps closed through the wake
ven en 0 pwl(0 {vdd * (1 - wake)} 100n {vdd * (1 - wake)} 101n {vdd})
vclamp clamp 0 {vdd * wake}

* the macro's blocks with quiet inputs
rsp vmid inp 1k
rsn vmid inn 1k
xldo vdd 0 vref vdda vdda en umbra_ldo
xrnet inp inn in1p in1n outp outn 0 umbra_rnet
xtrip vdda_trip vcore_trip vm_amp vmid en 0 umbra_trip
xcore in1p in1n outp outn vcore vssa 0 clamp vm vdda umbra_core
xpd outp outn vmid vssa 0 en clamp umbra_pd
xloadp outp adc_load
xloadn outn adc_load

* meters at the regulator's rails, so that its own current is their difference
vmeter_vdda vdda vdda_trip 0
vmeter_vcore vcore_trip vcore 0

* header bypass, closed only to find vm with vcore at vdda
rbypass vdda vcore 1g

* tian probe, replica output vm to the amplifier input
vprobe vm_amp vm dc 0 ac 0
iprobe 0 vm dc 0 ac 0

* load step on vcore, active runs only
iload vcore 0 pwl(0 0 100n 0 110n {100u * (1 - wake)})

* The operating point does not converge from its own start at ff and -40 C, because of the
* footer and clamps, and the transient fallback leaves currents that do not add up.
.nodeset v(vssa)=1m

.control
set num_threads=1
save vdda vcore vm vssa vmid xtrip.gate vprobe#branch vmeter_vdda#branch vmeter_vcore#branch

* vm with the header bypassed, the most that the regulator can give
alter rbypass = 1m
op
let vm_full = v(vm)
set full = $curplot
alter rbypass = 1g

* operating point: the header regulates where vm at full vdda lies above vmid
op
let header_drop_mv = 1000 * (v(vdda) - v(vcore))
let footer_drop_mv = 1000 * v(vssa)
let drop_mv = header_drop_mv + footer_drop_mv
let trip_ua = 1e6 * (i(vmeter_vdda) - i(vmeter_vcore))
let gate_v = v(xtrip.gate)
let vcore_v = v(vcore)
let vm_full_v = {$full}.vm_full
let regulating = vm_full_v gt v(vmid)
let vm_target = v(vmid)
if vm_full_v lt vm_target
  let vm_target = vm_full_v
end
let vm_error_mv = 1000 * (v(vm) - vm_target)
print header_drop_mv footer_drop_mv drop_mv trip_ua gate_v vcore_v vm_full_v regulating vm_error_mv
set point = $curplot

* voltage injection
alter vprobe ac = 1
ac dec 50 1k 1g
let vx = v(vm)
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
let loop_dc_db = loop_db[0]
let loop_dc_deg = loop_deg[0]
print loop_dc_db loop_dc_deg

* Where vm at full vdda lies below vmid, the amplifier sits at its low rail, the header is
* fully on and the loop gain stays below 0 dB: with no crossover the loop cannot ring, the
* margin is printed as 180 and the drop is judged instead. A loop with no crossover while
* the header regulates, or with the gate away from its low rail, is a fault, printed as a
* margin of 0. Fully on, the gate sits at most 0.12 V above vss (sf, 85 C); 0.3 V still
* leaves the header 1.1 V of drive.
let crosses = vecmax(loop_db) gt 0
if crosses
  meas ac crossover_hz when loop_db=0 fall=1
  meas ac crossover_deg find loop_deg when loop_db=0 fall=1
  meas ac last_crossover_deg find loop_deg when loop_db=0 cross=last
  let pm_deg = 180 + crossover_deg
  if last_crossover_deg lt crossover_deg
    let pm_deg = 180 + last_crossover_deg
  end
  let crossover_mhz = crossover_hz / 1e6
  * a loop whose phase at low frequency is away from 0 feeds back positively: no margin
  if abs(loop_dc_deg) gt 90
    let pm_deg = 0
    echo loop phase $&loop_dc_deg deg at 1 kHz: positive feedback
  end
  print pm_deg crossover_mhz
else
  let peak_db = vecmax(loop_db)
  let full_drop_mv = {$point}.drop_mv
  let full_gate_v = {$point}.gate_v
  let full_regulating = {$point}.regulating
  if full_regulating
    let pm_deg = 0
    echo no crossover while the header regulates: loop gain peaks at $&peak_db dB
  else
    if full_gate_v gt 0.3
      let pm_deg = 0
      echo no crossover with the gate at $&full_gate_v V, away from its low rail: the header is not fully on
    else
      let pm_deg = 180
      echo header fully on, gate at $&full_gate_v V, loop gain peaks at $&peak_db dB: no crossover
      echo header and footer drop $&full_drop_mv mV against 5 mV
    end
  end
  print pm_deg
end

* load step of 100 uA on vcore
alter iprobe ac = 0
* steps of at most 2 ns here and in the start-up: the figures moved by 1 ns and 0.03 mV
* against 0.5 ns at fs, 85 C, in half the time
tran 0.5n 2.1u 0 2n
let settle_start = 100n
let before = mean(v(vcore) * (time lt settle_start)) / mean(time lt settle_start)
let last = time gt 1.9u
let final = mean(v(vcore) * last) / mean(last)
let after = time gt settle_start
let step_peak_mv = 1000 * vecmax(after * abs(v(vcore) - before))
let outside = abs(v(vcore) - final) gt 2m
let step_settle_ns = 1e9 * (vecmax(time * outside * after) - settle_start)
if step_settle_ns lt 0
  let step_settle_ns = 0
end
print step_peak_mv step_settle_ns

* start-up from power-down, both enables at 100 ns, the clamps released 800 ns later by the
* sequencer; vm is judged against its operating point with the clamps open
alterparam wake = 1
reset
tran 0.5n 1.5u 0 2n
let en_time = 100n
let vm_op = {$point}.vm_target + {$point}.vm_error_mv / 1000
let away = abs(v(vm) - vm_op) gt 10m
let trip_start_ns = 1e9 * (vecmax(time * away) - en_time)
meas tran vm_release find v(vm) at=900n
meas tran vdda_release find v(vdda) at=900n
let vm_release_mv = 1000 * (vm_release - vm_op)
print trip_start_ns vm_release_mv vdda_release
.endc
.end
