Model sweep of every code at every temperature
==============================================

These figures come from the Verilog-A model alone, with the parameters that the model bench fitted to the macro with its extracted core, buffer and start-up in build/model-long/fit/spec/model (commit fef1a7d). The model ran every one of the 128 codes from -40 to 125 C in steps of 1 C at 1.62, 1.8, 1.98 V. It was trimmed at 27 C and 1.8 V by the production search. The run is `make model-long` and is not part of CI.

=========  ====  ======  ============  =======  =======  ==========  =========  ============  ===========
Corner     Code  TC       Best TC      Error    Band     Reach      Step 27 C  Largest step  Least step
=========  ====  ======  ============  =======  =======  ==========  =========  ============  ===========
tt         79    72.2     58.2 at 74   0.124    1.088    -149 +90    1.920      10.463        1.501
ss_cold    63    145.7    58.8 at 74   0.118    1.604    -117 +118   1.881      10.404        1.474
ff_hot     94    131.6    55.9 at 70   0.180    1.734    -180 +63    1.966      10.399        1.533
=========  ====  ======  ============  =======  =======  ==========  =========  ============  ===========

TC is the box TC in ppm/C at the trimmed code, and Best TC the lowest over all codes with its code. Error is the worst VREF error in % over supply at 27 C, as the specification takes it, and Band the same over supply and temperature together. Reach is the span in mV from the trimmed VREF to codes 0 and 127 at 27 C. Steps are in mV, at 27 C and then over every temperature.

At tt the steps pass 2.5 mV from 80 C up. The largest is 10.463 mV from code 63 at 125 C. The specification limits the step at 27 C only.
At ss_cold the steps pass 2.5 mV from 91 C up. The largest is 10.404 mV from code 63 at 125 C. The specification limits the step at 27 C only.
At ff_hot the steps pass 2.5 mV from 66 C up. The largest is 10.399 mV from code 63 at 125 C. The specification limits the step at 27 C only.

Failures
--------

None.
