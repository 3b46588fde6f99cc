# UluTrimRef datasheet figures

These figures and the plots listed here are made from the runs in `build/datasheet`. You make the runs with
`make datasheet-data` and then this page and the plots with `make plots`. The sign-off does not
read them, because it judges its own rows with its own benches.

| Plot | Contents |
|---|---|
| `doc/vref_temperature.png` | VREF from -40 to 125 C at the trimmed code of each corner |
| `doc/trim_curve.png` | VREF at all 128 codes and the step from each code to the next |
| `doc/psrr.png` | Supply rejection from 1 Hz to 10 MHz |
| `doc/startup.png` | VDD and VREF during start-up, hot and cold |
| `doc/noise.png` | Output noise density from 0.1 Hz to 10 MHz |

In all 24 runs utr_refcore, utr_buffer and utr_startup are the extractions of
their drawn layouts, as the `cells.spice` file of every run folder shows. utr_power and the
top level are schematics.

The corners set the process, the supply and the temperature below unless a section says
otherwise.

| Corner | Process | Supply | Temperature |
|---|---|---|---|
| tt | tt | 1.8 V | 27 C |
| ss_cold | ss | 1.62 V | -40 C |
| ff_hot | ff | 1.98 V | 125 C |

## Noise

Output noise at code 64 into 10 pF, from a small-signal .noise analysis about the operating point.
The last row names the run folder of each column under `build/datasheet`.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Spot noise density at 1 kHz | nV/rtHz | 1353 | 1318 | 1517 |
| Noise from 0.1 to 10 Hz | uV rms | 51.55 | 51.27 | 56.11 |
| Run folder | | `code64/spec/noise/tt` | `code64/spec/noise/ss_cold` | `code64/spec/noise/ff_hot` |

## Supply rejection

Rejection from VDD to VREF at code 64 into 10 pF, by AC analysis.
The last row names the run folder of each column under `build/datasheet`.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Rejection at 10 Hz | dB | 49.55 | 46.14 | 50.02 |
| Rejection at 100 kHz | dB | 39.67 | 39.62 | 39.29 |
| Run folder | | `code64/spec/psrrsweep/tt` | `code64/spec/psrrsweep/ss_cold` | `code64/spec/psrrsweep/ff_hot` |

## Line and load regulation

DC regulation at code 64. The line figures sweep VDD from 1.62 to 1.98 V at no load. The load figures draw up to 10 uA from VREF and push up to 1 uA into it, at the corner supply.
The last row names the run folder of each column under `build/datasheet`.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Line regulation, 1.62 to 1.98 V | mV/V | 3.338 | 4.374 | 3.438 |
| VREF span, 1.62 to 1.98 V | mV | 1.202 | 1.575 | 1.238 |
| Load regulation, 0 to 10 uA drawn | mV/uA | 0.2541 | 0.194 | 0.672 |
| Load regulation, 0 to 1 uA pushed in | mV/uA | 0.4575 | 0.3132 | 2.044 |
| Run folder | | `code64/spec/regulation/tt` | `code64/spec/regulation/ss_cold` | `code64/spec/regulation/ff_hot` |

## Supply step

VDD steps from 1.8 to 1.9 V and back with 10 ns edges at the process and temperature of each corner, code 64. The settling time is the time until VREF stays within 1 mV of its new level.
The last row names the run folder of each column under `build/datasheet`.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Peak deviation, step up, 10 pF | mV | 17.75 | 19.44 | 16.14 |
| Peak deviation, step down, 10 pF | mV | 14.97 | 16.11 | 13.02 |
| Settling to 1 mV, step up, 10 pF | us | 0.3451 | 0.2717 | 0.2929 |
| Settling to 1 mV, step down, 10 pF | us | 0.339 | 0.2823 | 0.4125 |
| Peak deviation, step up, 100 pF | mV | 6.292 | 7.436 | 5.038 |
| Peak deviation, step down, 100 pF | mV | 4.261 | 4.589 | 3.096 |
| Settling to 1 mV, step up, 100 pF | us | 0.4768 | 0.5113 | 0.3443 |
| Settling to 1 mV, step down, 100 pF | us | 0.2437 | 0.2507 | 0.2708 |
| Run folder | | `supplystep/spec/supplystep/tt_vdd_1.8` | `supplystep/spec/supplystep/ss_cold_vdd_1.8` | `supplystep/spec/supplystep/ff_hot_vdd_1.8` |

## Temperature

VREF from -40 to 125 C in 5 C steps at the trimmed code of each corner and the corner supply. The box-method TC divides the VREF span by VREF at 25 C and by 165 C.
The last row names the run folder of each column under `build/datasheet`.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Trim code |  | 79 | 63 | 94 |
| VREF at -40 C | V | 0.9022 | 0.9069 | 0.8977 |
| VREF at 25 C | V | 0.8994 | 0.8996 | 0.8994 |
| VREF at 125 C | V | 0.901 | 0.8857 | 0.9105 |
| VREF span, -40 to 125 C | mV | 10.79 | 21.24 | 19.99 |
| Box-method TC | ppm/C | 72.74 | 143.1 | 134.7 |
| Run folder | | `tcsweep_tt/spec/tcsweep/tt_code_79.0` | `tcsweep_ss_cold/spec/tcsweep/ss_cold_code_63.0` | `tcsweep_ff_hot/spec/tcsweep/ff_hot_code_94.0` |

## Trim curve

VREF at every code at 27 C and 1.8 V, by DC.
The last row names the run folder of each column under `build/datasheet`.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VREF at code 0 | V | 0.7507 | 0.7837 | 0.7187 |
| VREF at code 64 | V | 0.8715 | 0.9022 | 0.842 |
| VREF at code 127 | V | 0.9899 | 1.019 | 0.9624 |
| Run folder | | `trimcurve/spec/trimcurvewave/tt_temp_27.0_vdd_1.8` | `trimcurve/spec/trimcurvewave/ss_cold_temp_27.0_vdd_1.8` | `trimcurve/spec/trimcurvewave/ff_hot_temp_27.0_vdd_1.8` |

## Start-up

Settling to 1% of the operating point after a 5 us supply ramp to 1.8 V into 100 pF, code 64, at -40 and 125 C. The time is measured as in benches/startup.sp.
The last row names the run folder of each column under `build/datasheet`.

| Figure | Unit | tt, -40 C | tt, 125 C | ss_cold, -40 C | ss_cold, 125 C | ff_hot, -40 C | ff_hot, 125 C |
|---|---|---|---|---|---|---|---|
| Start-up time | us | 23.08 | 40.05 | 11.6 | 29.57 | 27.19 | 42.85 |
| Highest VREF during start-up | V | 1.188 | 1.226 | 1.148 | 1.192 | 1.219 | 1.245 |
| Run folder | | `startup/spec/startupwave/tt_temp_-40.0_vdd_1.8` | `startup/spec/startupwave/tt_temp_125.0_vdd_1.8` | `startup/spec/startupwave/ss_cold_temp_-40.0_vdd_1.8` | `startup/spec/startupwave/ss_cold_temp_125.0_vdd_1.8` | `startup/spec/startupwave/ff_hot_temp_-40.0_vdd_1.8` | `startup/spec/startupwave/ff_hot_temp_125.0_vdd_1.8` |
