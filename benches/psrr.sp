umbra_drive input-referred rejection of a 1 MHz ripple on the 1.8 V pin
.include ../spice/umbra_drive.spice
.include fixture.spice

* 10 mV at 1 MHz on the bench supply, through the package
vsup vdd_bench 0 dc {vdd} ac 0 sin({vdd} 10m 1meg)
xpkg vdd_bench vdd package
vvref vref 0 {vref}
vvmid vmid 0 {vmid}
xtie vdd 0 ldo_en core_en clamp tie_active

* logic switching on the same pin at 10 MHz
vclk clk_bench 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_bench clk 1k
xagg1 clk 0 0 vdd vdd agg1 sky130_fd_sc_hd__inv_4
xagg2 agg1 0 0 vdd vdd agg2 sky130_fd_sc_hd__inv_16
xagg3 agg1 0 0 vdd vdd agg2 sky130_fd_sc_hd__inv_16
xagg4 agg1 0 0 vdd vdd agg2 sky130_fd_sc_hd__inv_16
xagg5 agg1 0 0 vdd vdd agg2 sky130_fd_sc_hd__inv_16
cwire agg2 0 2p

* 1 kohm source per side, no signal in the transient
vsp srcp 0 dc {vmid} ac 0.5
vsn srcn 0 dc {vmid} ac 0.5 180
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdd 0 vref vmid inp inn outp outn ldo_en core_en clamp umbra_analog
xloadp outp adc_load
xloadn outn adc_load

* klu runs this deck faster than the default solver, to the same figures
.option klu

.control
set num_threads=1
save outp outn vdd

* closed-loop gain at 1 MHz
ac lin 1 1meg 1meg
let gain = mag(v(outp) - v(outn))
set gain = $&gain

* three whole ripple periods after 1 us of settling, with steps of at most 2 ns, 500 a ripple
* period: against four periods after 2 us at steps of 0.5 ns, two draws at slow moved by less
* than 0.001 dB, in a third of the time
tran 0.5n 4u 1u 2n
linearize v(outp) v(outn) v(vdd)
let omega = 2 * pi * 1e6
let whole = time lt vecmax(time)
let out = v(outp) - v(outn)
let out_re = 2 * mean(whole * out * cos(omega * time)) / mean(whole)
let out_im = 2 * mean(whole * out * sin(omega * time)) / mean(whole)
let pin_re = 2 * mean(whole * v(vdd) * cos(omega * time)) / mean(whole)
let pin_im = 2 * mean(whole * v(vdd) * sin(omega * time)) / mean(whole)
let out_uv = 1e6 * sqrt(out_re^2 + out_im^2)
let ripple_mv = 1e3 * sqrt(pin_re^2 + pin_im^2)
let gain_1mhz = $gain
let psrr_db = 20 * log10(ripple_mv * 1e3 * gain_1mhz / out_uv)

* a run that lost its ripple measures nothing
if ripple_mv lt 5
  let psrr_db = 0
end
print gain_1mhz ripple_mv out_uv psrr_db
.endc
.end
