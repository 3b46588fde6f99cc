Start-up on a 10 ms supply ramp
===============================

These figures come from the ramp bench with a 10 ms ramp from 0 V into 100 pF at code 0, at tt, with the extracted utr_refcore, utr_buffer and utr_startup (commit d94373f). Settling is counted from the end of the ramp to the last point outside 1% of the operating point at the final supply, so 0 means that VREF was already settled when the supply reached its final value, and a reference that never starts reads 150 us. The run is `make ramp-long` in build/ramp-long and is not part of CI.

========================================  ===========
Run                                       Settling us
========================================  ===========
tt code=0 ramp=0.01 temp=-40.0 vdd=1.62   0.0
tt code=0 ramp=0.01 temp=-40.0 vdd=1.8    0.0
tt code=0 ramp=0.01 temp=125.0 vdd=1.62   0.0
tt code=0 ramp=0.01 temp=125.0 vdd=1.8    0.0
========================================  ===========
