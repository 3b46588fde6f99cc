# Production trim summary

The production trim (`python3 -m trim.procedure`) sets the 7-bit code of each UluTrimRef so that VREF is as close as it can be to 0.900 V at 27 C and 1.8 V. It starts at code 64, searches the code by successive approximation, and then measures the trimmed VREF at supplies from 1.62 to 1.98 V and during a supply ramp. These tables give what you can expect from it over the 30 fixed-seed mismatch samples of each corner. The nominal run of each corner, without mismatch, is listed separately and is not part of the sample statistics.

These figures were read from the sign-off output `build/signoff/ulutrimref` (sign-off 1.6c, verdict PASS). The run was the clean-clone CI run of commit 3948b92, whose report.json records no commit. The cells file (`cells.spice`) of every one of the 93 runs holds utr_refcore as extracted by Magic from the drawn layout, so these figures are those of the extracted core.

## Untrimmed VREF

This is VREF at code 64 before the trim. Sigma is the sample standard deviation (n - 1) over the samples that finished, as in the sign-off's untrimmed row.

| Corner | Samples | Mean (V) | Sigma (mV) | Mean - 3 sigma (V) | Mean + 3 sigma (V) | Least (V) | Greatest (V) | Nominal run (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 30 of 30 | 0.90636 | 11.63 | 0.87149 | 0.94124 | 0.88008 | 0.93211 | 0.90282 |
| ss_cold | 30 of 30 | 0.94971 | 12.17 | 0.91320 | 0.98621 | 0.92216 | 0.97784 | 0.94629 |
| ff_hot | 30 of 30 | 0.86532 | 11.11 | 0.83199 | 0.89866 | 0.84032 | 0.88885 | 0.86168 |

## Trim codes

The codes run from 0 to 127. The margins give how many codes are left below the lowest chosen code and above the highest one. The range margin is the smallest distance from 0.900 V to VREF at code 0 or code 127 in any sample. The distribution counts the chosen codes in groups of 16.

| Corner | Least | Median | Greatest | Margin to 0 | Margin to 127 | Range margin (mV) | Distribution | Nominal run |
|---|---|---|---|---|---|---|---|---|
| tt | 46 | 61 | 74 | 46 | 53 | 82.3 | 32-47: 1, 48-63: 20, 64-79: 9 | 62 |
| ss_cold | 19 | 37 | 52 | 19 | 75 | 32.5 | 16-31: 9, 32-47: 19, 48-63: 2 | 38 |
| ff_hot | 70 | 83 | 94 | 70 | 33 | 65.7 | 64-79: 9, 80-95: 21 | 84 |

## Trimmed VREF

The trimmed VREF is read at the trim supply. The error is vref_error_pct, the largest deviation from 0.900 V over the supply points and the supply ramp, in percent.

| Corner | Least (V) | Greatest (V) | Mean error (%) | Worst error (%) | Worst run | Nominal run (V) | Nominal run error (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.89921 | 0.90083 | 0.1089 | 0.1539 | tt sample 1 | 0.89932 | 0.1284 |
| ss_cold | 0.89912 | 0.90089 | 0.1095 | 0.1513 | ss_cold sample 17 | 0.89989 | 0.0637 |
| ff_hot | 0.89904 | 0.90086 | 0.1141 | 0.1715 | ff_hot sample 27 | 0.90009 | 0.0799 |

## Refused and failed runs

The procedure finished every run, and it refused none.

## Histogram

The histogram shows the untrimmed and the trimmed VREF of the samples at each corner.

![Untrimmed and trimmed VREF](trim_histogram.png)
