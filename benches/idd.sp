umbra_drive active supply current against the supply
.include ../spice/umbra_drive.spice
.include fixture.spice

* supplies and bench pins
vsup vdd_bench 0 {vdd}
xpkg vdd_bench vdd package
vvref vref 0 {vref}
vvmid vmid 0 {vmid}
xtie vdd 0 ldo_en core_en clamp tie_active

* 100 mV differential through 1 kohm per side, as in the wake bench
vsp srcp 0 {vmid + 0.05}
vsn srcn 0 {vmid - 0.05}
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdd 0 vref vmid inp inn outp outn ldo_en core_en clamp umbra_analog
xloadp outp adc_load
xloadn outn adc_load

.control
set num_threads=1
save outp outn vsup#branch vvmid#branch vvref#branch
dc vsup 1.62 1.98 10m

* every pin by magnitude, as the current rows count it
let idd_ma = 1e3 * (-i(vsup) + abs(i(vvmid)) + abs(i(vvref)))
let out_v = v(outp) - v(outn)
meas dc idd_low find idd_ma at=1.62
meas dc idd_mid find idd_ma at=1.8
meas dc idd_high find idd_ma at=1.98
let idd_low_ma = idd_low
let idd_mid_ma = idd_mid
let idd_high_ma = idd_high

* a macro that is not awake over the whole sweep has no active current
if vecmin(out_v) lt 0.37
  let idd_low_ma = 1000
  let idd_mid_ma = 1000
  let idd_high_ma = 1000
end
print idd_low_ma idd_mid_ma idd_high_ma
wrdata idd.dat idd_ma
.endc
.end
