# UluTrimRef

UluTrimRef is a resistorless all-MOS voltage reference hard macro in SKY130. It
delivers 0.900 V within ±1% after a 7-bit trim, from a 1.62 to 1.98 V supply
and from -40 to 125 C, to an automotive sensor interface. VREF is the
gate-source voltage of a saturated nfet (M1) plus a PTAT drain-source voltage
across a stack of triode devices. A self-biased subthreshold generator sets the
current through a long triode transistor (MR) of the same unit as the stack, so
mobility and oxide terms cancel to first order. The trim code selects how many
stack units carry the current, and a two-stage Miller buffer drives VREF.

```
                    +--------------------- utr_refcore -------------------------+
   +-----------+    | +-------------+  PB PC  +-----------+  NT  +-----------+  |
   |utr_startup|----+>| utr_ptat    |-------->| utr_core  |----->| utr_trim  |<-+-- TRIM[6:0]
   +-----^-----+KICK| | MN3 MN4 MR  |         | copy, M1  |      | 7-bit     |  |
         |          | +------^------+         +-----+-----+      +-----^-----+  |
         |          |        +------------ VCORE -+------------------+          |
         |          +---------------------------- | ------------------------- +
         +---------------------- VCORE -----------+
                                            +-----v------+
                                 PB PC ---->| utr_buffer |---> VREF, 10 to 100 pF
                                            +------------+
```

## Results

Figures from the schematic (no layout is drawn yet), from
`signoff run signoff/ulutrimref.toml` run by `.ci/run` on a clean clone on
2026-12-25. Each figure is the worst over the
corners tt, ss_cold and ff_hot and, where the row has them, over 30 fixed-seed
mismatch samples. The verdict of that run is SIGNOFF OPEN: two rows are open
(see Status).

| Row | Limit | Worst figure (schematic) | Where | Met |
|---|---|---|---|---|
| function_tt | at most 1 % | 0.289 % | tt, 27 C | yes |
| function | at most 1 % | 0.302 % | ss_cold, 27 C | yes |
| accuracy | at most 1 % | 0.360 % | ss_cold, 27 C, sample 26 | yes |
| untrimmed (stretch, no limit) | | 0.808 V, 3 sigma low end at code 64 | tt, 27 C | |
| tc | at most 300 ppm/C | 128.3 ppm/C | ff_hot | yes |
| tc_stretch | at most 150 ppm/C | 128.3 ppm/C | ff_hot | yes |
| psrr_dc | at least 30 dB | 39.7 dB | ss_cold | yes |
| psrr_dc_stretch | at least 40 dB | 39.7 dB | ss_cold | no (stretch) |
| psrr_100k | at least 20 dB | 34.0 dB | ff_hot | yes |
| idd | at most 25 uA | 14.0 uA | tt | yes |
| startup | at most 50 us | 38.6 us | ss_cold, -40 C | yes |
| pm | at least 50 deg | 73.6 deg | tt, 100 pF | yes |
| trim_down | at least 100 mV | 116.1 mV | ss_cold, sample 25 | yes |
| trim_up | at least 100 mV | 115.8 mV | ss_cold, sample 2 | yes |
| trim_step | at most 2.5 mV | 2.83 mV (12 of 90 values over) | ff_hot, sample 28 | no |
| trim_monotonic | at least 0 mV | 1.36 mV | ff_hot, sample 11 | yes |
| model | at most 2 mV | no figure: the model is not built | | no |
| tc_mismatch (own row) | at most 300 ppm/C | 247.7 ppm/C | ss_cold, sample 17 | yes |
| zero_tc_centre (own row) | 0.895 to 0.905 V | 0.9013 V | tt | yes |

Both planted faults were caught in that run: startup_missing gave 150 us at
all six start-up points, kick_open at the three -40 C points.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| TRIM0 to TRIM6 | input | Static trim code, CMOS levels to VDD, TRIM6 is the MSB. VREF rises with the code, and code 64 is the centre |
| VREF | output | 0.900 V after trim, into 10 to 100 pF with no DC load |

## Blocks

Every block is one SPICE subcircuit under `ip/`. utr_ptat and utr_trim are
regular arrays typed out by `ip/gen_netlists.py`, which is committed beside
them. The other blocks are hand-written. Each device carries the reason for its
size, taken from the gm/ID tables in `gmid/`.

| Block | Contents | Current at tt |
|---|---|---|
| utr_startup | VCORE sense, kick into PB, VCORE charge device | 0.008 uA once started |
| utr_ptat | MN3 and eight MN4 units, MN4 cascode, 108-unit MR, cascoded pfet_01v8_lvt mirrors, cascode bias | 2.0 uA |
| utr_core | cascoded copy of the generator current into M1 (nfet_01v8 W=0.42 L=4) | 0.48 uA |
| utr_trim | 86-unit base stack and seven binary segments, each with a series and a bypass switch | none |
| utr_buffer | nfet_01v8_lvt pair, NMOS cascodes, pfet_01v8_lvt mirror, PMOS output stage, 3 pF MIM returned into the cascode source | 11.5 uA |
| utr_refcore | utr_ptat, utr_core and utr_trim, the cell to be drawn | |
| ulutrimref | top level with estimated wire loads | 14.0 uA |

