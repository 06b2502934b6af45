* bench: settle
* expect: switch_high_ohm = 300 +- 0.1
* expect: switch_low_ohm = 120 +- 0.1
* expect: initial_v = -0.4 +- 0.001
* expect: final_v = 0.4 +- 0.001
* expect: peak_v = 0.4 +- 0.001
* expect: settle_ns = 82.94 +- 0.2

* from -0.4 V to 0.4 V with a 10 ns time constant from 50 ns, 10 ns ln(4000) to the band
vt t 0 pwl(0 0 2u 2u)
bsample sample 0 v = 0.4 - 0.8 * exp(-max(v(t) - 50n, 0) / 10n)
bsamplep samplep 0 v = 0.7 + v(sample) / 2
bsamplen samplen 0 v = 0.7 - v(sample) / 2
boutp outp 0 v = v(samplep)
boutn outn 0 v = v(samplen)

* replica switches of 300 and 120 ohm at 10 uA
vreplica_high replica_high 0 0.9
vreplica_high_out replica_high_out 0 0.897
vreplica_low replica_low 0 0.5
vreplica_low_out replica_low_out 0 0.4988
