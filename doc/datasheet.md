# UluTrimRef datasheet

UluTrimRef is a voltage reference hard macro for SKY130 that gives you 0.900 V within ±1% after a 7-bit trim. It needs no resistor. A self-biased subthreshold generator sets a PTAT current through a long triode transistor, and the reference is the gate-source voltage of a saturated nfet plus the PTAT voltage across a trimmable stack of triode devices of the same kind. A two-stage buffer drives VREF into 10 to 100 pF. The macro runs from 1.62 to 1.98 V and from -40 to 125 C, and draws about 15 uA at code 64 and 20.5 uA at code 127 (tt).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, may be shared with switching logic |
| VSS | ground | |
| TRIM0 to TRIM6 | input | Static trim code at CMOS levels to VDD. TRIM6 is the MSB. VREF rises with the code, and code 64 is the centre |
| VREF | output | 0.900 V after trim, into 10 to 100 pF with no DC load |
| PD | input | Power-down at CMOS level to VDD. High switches the macro off and holds VREF at VSS. Tie it to VSS if you do not use it |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Load on VREF | 10 to 100 pF, no DC load |
| Trim pins | held static, within 10% of a rail |
| PD | within 10% of a rail, any edge rate |
| Supply ramp at power-up | 5 us to 10 ms from 0 V |

## Trimming the macro

You trim each part once, at 27 C and 1.8 V, with the production procedure `python3 -m trim.procedure`. It searches the code by successive approximation on VREF, checks the neighbours of the result, and then measures the trimmed VREF from 1.62 to 1.98 V. It refuses a part whose generator does not carry its working current and a code curve with a step that cannot be trusted, and then reports an error instead of a code. The step between codes at 27 C and 1.8 V is 1.59 to 2.02 mV without mismatch (the datasheet run named under Typical curves, extracted macro) and 1.34 to 2.21 mV over the mismatch samples (the CI run named under Specification), so the trimmed VREF lies within about 1.1 mV of 0.900 V. The reach from code 64 is at least 107 mV each way in that CI run.

Over the 30 fixed-seed mismatch samples of each corner the untrimmed VREF at code 64 and the chosen codes are:

| Corner | Untrimmed mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Codes chosen | Worst trimmed error |
|---|---|---|---|---|---|---|
| tt | 0.9059 V | 14.3 mV | 0.863 V | 0.949 V | 46 to 73 | 0.162 % |
| ss_cold | 0.9494 V | 15.0 mV | 0.904 V | 0.994 V | 19 to 50 | 0.154 % |
| ff_hot | 0.8647 V | 13.6 mV | 0.824 V | 0.906 V | 70 to 93 | 0.171 % |

These come from the trim bench of the CI run named under Specification (commit 6349079), on the extracted macro. The full summary is in `doc/trim_summary.md`, and the histogram below shows the untrimmed and the trimmed VREF.

![Untrimmed and trimmed VREF over the mismatch samples](trim_histogram.png)


## Start-up and recovery

