umbra_drive distortion at 0.8 Vpp, 100 kHz
.include ../spice/umbra_drive.spice
.include fixture.spice

* supplies and bench pins
vsup vdd_bench 0 {vdd}
xpkg vdd_bench vdd package
vvref vref 0 {vref}
vvmid vmid 0 {vmid}
xtie vdd 0 ldo_en core_en clamp tie_active

* 0.2 Vpp differential at 100 kHz through 1 kohm per side, for 0.8 Vpp out
vsp srcp 0 sin({vmid} 0.05 100k)
vsn srcn 0 sin({vmid} -0.05 100k)
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdd 0 vref vmid inp inn outp outn ldo_en core_en clamp umbra_analog
xloadp outp adc_load
xloadn outn adc_load

.control
set num_threads=1
save outp outn srcp srcn vmid

* The macro starts from its operating point, and the rails and the loop take up the sine within
* 1 us over the grid, so one period from 2 us is measured. Steps of at most 10 ns gave thd_dbc
* within 0.001 dB of 2 ns at fs, 85 C and ss, -40 C, both at 1.62 V, in about a third of the time.
tran 10n 12u 2u 10n
linearize outp outn srcp srcn vmid

* fourier terms over the whole period, the last point left out
let omega = 2 * pi * 100e3
let whole = time lt vecmax(time)
let out = v(outp) - v(outn)
let in = v(srcp) - v(srcn)
let in_re = 2 * mean(whole * in * cos(omega * time)) / mean(whole)
let in_im = 2 * mean(whole * in * sin(omega * time)) / mean(whole)
let out_re = 2 * mean(whole * out * cos(omega * time)) / mean(whole)
let out_im = 2 * mean(whole * out * sin(omega * time)) / mean(whole)
let distortion = 0
foreach order 2 3 4 5
  let distortion = distortion + (2 * mean(whole * out * cos($order * omega * time)) / mean(whole))^2 + (2 * mean(whole * out * sin($order * omega * time)) / mean(whole))^2
end
let input = sqrt(in_re^2 + in_im^2)
let fundamental = sqrt(out_re^2 + out_im^2)
let out_cm_mv = 1e3 * mean(whole * ((v(outp) + v(outn)) / 2 - v(vmid))) / mean(whole)

* gain, negative for an inverted output
let gain = 0
if input gt 0.01
  let gain = fundamental / input
end
if out_re * in_re + out_im * in_im lt 0
  let gain = -gain
end

* A macro that is not awake or not amplifying fails the row with 0 dBc. The floor at -120 dBc
* gives a clean sine a finite figure.
let thd_dbc = 0
if abs(gain - 4) lt 0.5
  let thd_dbc = 10 * log10(distortion / fundamental^2 + 1e-12)
end
print gain thd_dbc out_cm_mv
.endc
.end
