umbra_drive input-referred supply rejection against frequency, small signal
.include ../spice/umbra_drive.spice
.include fixture.spice

* the circuit of the psrr bench, so that a sample draws the same mismatch
.param ripple=1 signal=0
vsup vdd_bench 0 dc {vdd} ac {ripple}
xpkg vdd_bench vdd package
vvref vref 0 {vref}
vvmid vmid 0 {vmid}
xtie vdd 0 ldo_en core_en clamp tie_active

* logic on the same pin, still in the operating point
vclk clk_bench 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_bench clk 1k
xagg1 clk 0 0 vdd vdd agg1 sky130_fd_sc_hd__inv_4
xagg2 agg1 0 0 vdd vdd agg2 sky130_fd_sc_hd__inv_16
xagg3 agg1 0 0 vdd vdd agg2 sky130_fd_sc_hd__inv_16
xagg4 agg1 0 0 vdd vdd agg2 sky130_fd_sc_hd__inv_16
xagg5 agg1 0 0 vdd vdd agg2 sky130_fd_sc_hd__inv_16
cwire agg2 0 2p

* 1 kohm source per side
vsp srcp 0 dc {vmid} ac {signal}
vsn srcn 0 dc {vmid} ac {signal} 180
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdd 0 vref vmid inp inn outp outn ldo_en core_en clamp umbra_analog
xloadp outp adc_load
xloadn outn adc_load

.control
set num_threads=1
save outp outn vdd srcp srcn

* ripple on the bench supply, no signal
ac dec 20 1k 100meg
let ripple_out = mag(v(outp) - v(outn))
let ripple_pin = mag(v(vdd))
meas ac pin_1mhz find ripple_pin at=1meg
set pin_1mhz = $&pin_1mhz

* signal, no ripple
alterparam ripple=0
alterparam signal=0.5
reset
ac dec 20 1k 100meg
let gain = mag(v(outp) - v(outn)) / mag(v(srcp) - v(srcn))

* output ripple referred to the input, against the ripple at the pin
let rejection_db = db(ac1.ripple_pin * gain / ac1.ripple_out)
meas ac rejection_1mhz find rejection_db at=1meg
let psrr_1mhz_db = rejection_1mhz

* a run that lost its ripple measures nothing
if $pin_1mhz lt 0.5
  let psrr_1mhz_db = 0
end
print psrr_1mhz_db
wrdata psrr_ac.dat rejection_db
.endc
.end