The macro starts by itself from supply ramps of 5 us to 10 ms. The rows below give the start-up and the recovery for the cases that they name, at codes 0, 64 and 127. A power-down pulse of 1 to 20 us from the working state, or a supply dip to 0 V with 10 ns edges, fails the 50 us of this table at code 0 and 125 C, and VREF rises well above its final value, up to the supply, before it settles. An always-on reference of about 0.1 uA (0.10 to 0.27 uA with the start-up's sink over tt, ss_cold and ff_hot, operating points of the schematic cells) arms the start-up, which kicks the generator and charges VCORE until a copy of the generator current shows the working current. It re-arms whenever that current falls, so a dip that stops the generator is followed by a fresh start. At the working point the start-up draws nothing beyond the reference and its sink. The table gives the slowest case of each row over tt, ss_cold and ff_hot, from the CI run named under Specification (extracted macro, 100 pF).

| Case | Code | Limit | Slowest |
|---|---|---|---|
| 5 us ramp to 1.62 and 1.8 V, -40 and 125 C | 0 and 127 | 50 us | 35.7 us (ff_hot, code 0, 125 C, 1.8 V) |
| 1 ms ramp to 1.62 V, -40 and 125 C, from the end of the ramp | 0 | 50 us | 0 us, settled when the ramp ends |
| 20 us dips to 0 V and to 0.8 V, 5 us edges, from the return of the supply | 0 | 50 us | 28.7 us (tt, -40 C) |
| PD released after a power-down held since power-up, -40 and 125 C | 0 | 50 us | 42.0 us (ff_hot, 125 C) |
| Code step 64 to 0 and 0 to 127, into 10 pF, -40 and 125 C | | 50 us | 20.1 us (ff_hot, 125 C) |

At the ten crossings of `benches/crossings.toml` every 1 ms ramp settles by its end and the slowest dip with 5 us edges recovers in 42.8 us (dip to 0 V at ff, 1.62 V, -40 C; ramp and dip benches on the netlists of c942b99, with the blocks drawn and extracted one by one). A dip to 0.8 V leaves the macro's rail at about 0.72 V behind the supply switch at sf, 125 C (probe of the dip bench in that run folder, extracted cells), so the generator keeps most of its current through it. A 10 ms ramp at tt, code 0, -40 and 125 C, 1.62 and 1.8 V leaves VREF settled when the supply reaches its final value (`make ramp-long`, `doc/ramp_long.rst`, blocks drawn and extracted one by one). VREF overshoots to about 1.16 V for a few microseconds during a start-up at 125 C, because the buffer comes up before VCORE, and then falls at the rate that its class-A sink allows into the load.

## Sampled-capacitor loads

The buffer's output stage is class A, and its sink follows the generator current (4.7 uA at code 127 and tt, from an operating point of the headroom bench on the schematic cells, less at low codes), so a switched-capacitor load is served mostly by the capacitor on VREF. When a capacitor Cs, discharged or charged to the other rail, is connected to VREF, VREF first jumps by about 0.9 V times Cs / (Cs + C). The buffer then restores it. The sampled-load bench (`benches/sampledload.sp`) switches a 1 pF capacitor onto VREF at 1 MHz through transmission gates, precharged to VSS or to VDD, at code 64. The run is the datasheet run named under Typical curves (extracted macro).

| Figure | Load | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Droop, precharged to VSS | 10 pF | 75.7 mV | 61.8 mV | 75.0 mV |
| Error at the end of a sample, precharged to VSS | 10 pF | 2.7 mV | -1.2 mV | 6.7 mV |
| Shift of the mean VREF, precharged to VDD | 10 pF | 14.5 mV | 3.1 mV | 29.0 mV |
| Droop, precharged to VSS | 100 pF | 8.8 mV | 7.2 mV | 8.6 mV |
| Droop, precharged to VDD | 100 pF | 8.4 mV | 5.1 mV | 12.8 mV |
| Error at the end of a sample, either precharge | 100 pF | 1.9 mV | 1.3 mV | 4.7 mV |
| Shift of the mean VREF, either precharge | 100 pF | 0.9 mV | 0.4 mV | 5.5 mV |

Use the largest reservoir that the load range allows, 100 pF, whenever VREF is sampled. A converter that needs its sampled reference within a given error e must keep 0.9 V times Cs / C below e, which for 1 pF and e = 0.5 mV takes about 1.8 nF. The buffer's stability is verified to 100 pF only, so such a converter needs a reference driver of its own between VREF and its sampling capacitors.

## Power-down

Drive PD high to switch the macro off. An hvt supply switch then cuts VDD from the macro's own rail, and two small nfets hold the rail and VREF at VSS, so the start-up begins afresh on every release. In the CI run named under Specification (extracted macro) the supply current in power-down is at most 0.049 nA at 125 C and about 14 pA at -40 C, and VREF stays below 1 uV. When PD falls after a power-down held since power-up, VREF settles to 1% within the start-up time, as the table under Specification shows. A short power-down pulse from the working state fails that time, as described under Start-up and recovery. The trim pins may stay at their levels during power-down.

## Specification

Every figure below comes from `signoff run` in the CI run of commit 6349079 on a clean clone. Every bench of that run simulates the whole macro extracted from its drawn layout. The model rows compare the Verilog-A model with that extracted netlist. A figure is the worst over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 125 C) and, where a row has them, over 30 fixed-seed mismatch samples.

