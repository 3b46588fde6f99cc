# Production trim summary

The production trim (`python3 -m trim.procedure`) sets the 7-bit code of each UluTrimRef so that VREF is as close as it can be to 0.900 V at 27 C and 1.8 V. It starts at code 64, searches the code by successive approximation, and then measures the trimmed VREF at supplies from 1.62 to 1.98 V and during a supply ramp. These tables give what you can expect from it over the 30 fixed-seed mismatch samples of each corner. The nominal run of each corner, without mismatch, is listed separately and is not part of the sample statistics.

These figures were read from the sign-off output `build/signoff/ulutrimref` (sign-off 1.6c, verdict PASS). The run was the clean-clone CI run of commit e1980ed, whose report.json records no commit. The cells file (`cells.spice`) of every one of the 93 runs holds utr_refcore as extracted by Magic from the drawn layout, so these figures are those of the extracted core.

## Untrimmed VREF

This is VREF at code 64 before the trim. Sigma is the sample standard deviation (n - 1) over the samples that finished, as in the sign-off's untrimmed row.

| Corner | Samples | Mean (V) | Sigma (mV) | Mean - 3 sigma (V) | Mean + 3 sigma (V) | Least (V) | Greatest (V) | Nominal run (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 30 of 30 | 0.90447 | 11.73 | 0.86929 | 0.93966 | 0.88451 | 0.93140 | 0.90283 |
| ss_cold | 30 of 30 | 0.94795 | 12.24 | 0.91123 | 0.98468 | 0.92744 | 0.97684 | 0.94630 |
| ff_hot | 30 of 30 | 0.86331 | 11.25 | 0.82955 | 0.89706 | 0.84389 | 0.88838 | 0.86168 |

## Trim codes

The codes run from 0 to 127. The margins give how many codes are left below the lowest chosen code and above the highest one. The range margin is the smallest distance from 0.900 V to VREF at code 0 or code 127 in any sample. The distribution counts the chosen codes in groups of 16.

| Corner | Least | Median | Greatest | Margin to 0 | Margin to 127 | Range margin (mV) | Distribution | Nominal run |
|---|---|---|---|---|---|---|---|---|
| tt | 46 | 61.5 | 72 | 46 | 55 | 82.9 | 32-47: 1, 48-63: 17, 64-79: 12 | 62 |
| ss_cold | 20 | 37.5 | 49 | 20 | 78 | 33.5 | 16-31: 5, 32-47: 22, 48-63: 3 | 38 |
| ff_hot | 70 | 83.5 | 93 | 70 | 34 | 64.7 | 64-79: 6, 80-95: 24 | 84 |

## Trimmed VREF

The trimmed VREF is read at the trim supply. The error is vref_error_pct, the largest deviation from 0.900 V over the supply points and the supply ramp, in percent.

| Corner | Least (V) | Greatest (V) | Mean error (%) | Worst error (%) | Worst run | Nominal run (V) | Nominal run error (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.89926 | 0.90090 | 0.1058 | 0.1544 | tt sample 23 | 0.89932 | 0.1284 |
| ss_cold | 0.89908 | 0.90082 | 0.1163 | 0.1524 | ss_cold sample 17 | 0.89989 | 0.0619 |
| ff_hot | 0.89906 | 0.90064 | 0.1141 | 0.1716 | ff_hot sample 18 | 0.90010 | 0.0796 |

## Refused and failed runs

The procedure finished every run, and it refused none.

## Histogram

The histogram shows the untrimmed and the trimmed VREF of the samples at each corner.

![Untrimmed and trimmed VREF](trim_histogram.png)
