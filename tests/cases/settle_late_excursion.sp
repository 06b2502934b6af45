* bench: settle
* expect: final_v = 0.4 +- 0.001
* expect: settle_ns = 260 +- 0.3

* as settle_exponential, then 1 mV out of the band from 300 to 310 ns
vt t 0 pwl(0 0 2u 2u)
vbump bump 0 pwl(0 0 299.9n 0 300n 1m 310n 1m 310.1n 0)
bsample sample 0 v = 0.4 - 0.8 * exp(-max(v(t) - 50n, 0) / 10n) + v(bump)
bsamplep samplep 0 v = 0.7 + v(sample) / 2
bsamplen samplen 0 v = 0.7 - v(sample) / 2
boutp outp 0 v = v(samplep)
boutn outn 0 v = v(samplen)

* replica switches of 300 and 120 ohm at 10 uA
vreplica_high replica_high 0 0.9
vreplica_high_out replica_high_out 0 0.897
vreplica_low replica_low 0 0.5
vreplica_low_out replica_low_out 0 0.4988
