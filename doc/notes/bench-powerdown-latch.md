# benches: power-down operating point on a balanced sampler latch

Bench powerdown read 142.8 uA at fast under `signoff sim`, constant from the start of the transient, while the same deck run by hand read 4.37 uA. The two operating points differed only in sampler 3, whose StrongARM outputs sat at 0.90 V each and drew about 140 uA. STOP is high in power-down, so every sampler holds a decision, and its latch also has a balanced DC solution that a noiseless transient never leaves. Which solution the operating point finds depends on small numerical differences.

Fix: the bench sets nodesets on each sampler's latch outputs, which steer the operating point to a resolved latch and are released before the transient. Under `signoff sim` the bench then reads 4.30 uA with the earlier bias (the hand run, with sampler 3 resolved the other way, read 4.37 uA). It also prints pd_drift_ua, the change of the mean current from 0.1 to 0.2 us against 0.5 to 1 us, which is 0 at fast. The nodesets name nodes inside the sampler, so a redesign of the sampler that renames them must update the bench.
