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

In all 27 runs the whole macro, ulutrimref, is the extraction of its drawn
layout, as the `cells.spice` file of every run folder shows.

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
| Spot noise density at 1 kHz | nV/rtHz | 1190 | 1171 | 1263 |
| Noise from 0.1 to 10 Hz | uV rms | 47.77 | 47.2 | 50.61 |
| Run folder | | `code64/spec/noise/tt` | `code64/spec/noise/ss_cold` | `code64/spec/noise/ff_hot` |

## Supply rejection

Rejection from VDD to VREF at code 64 into 10 pF, by AC analysis.
The last row names the run folder of each column under `build/datasheet`.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Rejection at 10 Hz | dB | 65.72 | 63.83 | 55.41 |
| Rejection at 100 kHz | dB | 39.86 | 39.28 | 39.77 |
| Run folder | | `code64/spec/psrrsweep/tt` | `code64/spec/psrrsweep/ss_cold` | `code64/spec/psrrsweep/ff_hot` |

## Line and load regulation

DC regulation at code 64. The line figures sweep VDD from 1.62 to 1.98 V at no load. The load figures draw up to 10 uA from VREF and push up to 1 uA into it, at the corner supply.
The last row names the run folder of each column under `build/datasheet`.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Line regulation, 1.62 to 1.98 V | mV/V | 0.434 | 0.3227 | 1.145 |
| VREF span, 1.62 to 1.98 V | mV | 0.1734 | 0.1437 | 0.4121 |
| Load regulation, 0 to 10 uA drawn | mV/uA | 0.3231 | 0.2572 | 0.8241 |
| Load regulation, 0 to 1 uA pushed in | mV/uA | 0.6796 | 0.4801 | 3.284 |
| Run folder | | `code64/spec/regulation/tt` | `code64/spec/regulation/ss_cold` | `code64/spec/regulation/ff_hot` |

## Supply step

VDD steps from 1.8 to 1.9 V and back with 10 ns edges at the process and temperature of each corner, code 64. The settling time is the time until VREF stays within 1 mV of its new level.
The last row names the run folder of each column under `build/datasheet`.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Peak deviation, step up, 10 pF | mV | 11.46 | 12.58 | 10.34 |
| Peak deviation, step down, 10 pF | mV | 8.915 | 9.553 | 8.28 |
| Settling to 1 mV, step up, 10 pF | us | 0.5698 | 0.4904 | 0.7087 |
| Settling to 1 mV, step down, 10 pF | us | 0.6139 | 0.7967 | 0.3984 |
| Peak deviation, step up, 100 pF | mV | 3.337 | 3.914 | 2.67 |
| Peak deviation, step down, 100 pF | mV | 2.393 | 2.691 | 1.843 |
| Settling to 1 mV, step up, 100 pF | us | 0.4059 | 0.341 | 0.4718 |
| Settling to 1 mV, step down, 100 pF | us | 0.3753 | 0.3394 | 0.2954 |
| Run folder | | `supplystep/spec/supplystep/tt_vdd_1.8` | `supplystep/spec/supplystep/ss_cold_vdd_1.8` | `supplystep/spec/supplystep/ff_hot_vdd_1.8` |

## Sampled load

A 1 pF capacitor, precharged to VSS or to VDD, is switched onto VREF at 1 MHz through transmission gates, with 10 or 100 pF on VREF, code 64, at the corner supply. The droop is the largest deviation from VREF before sampling, and the sample error is VREF at the end of a sampling phase less VREF before sampling.
The last row names the run folder of each column under `build/datasheet`.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Droop, 10 pF, precharged to VSS | mV | 75.72 | 61.82 | 75.05 |
| Sample error, 10 pF, precharged to VSS | mV | 2.78 | -1.278 | 6.742 |
| Mean shift, 10 pF, precharged to VDD | mV | 14.5 | 3.114 | 29.02 |
| Droop, 100 pF, precharged to VSS | mV | 8.788 | 7.181 | 8.558 |
| Sample error, 100 pF, precharged to VSS | mV | 1.857 | 1.022 | 0.3063 |
| Droop, 100 pF, precharged to VDD | mV | 8.386 | 5.122 | 12.75 |
| Sample error, 100 pF, precharged to VDD | mV | -1.254 | -1.278 | 4.736 |
| Mean shift, 100 pF, precharged to VDD | mV | 0.924 | 0.4141 | 5.494 |
| Run folder | | `sampledload/spec/sampledload/tt` | `sampledload/spec/sampledload/ss_cold` | `sampledload/spec/sampledload/ff_hot` |

## Temperature

VREF from -40 to 125 C in 5 C steps at the trimmed code of each corner and the corner supply. The box-method TC divides the VREF span by VREF at 25 C and by 165 C.
The last row names the run folder of each column under `build/datasheet`.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Trim code |  | 62 | 38 | 84 |
| VREF at -40 C | V | 0.9078 | 0.9149 | 0.902 |
| VREF at 25 C | V | 0.8993 | 0.9002 | 0.9001 |
| VREF at 125 C | V | 0.9079 | 0.8952 | 0.9212 |
| VREF span, -40 to 125 C | mV | 8.577 | 20.02 | 22.5 |
| Box-method TC | ppm/C | 57.8 | 134.8 | 151.5 |
| Run folder | | `tcsweep_tt/spec/tcsweep/tt_code_62.0` | `tcsweep_ss_cold/spec/tcsweep/ss_cold_code_38.0` | `tcsweep_ff_hot/spec/tcsweep/ff_hot_code_84.0` |

## Trim curve

VREF at every code at 27 C and 1.8 V, by DC.
The last row names the run folder of each column under `build/datasheet`.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VREF at code 0 | V | 0.7838 | 0.8324 | 0.7368 |
| VREF at code 64 | V | 0.9028 | 0.9463 | 0.8617 |
| VREF at code 127 | V | 1.02 | 1.061 | 0.9827 |
| Run folder | | `trimcurve/spec/trimcurvewave/tt_temp_27.0_vdd_1.8` | `trimcurve/spec/trimcurvewave/ss_cold_temp_27.0_vdd_1.8` | `trimcurve/spec/trimcurvewave/ff_hot_temp_27.0_vdd_1.8` |

## Start-up

Settling to 1% of the operating point after a 5 us supply ramp to 1.8 V into 100 pF, code 64, at -40 and 125 C. The time is measured as in benches/startup.sp.
The last row names the run folder of each column under `build/datasheet`.

| Figure | Unit | tt, -40 C | tt, 125 C | ss_cold, -40 C | ss_cold, 125 C | ff_hot, -40 C | ff_hot, 125 C |
|---|---|---|---|---|---|---|---|
| Start-up time | us | 13.52 | 21.28 | 20.47 | 23.45 | 11.96 | 21.76 |
| Highest VREF during start-up | V | 0.9724 | 1.117 | 1.038 | 1.094 | 1.023 | 1.156 |
| Run folder | | `startup/spec/startupwave/tt_temp_-40.0_vdd_1.8` | `startup/spec/startupwave/tt_temp_125.0_vdd_1.8` | `startup/spec/startupwave/ss_cold_temp_-40.0_vdd_1.8` | `startup/spec/startupwave/ss_cold_temp_125.0_vdd_1.8` | `startup/spec/startupwave/ff_hot_temp_-40.0_vdd_1.8` | `startup/spec/startupwave/ff_hot_temp_125.0_vdd_1.8` |
