* behavioural stand-in header
.param standin_start=1
.option seed=1
.temp 27
.param vdd=1.8
