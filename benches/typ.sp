umbra_drive gain and distortion, woken by its sequencer, 100 kHz
.include ../spice/umbra_drive.spice
.include fixture.spice

* supplies and bench pins
vsup vdd_bench 0 {vdd}
xpkg vdd_bench vdd package
vvref vref 0 {vref}
vvmid vmid 0 {vmid}

* 10 MHz clock, reset for three periods, en 5 ns after a clock edge
vclk clk_bench 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_bench clk 1k
vrst rst_bench 0 pwl(0 0 0.3u 0 0.301u {vdd})
rrst rst_bench rst_n 1k
ven en_bench 0 pwl(0 0 1.005u 0 1.006u {vdd})
ren en_bench en 1k

* 0.2 Vpp differential at 100 kHz through 1 kohm per side, for 0.8 Vpp out
vsp srcp 0 sin({vmid} 0.05 100k)
vsn srcn 0 sin({vmid} -0.05 100k)
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdd 0 vref vmid inp inn outp outn clk en rst_n ready umbra_drive
xloadp outp adc_load
xloadn outn adc_load

* The rails float in power-down, and the kit's models hold no n-well diode that would keep
* them above vss, so the operating point can land on vdda near -1 V. It starts from 0.7 V.
.nodeset v(xdut.xanalog.vdda)=0.7 v(xdut.xanalog.vcore)=0.7

* the kit cells' flops flip falsely on a clock edge at the default truncation-error
* tolerance, so it is tightened here
.option trtol=1

* klu runs this deck a fifth faster than the default solver, to the same figures
.option klu

.control
set num_threads=1
save outp outn srcp srcn vmid ready
* steps of at most 4 ns: against 2 ns the figures were the same to five digits at the three corners
tran 2n 23u 3u 4n
linearize outp outn srcp srcn vmid ready

* two whole periods once awake
let omega = 2 * pi * 100e3
let whole = time lt vecmax(time)
let out = v(outp) - v(outn)
let in = v(srcp) - v(srcn)
let in_re = 2 * mean(whole * in * cos(omega * time)) / mean(whole)
let in_im = 2 * mean(whole * in * sin(omega * time)) / mean(whole)
let fundamental = sqrt((2 * mean(whole * out * cos(omega * time)) / mean(whole))^2 + (2 * mean(whole * out * sin(omega * time)) / mean(whole))^2)
let distortion = 0
foreach order 2 3 4 5
  let distortion = distortion + (2 * mean(whole * out * cos($order * omega * time)) / mean(whole))^2 + (2 * mean(whole * out * sin($order * omega * time)) / mean(whole))^2
end
let gain = fundamental / sqrt(in_re^2 + in_im^2)
let thd_dbc = 10 * log10(distortion / fundamental^2)
let out_cm_mv = 1e3 * mean((v(outp) + v(outn)) / 2 - v(vmid))
let ready_low = vecmin(v(ready)) lt 0.8
if ready_low gt 0.5
  let gain = 0
end
print gain thd_dbc out_cm_mv
.endc
.end