The block currents are one schematic operating point at tt, 1.8 V, 27 C and
code 64 from `benches/blocks/buffer_op.sp`. The utr_ptat figure is the
total less the other blocks. The total agrees with the idd row of the CI run.

The buffer's design notes, with its stability, supply rejection and operating
point at codes 0, 64 and 127, are in `doc/buffer.md`. The design review findings
are in `doc/design_review.rst`, and the design failures met so far in
`doc/failures.rst`.

## Trim procedure

The production trim is `python3 -m trim.procedure`. For one corner and one
mismatch sample it drives a single ngspice process through libngspice. It
brings the whole macro to its working state, refuses a state in which the
generator carries no current, and searches the code by successive approximation
on VREF at 27 C and 1.8 V, then compares the neighbours of the result. It then
measures the trimmed VREF at five supplies from 1.62 to 1.98 V and during a
supply ramp into 10 pF, and prints the worst error (`vref_error_pct`), the code
and VREF at code 64 (`vref_untrimmed_v`). `python3 -m trim.tc` trims the same
way and prints the box-method TC from -40 to 125 C. Both read the simulation
set-up from the SIGNOFF_ environment that the sign-off provides, and both exit
non-zero with an error, never a figure, when a simulation fails or the code
curve cannot be trusted.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT`, ngspice with its shared library at
`/usr/local/lib/libngspice.so`, Python 3.11 and the `signoff` command. `signoff`
is the project's sign-off tool. It runs the benches at every corner and judges
each figure against the specification's limits. Only a last line of
SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`.

Run the whole check, as CI does, with:

```
.ci/run
```

It installs the packages that it needs, regenerates the netlists and the gm/ID
tables and compares them with the committed ones, runs `signoff run` on every
configuration in `signoff/`, prints the open items and runs the tests. Run the
tests alone with:

```
make test
```

While you work on one bench, `make sim BENCH=trimcurve` runs it at the typical
corner through `signoff sim`.

## Verification

The configuration `signoff/ulutrimref.toml` includes the specification's limits
(`signoff/ulutrimref.limits.toml`, a locked copy that is never edited) and lists
the benches. Every deck feeds the macro from a 1 ohm supply, drives the trim
pins through 1 kohm from sources that follow the supply, and checks that the
generator runs before it prints a figure.

| Bench | Kind | Figures |
|---|---|---|
| trim | command, trim procedure | vref_error_pct, vref_untrimmed_v |
| tc | command, trim then temperature sweep | tc_ppm |
| trimcurve | DC sweep of all 128 codes | down_mv, up_mv, step_max_mv, step_min_mv, the steps at codes 0, 64 and 126 and the carries 31 to 32 and 63 to 64 |
| psrr | AC from the supply into 10 pF | psrr_dc_db, psrr_100k_db |
| idd | power-up transient, mean supply current once settled | idd_ua |
| startup | 5 us supply ramp into 100 pF at -40 and 125 C | settle_us |
| stability | loop broken at the buffer's inverting input | pm_deg, the worst margin over every unity-gain crossing |
| refcore | temperature sweeps at five codes | zero_tc_code, vref_zero_tc_v, VS over temperature |

Besides the specification's rows, the configuration holds two rows of its own.
tc_mismatch holds the trimmed TC to 300 ppm/C on every mismatch sample, because
the offsets of MN3, MN4, M1 and the buffer are trimmed out at 27 C only.
zero_tc_centre holds VREF at the zero-TC code within 5 mV of 0.900 V at tt.
Two planted faults guard the start-up: `tests/faults/startup_missing.patch`
leaves the start-up block out, and `tests/faults/kick_open.patch` leaves its
kick unconnected. Each must fail the startup row. The first fails it at -40
and 125 C. The second fails it at -40 C only, because at 125 C the VCORE
charge device starts the generator without the kick.

## Status

SIGNOFF OPEN, not signed off. The first cut of the whole reference is built on
transistors, and every transistor row has its bench and a figure at every
corner that it names. Open, and listed in `signoff/pending`:

- trim_step: the 63 to 64 carry exceeds 2.5 mV on 12 of 90 mismatch samples
  (best design 2.83 mV). The three attempts so far are in `doc/failures.rst`.
- model: the Verilog-A model, its characterisation and its bench are not built.
- The drawn and extracted utr_refcore, its configuration of kind analog, and
  the trim, tc, psrr and model benches on the extracted cell.
- The datasheet, and the planted faults for the model and the layout.
- PSRR at each sample's trimmed code: the psrr row runs at code 64, and at
  ff_hot, code 0 the DC figure is 28.9 dB
  (`signoff sim signoff/ulutrimref.toml psrr --corner ff_hot --at code=0`,
  schematic). The trimmed ff_hot samples of the tc row took codes 62 to 110.

`make m1-offset` moves the threshold of M1 by 20 mV either way and trims
again. The worst trimmed TC was 222.7 ppm/C at ss_cold (schematic), against
the 300 ppm/C limit.

The whole `.ci/run` took 674 s on a clean clone with an empty HOME (its last run, at the commit before this line; the run before it took 656 s and gave the same table).
