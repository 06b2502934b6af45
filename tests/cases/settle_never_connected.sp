* bench: settle
* expect: fails
* expect: settle_ns = 1000

* the capacitors stay at the opposite full scale while the output sits at 0.4 V
vsamplep samplep 0 0.5
vsamplen samplen 0 0.9
voutp outp 0 0.9
voutn outn 0 0.5

* replica switches of 300 and 120 ohm at 10 uA
vreplica_high replica_high 0 0.9
vreplica_high_out replica_high_out 0 0.897
vreplica_low replica_low 0 0.5
vreplica_low_out replica_low_out 0 0.4988