| Row | Limit | Figure | Margin | Where | Source |
|---|---|---|---|---|---|
| function_tt | at most 1 % | 0.123 % | 0.877 % | tt, 27 C | extracted macro |
| function | at most 1 % | 0.123 % | 0.877 % | tt, 27 C | extracted macro |
| accuracy, 1.62 to 1.98 V, 27 C | at most 1 % | 0.171 % | 0.829 % | ff_hot, sample 18 | extracted macro |
| untrimmed, 3 sigma (no limit) | | 0.863 to 0.949 V | | tt | extracted macro |
| tc | at most 300 ppm/C | 150.7 ppm/C | 149.3 ppm/C | ff_hot | extracted macro |
| tc_stretch | at most 150 ppm/C | 150.7 ppm/C | missed by 0.7 ppm/C | ff_hot | extracted macro |
| psrr_dc | at least 30 dB | 55.4 dB | 25.4 dB | ff_hot | extracted macro |
| psrr_dc_stretch | at least 40 dB | 55.4 dB | 15.4 dB | ff_hot | extracted macro |
| psrr_100k | at least 20 dB | 39.3 dB | 19.3 dB | ss_cold | extracted macro |
| idd | at most 25 uA | 14.8 uA | 10.2 uA | tt | extracted macro |
| startup | at most 50 us | 23.5 us | 26.5 us | ss_cold, 125 C | extracted macro |
| pm | at least 50 deg | 69.9 deg | 19.9 deg | tt, 100 pF | extracted macro |
| trim_down | at least 100 mV | 107.8 mV | 7.8 mV | ss_cold, sample 22 | extracted macro |
| trim_up | at least 100 mV | 110.1 mV | 10.1 mV | ss_cold, sample 22 | extracted macro |
| trim_step | at most 2.5 mV | 2.210 mV | 0.290 mV | ff_hot, sample 18 | extracted macro |
| trim_monotonic | at least 0 mV | 1.337 mV | 1.337 mV | ss_cold, sample 28 | extracted macro |
| model | at most 2 mV | 0.227 mV | 1.773 mV | tt | model against extracted macro |

The stretch TC of 150 ppm/C is missed at ff_hot by 0.7 ppm/C. It gates nothing.

The macro also holds the following rows of its own:

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| tc_mismatch | at most 300 ppm/C | 268.2 ppm/C | ss_cold, sample 1 | extracted macro |
| psrr_dc_trimmed | at least 30 dB | 52.2 dB | ff_hot, sample 7 | extracted macro |
| psrr_100k_trimmed | at least 20 dB | 39.4 dB | tt, sample 7 | extracted macro |
| startup_low_supply, 1.62 V | at most 50 us | 27.1 us | ss_cold, 125 C | extracted macro |
| startup_codes, codes 0 and 127 | at most 50 us | 35.7 us | ff_hot, code 0, 125 C, 1.8 V | extracted macro |
| ramp_slow, 1 ms ramp, code 0 | at most 50 us | 0 us | every corner | extracted macro |
| dip_recovery, code 0 | at most 50 us | 28.7 us | tt, -40 C | extracted macro |
| quiet_code0 | at most 1 mV | 0 mV | every corner | extracted macro |
| codestep | at most 50 us | 20.1 us | ff_hot, 125 C | extracted macro |
| zero_tc_centre | 0.895 to 0.905 V | 0.9008 V | tt | extracted macro |
| idd_budget, code 64 | at most 20 uA | 14.8 uA | tt | extracted macro |
| idd_code127 | at most 25 uA | 20.5 uA | tt | extracted macro |
| trim_step_hot, 125 C | at most 3.5 mV | 3.011 mV | ff_hot | extracted macro |
| model_psrr_100k | at least 20 dB | 39.8 dB | tt | model |
| model_tc | at most 300 ppm/C | 152.2 ppm/C | ff_hot | model |
| pd_idd | at most 10 nA | 0.049 nA | ff_hot, 125 C | extracted macro |
| pd_vref | at most 10 mV | under 0.001 mV | ff_hot, 125 C | extracted macro |
| pd_restart, after a power-down held since power-up | at most 50 us | 23.2 us | ss_cold, 125 C | extracted macro |
| pd_restart_low_code, code 0, after a power-down held since power-up | at most 50 us | 42.0 us | ff_hot, 125 C | extracted macro |
| core_psrr_100k (drawn core alone) | at least 20 dB | 44.8 dB | ff_hot | extracted core |
| buffer_pm_100p (drawn buffer alone) | at least 50 deg | 69.9 deg | tt | extracted buffer |
| startup_settle (drawn start-up alone) | at most 50 us | 23.2 us | ss_cold, 125 C | extracted start-up |
| switch_off_idd (drawn switch alone) | at most 10 nA | 0.049 nA | ff_hot | extracted switch |
| function_drawn (drawn macro, its own configuration) | at most 1 % | 0.123 % | tt, 27 C | extracted macro |

