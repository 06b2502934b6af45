* bench: settle
* expect: fails
* expect: settle_ns = 1000

* a 150 ns time constant leaves the output outside the band in the last 0.2 us
vt t 0 pwl(0 0 2u 2u)
bsample sample 0 v = 0.4 - 0.8 * exp(-max(v(t) - 50n, 0) / 150n)
bsamplep samplep 0 v = 0.7 + v(sample) / 2
bsamplen samplen 0 v = 0.7 - v(sample) / 2
boutp outp 0 v = v(samplep)
boutn outn 0 v = v(samplen)

* replica switches of 300 and 120 ohm at 10 uA
vreplica_high replica_high 0 0.9
vreplica_high_out replica_high_out 0 0.897
vreplica_low replica_low 0 0.5
vreplica_low_out replica_low_out 0 0.4988
