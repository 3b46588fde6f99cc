# Production trim summary

The production trim (`python3 -m trim.procedure`) sets the 7-bit code of each UluTrimRef so that VREF is as close as it can be to 0.900 V at 27 C and 1.8 V. It starts at code 64, searches the code by successive approximation, and then measures the trimmed VREF at supplies from 1.62 to 1.98 V and during a supply ramp. These tables give what you can expect from it over the 30 fixed-seed mismatch samples of each corner. The nominal run of each corner, without mismatch, is listed separately and is not part of the sample statistics.

These figures were read from the sign-off output `/work/ci/repo/build/signoff/ulutrimref` (sign-off 1.6c, verdict PASS). Its report.json records no commit. The cells file (`cells.spice`) of every one of the 93 runs holds ulutrimref as extracted by Magic from the drawn layout, so these figures are those of the extracted core.

## Untrimmed VREF

This is VREF at code 64 before the trim. Sigma is the sample standard deviation (n - 1) over the samples that finished, as in the sign-off's untrimmed row.

| Corner | Samples | Mean (V) | Sigma (mV) | Mean - 3 sigma (V) | Mean + 3 sigma (V) | Least (V) | Greatest (V) | Nominal run (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 30 of 30 | 0.90586 | 14.28 | 0.86301 | 0.94871 | 0.88286 | 0.93214 | 0.90282 |
| ss_cold | 30 of 30 | 0.94935 | 14.98 | 0.90439 | 0.99430 | 0.92536 | 0.97764 | 0.94629 |
| ff_hot | 30 of 30 | 0.86469 | 13.61 | 0.82385 | 0.90554 | 0.84272 | 0.88908 | 0.86168 |

## Trim codes

The codes run from 0 to 127. The margins give how many codes are left below the lowest chosen code and above the highest one. The range margin is the smallest distance from 0.900 V to VREF at code 0 or code 127 in any sample. The distribution counts the chosen codes in groups of 16.

| Corner | Least | Median | Greatest | Margin to 0 | Margin to 127 | Range margin (mV) | Distribution | Nominal run |
|---|---|---|---|---|---|---|---|---|
| tt | 46 | 61 | 73 | 46 | 54 | 83.4 | 32-47: 2, 48-63: 16, 64-79: 12 | 62 |
| ss_cold | 19 | 37 | 50 | 19 | 77 | 33.6 | 16-31: 10, 32-47: 17, 48-63: 3 | 38 |
| ff_hot | 70 | 83 | 93 | 70 | 34 | 66.0 | 64-79: 10, 80-95: 20 | 84 |

## Trimmed VREF

The trimmed VREF is read at the trim supply. The error is vref_error_pct, the largest deviation from 0.900 V over the supply points and the supply ramp, in percent.

| Corner | Least (V) | Greatest (V) | Mean error (%) | Worst error (%) | Worst run | Nominal run (V) | Nominal run error (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.89912 | 0.90092 | 0.1116 | 0.1621 | tt sample 19 | 0.89932 | 0.1227 |
| ss_cold | 0.89916 | 0.90086 | 0.1001 | 0.1536 | ss_cold sample 16 | 0.89989 | 0.0580 |
| ff_hot | 0.89908 | 0.90088 | 0.1055 | 0.1713 | ff_hot sample 18 | 0.90010 | 0.0746 |

## Refused and failed runs

The procedure finished every run, and it refused none.

## Histogram

The histogram shows the untrimmed and the trimmed VREF of the samples at each corner.

![Untrimmed and trimmed VREF](trim_histogram.png)