## Typical curves

These curves come from `make datasheet-data` and `make plots` at commit 7d1ba3d with no mismatch, on the whole extracted macro. `doc/datasheet_figures.md` lists every figure of that run with its run folder.

VREF over temperature at the code that the trim chose at each corner, at the corner supply:

![VREF over temperature](vref_temperature.png)

VREF at every code at 27 C and 1.8 V, and the step from each code to the next:

![Trim curve](trim_curve.png)

Supply rejection from VDD to VREF into 10 pF at code 64:

![PSRR over frequency](psrr.png)

Start-up after a 5 us ramp to 1.8 V into 100 pF at code 64, at -40 and 125 C:

![Start-up](startup.png)

Output noise density at code 64 into 10 pF:

![Noise](noise.png)

## Figures without a limit

The specification sets no limit on these. They come from the same datasheet run, at code 64 unless a row says otherwise.

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Output noise at 1 kHz | 1.19 uV/rtHz | 1.17 uV/rtHz | 1.26 uV/rtHz | .noise, extracted macro |
| Output noise, 0.1 to 10 Hz | 47.8 uV rms | 47.2 uV rms | 50.6 uV rms | .noise, extracted macro |
| Line regulation, 1.62 to 1.98 V | 0.43 mV/V | 0.32 mV/V | 1.15 mV/V | extracted macro |
| Load regulation, 0 to 10 uA drawn | 0.32 mV/uA | 0.26 mV/uA | 0.82 mV/uA | extracted macro |
| Load regulation, 0 to 1 uA pushed in | 0.68 mV/uA | 0.48 mV/uA | 3.28 mV/uA | extracted macro |
| Highest VREF during start-up, -40 / 125 C | 0.97 / 1.12 V | 1.04 / 1.09 V | 1.02 / 1.16 V | extracted macro |

The noise figures come from a small-signal .noise analysis about the operating point, so they hold the thermal and flicker noise of the devices and nothing of the supply. The noise is mostly flicker noise of the small generator devices, which the self-biased loop amplifies, so filter VREF if your converter integrates below 10 Hz.

## Supply and ground steps

The macro sits beside switching logic, which moves its supply and its ground. The supply-step bench (`benches/supplystep.sp`) steps VDD by 100 mV in 10 ns, from 1.8 to 1.9 V and back 100 us later. The ground-step bench (`benches/groundstep.sp`) drives the macro's VSS 100 mV above the bench ground in 10 ns and back, with the load returned to VSS and the trim and PD pins driven from VDD and the macro's own VSS, and it reads VREF against VSS. The figures are the larger of the two edges, from `signoff sim benches/datasheet.toml supplystep groundstep --corner tt,ss_cold,ff_hot --samples 0 --at vdd=1.8` at commit 6349079 on the extracted macro, code 64, with each corner's process and temperature.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VREF peak on the supply step, 10 pF | 11.5 mV | 12.6 mV | 10.3 mV |
| The same, 100 pF | 3.3 mV | 3.9 mV | 2.7 mV |
| Recovery to 1 mV after the supply step, 10 pF | 0.61 us | 0.80 us | 0.71 us |
| Recovery to 1 mV after the supply step, 100 pF | 0.41 us | 0.34 us | 0.47 us |
| VREF peak against VSS on the ground step, 10 pF | 11.3 mV | 12.5 mV | 10.2 mV |
| The same, 100 pF | 3.3 mV | 3.9 mV | 2.7 mV |
| Recovery to 1 mV after the ground step, 10 pF | 0.63 us | 0.81 us | 0.71 us |
| Recovery to 1 mV after the ground step, 100 pF | 0.38 us | 0.32 us | 0.44 us |

Both steps are worst at ss_cold. A ground step up acts on the macro as a supply step down, so the two tables mirror each other with their edges swapped. Against the bench ground VREF follows the whole ground step (99.9 to 100.0 mV settled), so the circuit that uses VREF must sense it against the macro's VSS. The extraction holds no substrate network, so coupling from the logic through the substrate is not in these figures.

