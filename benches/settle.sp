umbra_drive settling to 0.05 % after the sampling capacitors are reconnected from the opposite full scale
.include ../spice/umbra_drive.spice
.include fixture.spice

* supplies and bench pins
vsup vdd_bench 0 {vdd}
xpkg vdd_bench vdd package
vvref vref 0 {vref}
vvmid vmid 0 {vmid}
xtie vdd 0 ldo_en core_en clamp tie_active

* 100 mV differential through 1 kohm per side, for 0.4 V out
vsp srcp 0 {vmid + 0.05}
vsn srcn 0 {vmid - 0.05}
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdd 0 vref vmid inp inn outp outn ldo_en core_en clamp umbra_analog

* sampling switches, kit transmission gates driven by kit inverters, closing at 50 ns
vphase phase_bench 0 pulse(0 {vdd} 50n 0.1n 0.1n 2u 4u)
rphase phase_bench phase 1k
xdrive1 phase 0 0 vdd vdd phase_b sky130_fd_sc_hd__inv_2
xdrive2 phase_b 0 0 vdd vdd phase_on sky130_fd_sc_hd__inv_4
xnswp outp phase_on samplep 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
xpswp outp phase_b samplep vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
xnswn outn phase_on samplen 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
xpswn outn phase_b samplen vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
xloadp samplep adc_load
xloadn samplen adc_load

* switches of the same size held on at each output level, for their resistance
vreplica_high replica_high 0 {vmid + 0.2}
vreplica_low replica_low 0 {vmid - 0.2}
xnrh replica_high vdd replica_high_out 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
xprh replica_high 0 replica_high_out vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
xnrl replica_low vdd replica_low_out 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
xprl replica_low 0 replica_low_out vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
ireplica_high replica_high_out 0 10u
ireplica_low replica_low_out 0 10u

* capacitors left at the opposite full scale by the previous sample
.ic v(samplep)={vmid - 0.2} v(samplen)={vmid + 0.2}

.control
set num_threads=1
save outp outn samplep samplen replica_high replica_high_out replica_low replica_low_out
tran 0.1n 1.05u 0 0.5n
linearize outp outn samplep samplen replica_high replica_high_out replica_low replica_low_out

* final value over the last 0.2 us, last exit of the sampled voltage from the
* 0.05 % band after the switch closed
let start = 50n
let out = v(outp) - v(outn)
let sample = v(samplep) - v(samplen)
let last = time gt vecmax(time) - 0.2u
let final = mean(sample * last) / mean(last)
let after = time gt start
let outside = abs(sample - final) gt 0.0005 * abs(final)
let exit = vecmax(time * outside * after)
let settle_ns = 1e9 * (exit - start)
let initial_v = sample[0]
let final_v = final
let peak_v = vecmax(sample)
let switch_high_ohm = (v(replica_high)[0] - v(replica_high_out)[0]) / 10u
let switch_low_ohm = (v(replica_low)[0] - v(replica_low_out)[0]) / 10u

* a run whose capacitors never connected, or never settled, has no settling time
if exit lt start
  let settle_ns = 1000
end
if exit gt vecmax(time) - 0.2u
  let settle_ns = 1000
end
if initial_v gt -0.35
  let settle_ns = 1000
end
if final lt 0.37
  let settle_ns = 1000
end
if final gt 0.43
  let settle_ns = 1000
end
print switch_high_ohm switch_low_ohm initial_v peak_v final_v settle_ns
wrdata settle.dat out sample
.endc
.end
