umbra_drive quiet operating point: output common mode and the replica's trip point, for mismatch draws
.include ../spice/umbra_drive.spice
.include fixture.spice

* supply through the package, the macro active with quiet inputs
vsup vdd_bench 0 {vdd}
xpkg vdd_bench vdd package
vvref vref 0 {vref}
vvmid vmid 0 {vmid}
xtie vdd 0 ldo_en core_en clamp tie_active
rsp vmid inp 1k
rsn vmid inn 1k
xldo vdd 0 vref vdda vdda ldo_en umbra_ldo
xrnet inp inn in1p in1n outp outn 0 umbra_rnet
xtrip vdda vcore vm vmid core_en 0 umbra_trip
xcore in1p in1n outp outn vcore vssa 0 clamp vm vdda umbra_core
xpd outp outn vmid vssa 0 core_en clamp umbra_pd
xloadp outp adc_load
xloadn outn adc_load

* header bypass, closed only to find vm with vcore at vdda
rbypass vdda vcore 1g

* as in the trip_stb deck, the operating point needs a start at ff and -40 C
.nodeset v(vssa)=1m

.control
set num_threads=1
save vdda vcore vm vmid outp outn xtrip.gate

* vm with the header bypassed, the most that the regulator can give
alter rbypass = 1m
op
let vm_full = v(vm)
set full = $curplot
alter rbypass = 1g

* where vm at full vdda lies below vmid the header is fully on and vm can only reach vm_full
op
let vm_full_v = {$full}.vm_full
let vm_target = v(vmid)
if vm_full_v lt vm_target
  let vm_target = vm_full_v
end
let vm_error_mv = 1000 * (v(vm) - vm_target)
let gate_v = v(xtrip.gate)
let out_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vmid))
print vm_full_v gate_v vm_error_mv out_cm_mv
.endc
.end