## Layout

The macro is one hard block of 315.5 by 171.0 um (53,961 um2), drawn whole and clean in Magic and KLayout DRC, matched by netgen LVS, and delivered with its LEF abstract (`layout/ulutrimref.lef`). The core lies along the bottom inside a p-tap guard ring. The buffer, the start-up and the supply switch sit in a row above it, with the switch at the far end from the core's bias devices. The specification tables, the typical curves, the figures without a limit and the supply and ground steps of this datasheet are simulated on the extraction of the whole drawn macro. Figures taken from older runs on the blocks drawn one by one name their run and say so.

![ulutrimref layout](macro.png)

Every pin lies on the boundary on met3. The origin is the lower left corner of the macro, and a position is the centre of the pin along its side. The table is printed from the LEF by `python3 doc/pin_table.py layout/ulutrimref.lef`.

| Pin | Direction | Side | Layer | Position along the side (um) | Pin shape (um) |
|---|---|---|---|---|---|
| VDD | inout | top | met3 | 272.445 | 2.00 by 1.00 |
| VSS | inout | bottom | met3 | 158.770 | 3.00 by 5.00 |
| TRIM0 | input | right | met3 | 43.800 | 8.85 by 0.40 |
| TRIM1 | input | right | met3 | 47.000 | 8.85 by 0.40 |
| TRIM2 | input | right | met3 | 50.200 | 8.85 by 0.40 |
| TRIM3 | input | right | met3 | 53.400 | 8.85 by 0.40 |
| TRIM4 | input | right | met3 | 56.600 | 8.85 by 0.40 |
| TRIM5 | input | right | met3 | 59.800 | 8.85 by 0.40 |
| TRIM6 | input | right | met3 | 63.000 | 8.85 by 0.40 |
| VREF | output | top | met3 | 100.850 | 2.00 by 1.00 |
| PD | input | top | met3 | 269.445 | 1.00 by 1.00 |

Route the supply to VDD and the ground to VSS with wires as wide as the pins. Keep switching signals off the met3 and met4 over the macro, and give VREF its load capacitor close to the VREF pin, returned to VSS.

## Behavioural model

`model/ulutrimref.va` models VREF for system simulation, as a function of temperature, supply and the trim pins, with one supply-rejection pole. Compile it with OpenVAF (`make model` writes `build/model/ulutrimref.osdi`) and load it in ngspice with `pre_osdi`. Its ports are those of the macro. Its parameters are fitted at each corner by the model bench (`python3 -m model.bench`), which writes them as a `.model` card into its run folder. The bench takes VGS of M1 and VNT across the stack from a block sweep of the extracted core over 5 codes at 6 temperatures and 10 more codes at 125 C, the supply slope from 5 points at 1.62 and 1.98 V, and the supply gain from an AC run at 8 frequencies from 10 Hz to 300 kHz. It then trims the model and the transistors the same way and compares them from -40 to 125 C. The model agrees with the extracted core within the figure of the model row above.

The model holds for settled operation only. It has no start-up, no noise, no load dependence and no mismatch, and its supply gain is fitted up to 300 kHz. `make model-long` runs it at every code and every temperature at each corner, and `doc/model_long.rst` holds the result.

## Limitations

The trim steps grow at high temperature, because the knob itself grows by 45 to 50% from 27 to 125 C and junction leakage in the trim array grows by e about every 10 to 16 K. At 125 C and 1.8 V the largest step is 2.78, 2.58 and 3.01 mV at tt, ss and ff, at the step from code 0 to 1, and the 63 to 64 carry narrows to 1.35 to 1.41 mV (trimcurve bench at 125 C, blocks drawn and extracted one by one, commit 887c28e). The TC rows include this, because they are taken at the trimmed code.

The chains leak 0.52% of the branch current at code 0, ff, 125 C (`benches/blocks/chainleak.sp`, schematic), above the 0.4% that the design aimed at. The largest hot step meets its own row with the figure above.

VREF overshoots to about 1.16 V for a few microseconds during a start-up at 125 C (datasheet run named under Typical curves, extracted macro). After a short power-down pulse from the working state VREF rises up to the supply, and its restart then fails the 50 us of the start-up table.

A sampled-capacitor load at 1 MHz needs the reservoir and, for errors under a few millivolts, the reference driver described under Sampled-capacitor loads.
