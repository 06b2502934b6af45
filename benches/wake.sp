umbra_drive wake time, active and power-down current
.include ../spice/umbra_drive.spice
.include fixture.spice

* supplies and bench pins
vsup vdd_bench 0 {vdd}
xpkg vdd_bench vdd package
vvref vref 0 {vref}
vvmid vmid 0 {vmid}

* 10 MHz clock, reset for three periods, en 5 ns after a clock edge, twice
vclk clk_bench 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_bench clk 1k
vrst rst_bench 0 pwl(0 0 0.3u 0 0.301u {vdd})
rrst rst_bench rst_n 1k
ven en_bench 0 pwl(0 0 1.005u 0 1.006u {vdd} 3.505u {vdd} 3.506u 0 13.505u 0 13.506u {vdd} 16.005u {vdd} 16.006u 0)
ren en_bench en 1k

* 100 mV differential through 1 kohm per side
vsp srcp 0 {vmid + 0.05}
vsn srcn 0 {vmid - 0.05}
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
save outp outn ready vmid xdut.ldo_en xdut.core_en xdut.clamp vsup#branch vvmid#branch vvref#branch
* steps of at most 2 ns between the clock edges, where trtol sets them: against 1 ns the sequence
* and wake time were the same at the three corners and the currents within 0.4 %, in about three
* quarters of the time
tran 1n 16.5u 0 2n

* pin charges over whole clock periods, integrated on the simulator's own time points
meas tran charge_active integ i(vsup) from=2.5u to=3.5u
meas tran charge_active_mid integ i(vvmid) from=2.5u to=3.5u
meas tran charge_active_ref integ i(vvref) from=2.5u to=3.5u
meas tran charge_sleep integ i(vsup) from=11.5u to=13.5u
meas tran charge_sleep_mid integ i(vvmid) from=11.5u to=13.5u
meas tran charge_sleep_ref integ i(vvref) from=11.5u to=13.5u
let idd_active_ma = 1e3 * (-charge_active + abs(charge_active_mid) + abs(charge_active_ref)) / 1u
let idd_sleep_ua = 1e6 * (-charge_sleep + abs(charge_sleep_mid) + abs(charge_sleep_ref)) / 2u
let vmid_peak_ma = 1e3 * vecmax(abs(i(vvmid)))
print idd_active_ma idd_sleep_ua vmid_peak_ma

linearize outp outn ready vmid xdut.ldo_en xdut.core_en xdut.clamp
let out = v(outp) - v(outn)
let high = 0.8

* power-down state under reset
let reset_window = (time gt 0.2u) * (time lt 0.3u)
let reset_bad = vecmax(reset_window * ((v(xdut.ldo_en) gt high) + (v(xdut.core_en) gt high) + (v(xdut.clamp) lt high) + (v(ready) gt high)))
let reset_ok = reset_bad lt 0.5

* each wake: final value, ready's rise, last exit from the 0.5 % band
foreach wake 1 2
  if $wake = 1
    set rise = 1.0055e-6
    set fall = 3.5055e-6
  else
    set rise = 13.5055e-6
    set fall = 16.0055e-6
  end
  let awake = (time gt $rise) * (time lt $fall)
  let before = (time gt $rise - 50n) * (time lt $rise)
  let last = (time gt $fall - 0.5u) * (time lt $fall)
  let final = mean(out * last) / mean(last)
  let out_cm_mv = 1e3 * mean(last * ((v(outp) + v(outn)) / 2 - v(vmid))) / mean(last)
  let ready_before = vecmax(before * (v(ready) gt high))
  let ready_after = vecmax(last * (v(ready) gt high))
  let ready_high = awake * (v(ready) gt high)
  let ready_rise = vecmin(time * ready_high + $fall * (1 - ready_high))
  let ready_drop = vecmax(awake * (time gt ready_rise) * (v(ready) lt high))
  let outside = abs(out - final) gt 0.005 * abs(final)
  let exit = vecmax(time * outside * awake)

  * ready must rise on a settled output that then stays in the band, so the
  * wake is ready's rise whenever the run passes
  let wake_us = 1e6 * (ready_rise - $rise)
  if exit ge ready_rise
    let wake_us = 1000
  end
  if ready_drop gt 0.5
    let wake_us = 1000
  end
  if exit lt $rise
    let wake_us = 1000
  end
  if final lt 0.37
    let wake_us = 1000
  end
  if final gt 0.43
    let wake_us = 1000
  end
  if ready_before gt 0.5
    let wake_us = 1000
  end
  if ready_after lt 0.5
    let wake_us = 1000
  end
  if reset_ok lt 0.5
    let wake_us = 1000
  end
  let final_v = final
  print final_v wake_us out_cm_mv
end
wrdata wake.dat out v(ready) v(xdut.clamp) v(xdut.ldo_en)
.endc
.end
