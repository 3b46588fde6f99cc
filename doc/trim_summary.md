# Production trim summary

The production trim (`python3 -m trim.procedure`) sets the 7-bit code of each UluTrimRef so that VREF is as close as it can be to 0.900 V at 27 C and 1.8 V. It starts at code 64, searches the code by successive approximation, and then measures the trimmed VREF at supplies from 1.62 to 1.98 V and during a supply ramp. These tables give what you can expect from it over the 30 fixed-seed mismatch samples of each corner. The nominal run of each corner, without mismatch, is listed separately and is not part of the sample statistics.

These figures were read from the sign-off output `build/ci_4ae0a66/ulutrimref` (sign-off 1.6c, verdict PASS). Its report.json records no commit. The cells file (`cells.spice`) of every one of the 93 runs holds utr_refcore as extracted by Magic from the drawn layout, so these figures are those of the extracted core.

## Untrimmed VREF

This is VREF at code 64 before the trim. Sigma is the sample standard deviation (n - 1) over the samples that finished, as in the sign-off's untrimmed row.

| Corner | Samples | Mean (V) | Sigma (mV) | Mean - 3 sigma (V) | Mean + 3 sigma (V) | Least (V) | Greatest (V) | Nominal run (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 30 of 30 | 0.87449 | 11.71 | 0.83937 | 0.90961 | 0.85161 | 0.91012 | 0.87152 |
| ss_cold | 30 of 30 | 0.90533 | 12.51 | 0.86781 | 0.94285 | 0.88119 | 0.94283 | 0.90223 |
| ff_hot | 30 of 30 | 0.84486 | 10.99 | 0.81189 | 0.87782 | 0.82315 | 0.87876 | 0.84201 |

## Trim codes

The codes run from 0 to 127. The margins give how many codes are left below the lowest chosen code and above the highest one. The range margin is the smallest distance from 0.900 V to VREF at code 0 or code 127 in any sample. The distribution counts the chosen codes in groups of 16.

| Corner | Least | Median | Greatest | Margin to 0 | Margin to 127 | Range margin (mV) | Distribution | Nominal run |
|---|---|---|---|---|---|---|---|---|
| tt | 59 | 78 | 90 | 59 | 37 | 68.9 | 48-63: 1, 64-79: 17, 80-95: 12 | 79 |
| ss_cold | 41 | 61.5 | 74 | 41 | 53 | 73.9 | 32-47: 1, 48-63: 17, 64-79: 12 | 63 |
| ff_hot | 75 | 93 | 105 | 75 | 22 | 42.6 | 64-79: 1, 80-95: 18, 96-111: 11 | 94 |

## Trimmed VREF

The trimmed VREF is read at the trim supply. The error is vref_error_pct, the largest deviation from 0.900 V over the supply points and the supply ramp, in percent.

| Corner | Least (V) | Greatest (V) | Mean error (%) | Worst error (%) | Worst run | Nominal run (V) | Nominal run error (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.89909 | 0.90085 | 0.1921 | 0.2438 | tt sample 4 | 0.89953 | 0.1987 |
| ss_cold | 0.89908 | 0.90088 | 0.2126 | 0.2565 | ss_cold sample 10 | 0.90029 | 0.1895 |
| ff_hot | 0.89918 | 0.90089 | 0.1878 | 0.2455 | ff_hot sample 27 | 0.89912 | 0.2435 |

## Refused and failed runs

The procedure finished every run, and it refused none.

## Histogram

The histogram shows the untrimmed and the trimmed VREF of the samples at each corner.

![Untrimmed and trimmed VREF](trim_histogram.png)
