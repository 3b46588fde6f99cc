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
                    +--------------------- utr_refcore (drawn) ----------------------+
   +-----------+    | +-------------+  PB PC  +-----------+  NT  +-----------+       |
   |utr_startup|----+>| utr_ptat    |-------->| utr_core  |----->| utr_trim  |<------+-- TRIM[6:0]
   +-----^-----+KICK| | MN3 MN4     |         | copy, M1  |      | 7-bit     |       |
         |          | +--+-----^----+         +-----+-----+      +-----^-----+       |
         |          |    | VS  | utr_mr (MR)        |                  |             |
         |          |    +-----+------------ VCORE -+------------------+             |
         |          +-------------------------------|--------------------------------+
         +---------------------- VCORE -------------+
                                            +-------v----+
                                 PB PC ---->| utr_buffer |---> VREF, 10 to 100 pF
                                            +------------+
```

## Results

Figures from `signoff run` on every configuration, run by `.ci/run` on a clean
clone with an empty HOME on 2026-12-26 (commit 6349079, 2638 s). The run of
88e2900 on a clean clone (2262 s) gave the same figures, compared item by item in
report.json, and passed every configuration too. Every bench
of the macro's configuration simulates the whole macro, ulutrimref, extracted
from its drawn layout in the same run, as the cells file of every run folder
shows. The model rows compare the Verilog-A model with the same extracted
netlist. Each figure is the worst over the corners tt, ss_cold and ff_hot and,
where the row has them, over 30 fixed-seed mismatch samples. All six
configurations end in SIGNOFF PASS.

| Row | Limit | Worst figure | Where | Met |
|---|---|---|---|---|
| function_tt | at most 1 % | 0.123 % | tt, 27 C | yes |
| function | at most 1 % | 0.123 % | tt, 27 C | yes |
| accuracy | at most 1 % | 0.171 % | ff_hot, 27 C, sample 18 | yes |
| untrimmed (stretch, no limit) | | 0.863 V, 3 sigma low end at code 64 | tt, 27 C | |
| tc | at most 300 ppm/C | 150.7 ppm/C | ff_hot | yes |
| tc_stretch | at most 150 ppm/C | 150.7 ppm/C | ff_hot | no (stretch, gates nothing) |
| psrr_dc | at least 30 dB | 55.4 dB | ff_hot | yes |
| psrr_dc_stretch | at least 40 dB | 55.4 dB | ff_hot | yes (stretch) |
| psrr_100k | at least 20 dB | 39.3 dB | ss_cold | yes |
| idd | at most 25 uA | 14.8 uA | tt | yes |
| startup | at most 50 us | 23.5 us | ss_cold, 125 C | yes |
| pm | at least 50 deg | 69.9 deg | tt, 100 pF | yes |
| trim_down | at least 100 mV | 107.8 mV | ss_cold, sample 22 | yes |
| trim_up | at least 100 mV | 110.1 mV | ss_cold, sample 22 | yes |
| trim_step | at most 2.5 mV | 2.210 mV | ff_hot, sample 18 | yes |
| trim_monotonic | at least 0 mV | 1.337 mV | ss_cold, sample 28 | yes |
| model | at most 2 mV | 0.227 mV | tt | yes |
| tc_mismatch (own row) | at most 300 ppm/C | 268.2 ppm/C | ss_cold, sample 1 | yes |
| psrr_dc_trimmed (own row) | at least 30 dB | 52.2 dB | ff_hot, sample 7 | yes |
| psrr_100k_trimmed (own row) | at least 20 dB | 39.4 dB | tt, sample 7 | yes |
| startup_low_supply (own row) | at most 50 us | 27.1 us | ss_cold, 125 C, 1.62 V | yes |
| startup_codes (own row) | at most 50 us | 35.7 us | ff_hot, code 0, 125 C, 1.8 V | yes |
| ramp_slow (own row) | at most 50 us | 0 us | every corner and temperature | yes |
| dip_recovery (own row) | at most 50 us | 28.7 us | tt, code 0, -40 C | yes |
| quiet_code0 (own row) | at most 1 mV | 0 mV, start-up never enabled | every corner | yes |
| codestep (own row) | at most 50 us | 20.1 us | ff_hot, 125 C | yes |
| zero_tc_centre (own row) | 0.895 to 0.905 V | 0.9008 V | tt | yes |
| idd_budget (own row) | at most 20 uA | 14.8 uA | tt, code 64 | yes |
| idd_code127 (own row) | at most 25 uA | 20.5 uA | tt, code 127 | yes |
| trim_step_hot (own row) | at most 3.5 mV | 3.011 mV | ff_hot, 125 C, 1.8 V | yes |
| model_psrr_100k (own row) | at least 20 dB | 39.8 dB | tt | yes |
| model_tc (own row) | at most 300 ppm/C | 152.2 ppm/C | ff_hot | yes |
| pd_idd (own row) | at most 10 nA | 0.049 nA | ff_hot, 125 C | yes |
| pd_vref (own row) | at most 10 mV | under 0.001 mV | ff_hot, 125 C | yes |
| pd_restart (own row), after a power-down held since power-up | at most 50 us | 23.2 us | ss_cold, 125 C | yes |
| pd_restart_low_code (own row), after a power-down held since power-up | at most 50 us | 42.0 us | ff_hot, code 0, 125 C | yes |
| core_psrr_100k (utr_refcore) | at least 20 dB | 44.8 dB | ff_hot | yes |
| buffer_pm_100p (utr_buffer) | at least 50 deg | 69.9 deg | tt | yes |
| startup_settle (utr_startup) | at most 50 us | 23.2 us | ss_cold, 125 C | yes |
| switch_off_idd (utr_power) | at most 10 nA | 0.049 nA | ff_hot | yes |
| function_drawn (ulutrimref_drawn) | at most 1 % | 0.123 % | tt, 27 C | yes |

The nine planted faults were caught in that run: startup_missing and
kick_open each fail the startup row (150 us, no start), startup_no_arming_sink
fails ramp_slow (150 us at tt), miller_on_gate fails model_psrr_100k (9.1 to
11.4 dB), switch_lvt fails pd_idd (11993 nA at ff_hot, 125 C) and the switch's
own row (12001 nA), and the four layout faults each fail LVS: three in the
drawn cells and top_pc_on_pb, the top-level slip that lands the core's PC wire
on the buffer's PB line. The faults that change a circuit patch the layout
scripts too, so the macro that the rows simulate carries them.

In that run the trim step lies between 1.337 and 2.210 mV over every code of
every sample at the three corners, and the untrimmed VREF at code 64 has a
sigma of 14.3, 15.0 and 13.6 mV at tt, ss_cold and ff_hot (`doc/trim_summary.md`).
The run of 3948b92 on the blocks drawn one by one gave 11.6 mV at tt. The flat
netlist names and orders its devices differently, which may change the
mismatch that each fixed seed draws, and 30 samples estimate a sigma to about
13%. The difference was not investigated further.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| TRIM0 to TRIM6 | input | Static trim code, CMOS levels to VDD, TRIM6 is the MSB. VREF rises with the code, and code 64 is the centre |
| VREF | output | 0.900 V after trim, into 10 to 100 pF with no DC load |
| PD | input | Power-down, CMOS level to VDD. High switches the macro off and holds VREF at VSS |

## Blocks

Every block is one SPICE subcircuit under `ip/`. utr_mr and utr_trim are
regular chains typed out by `ip/gen_netlists.py`, which is committed beside
them. The other blocks are hand-written. Each device carries the reason for its
size, taken from the gm/ID tables in `gmid/`.

| Block | Contents |
|---|---|
| utr_power | The supply switch (pfet_01v8_hvt W=80 L=0.35) from VDD to the macro's own rail, driven by PD, and two nfets that hold the rail and VREF at VSS in power-down |
| utr_startup | An always-on reference of about 0.1 uA, a kick into PB and a VCORE charge device while active, and a comparator of a saturated copy of the generator current (the W=12 L=8 mirror unit) against sinks from the reference. It releases once the copy carries about 3.65 references and re-arms whenever it falls below about two thirds of one |
| utr_ptat | Cascoded pfet_01v8_lvt mirror (W=12 L=8 units), MN3 and eight MN4 units (W=15 L=3.8) in a common centroid, MN4 cascode, cascode bias from a sixth of the branch current |
| utr_mr | MR, 96 triode units nfet_01v8_lvt W=8 L=0.3 with their gates at VCORE |
| utr_core | Cascoded copy of the generator current into M1, sixteen nfet_01v8 W=0.42 L=0.5 in four strings of four |
| utr_trim | Seven binary segments at the bottom of the stack, the largest lowest, and an 80-unit base stack on top. A segment of weight w is a chain of 2w devices W=16 L=0.3, with a series and a bypass switch |
| utr_buffer | nfet_01v8_lvt pair, NMOS cascodes (four W=6 L=0.55 units a side) whose gate is a diode on a replica of the tail fed from an uncascoded PB copy, pfet_01v8_lvt mirror, PMOS output stage, 3 pF MIM returned into the cascode source, bias from a fifth of the branch current |
| utr_refcore | utr_ptat, utr_mr, utr_core and utr_trim, the drawn cell |
| ulutrimref | Top level of the four blocks, drawn and extracted as one cell |

The segment devices have twice the unit's width and twice its count for each
weight, so a segment has the resistance of its weight in units and four times
their gate area, and the threshold mismatch of a carry falls by two. The device
length and orientation stay those of MR. The unit W=8 L=0.3 has 0.3 times the
squares of the first unit (W=4 L=0.5), so at the same trim step the generator
branches run at about 1.7 uA at code 64 and tt (operating point of the schematic cells), three times the first core.
This shortens VCORE's time constant at
code 0 and 125 C from about 26 us to 6 to 8 us (`benches/blocks/coreloop.sp`, schematic, ss and ff) and makes the chains' junction
leakage at 125 C small against the branch current. The mismatch of the
generator mirrors and of MN3 and MN4, which the self-biased loop amplifies,
sets most of the untrimmed spread.

The buffer's design notes are in `doc/buffer.md`. The design review findings
are in `doc/design_review.rst`, the design failures met so far in
`doc/failures.rst`, and the runs at the crossings of the specification's
ranges in `doc/crossings.rst`.

## Layout

The macro is drawn whole. Each cell has its own gdstk script under `layout/`,
and `layout/draw.py` holds the few drawing primitives that they share. The
top-level script `layout/ulutrimref.py` places the four drawn cells and draws
the wiring between them with explicit wires.

| Cell | Script | Size (um) |
|---|---|---|
| utr_refcore | `layout/utr_refcore.py` | 89.8 by 302.9 |
| utr_buffer | `layout/utr_buffer.py` | 105.2 by 46.4 |
| utr_startup | `layout/utr_startup.py` | 141.1 by 25.7 |
| utr_power | `layout/utr_power.py` | 7.5 by 15.9 |
| ulutrimref | `layout/ulutrimref.py` | 315.5 by 171.0 |

![ulutrimref layout](doc/macro.png)

To build the views of the macro:

| View | Command | Output |
|---|---|---|
| GDS of every cell and of the macro | `make layout` | `build/gds/CELL.gds` |
| LEF abstract of the macro | `make layout` (runs `layout/lef.py`) | `build/lef/ulutrimref.lef`, committed as `layout/ulutrimref.lef` |
| Extracted netlist of the macro | `signoff extract signoff/ulutrimref_drawn.toml ulutrimref` after `make layout` | `build/extracted/ulutrimref.spice` |
| Pictures for the docs | `make layout-picture` | `doc/layout.png`, `doc/macro.png` |

The GDS and the extracted netlist are never committed. The extracted netlist is
flat, keeps the port order of `.subckt ulutrimref`, and names inner nets after
the schematic (the buffer's s1 becomes xbuf_s1). The committed LEF must equal
the built one, which the configuration of the drawn macro checks.

The core lies along the bottom of the macro, turned by 90 degrees so that the
lines of its ports end on its upper side, inside a p-tap guard ring tied to
VSS. The buffer, the start-up and the supply switch sit in one row above it.
The buffer is mirrored so that its output stage faces away from the core, and
it sits over the core's PB end, so PB, PC and VCORE stay short. The supply
switch sits at the far end, over the trim inverters. VCORE runs on met4 over
VSS met3 along the channel above the ring and up the left side to the buffer,
and PB and PC cross under it on met2, below that VSS. Its short riser to the
start-up has no shield and runs 1 um beside the kick wire on PB. NT stays
inside the core. VSS enters through a 2 um met3 strap over the ring's upper
side, and VDDA leaves the switch on a 2 um met4 strap along the top edge and
down the left edge. Every pin lies on the boundary on met3 and is labelled in
the top cell: VREF, VDD and PD on the top edge, TRIM0 to TRIM6 on the right edge
and VSS on the bottom edge. `doc/datasheet.md` gives their positions from the
LEF.

MR, the base stack and the segments share one array in one orientation. Each
chain is cut into pairs of equal pieces placed point-mirrored about the array
centre, so a linear gradient moves MR, the base and every segment alike. Each
piece has a dummy gate at both ends, on diffusion of its own with every
terminal on VSS, so no chain node takes the dummy's junction, which leaks at
125 C. MN3 and MN4 sit in a common centroid with
a ring of dummies, and the PMOS mirror units are interdigitated between
dummies. The core script imports the unit counts and sizes from
`ip/gen_netlists.py`, so the drawn chains follow the netlists.

The buffer's input pair sits in a common centroid between dummies, its mirror
load is interdigitated between dummies, its two cascodes are four units a
side interdigitated in one row, and the 3 pF MIM capacitor has its bottom
plate on VREF and its top plate on the cascode source. The start-up's
sense node is kept short and away from the inverter outputs, because a few fF
there delay the release. The supply switch is eight fingers of 10 um in one
n-well with VDD at both ends.

The chain devices share diffusion with their neighbours. The netlists carry
the extracted junctions of a shared side (0.84 um2 and 8.21 um for W=8, 1.68
um2 and 16.21 um for W=16) and the contacted junction at both ends of every
drawn piece, because the generator cuts the chains into the same pieces as the
layout.

### Schematic symbol

The xschem symbol of the macro is `xschem/ulutrimref.sym`, and
`tests/cases/ulutrimref_sheet.sch` shows it placed on a sheet. Add the
`xschem` folder to `XSCHEM_LIBRARY_PATH` in your xschemrc and netlist a sheet
in batch mode with `xschem -n -s -q -x -r --rcfile XSCHEMRC -o DIR SHEET.sch`.
The instance line lists the nets in the order of `.subckt ulutrimref` (VDD,
VSS, TRIM0 to TRIM6, VREF, PD). The symbol writes no `.subckt` of its own
(`spice_primitive=true`), because the macro's netlist spans several files
under `ip/`, and the extracted netlist of the macro can take its place. Your testbench must
therefore `.include` `ip/ulutrimref.spice` and the block netlists that it
instantiates, or the extracted netlist, together with the kit's models.
`tests/test_symbol.py` netlists the example sheet this way and checks the
instance against the subcircuit.

## Trim procedure

The production trim is `python3 -m trim.procedure`. For one corner and one
mismatch sample it drives a single ngspice process through libngspice. It
refuses a netlist whose utr_refcore still instantiates the schematic blocks,
because the trim figures must come from the extracted core. It brings the
whole macro to its working state, refuses a state in which the generator
carries no current (the check in `benches/working_state.inc`), and searches the
code by successive approximation on VREF at 27 C and 1.8 V, then compares the
neighbours of the result. It then measures the trimmed VREF at five supplies
from 1.62 to 1.98 V and during a supply ramp into 10 pF, and prints the worst
error (`vref_error_pct`), the code and VREF at code 64 (`vref_untrimmed_v`).
`python3 -m trim.tc` trims the same way, prints the box-method TC from -40 to
125 C and the supply rejection at DC and 100 kHz into 10 pF at the code it
chose. Both read the simulation set-up from the SIGNOFF_ environment that the
sign-off provides, and both exit non-zero with an error, never a figure, when a
simulation fails or the code curve cannot be trusted.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT`, ngspice with its shared library at
`/usr/local/lib/libngspice.so` and OSDI support, OpenVAF (`openvaf`) for the
Verilog-A model, Python 3.11 and the `signoff` command. `signoff`
is the project's sign-off tool. It runs the benches at every corner, checks the
drawn layout, and judges each figure against the specification's limits. Only
a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

Run the whole check, as CI does, with:

```
.ci/run
```

It installs the packages that it needs, regenerates the netlists and the gm/ID
tables and compares them with the committed ones, draws the layout, runs
`signoff run` on every configuration in `signoff/`, prints the open items and
runs the tests. Run the tests alone with:

```
make test
```

While you work on one bench, `make sim BENCH=trimcurve` runs it at the typical
corner through `signoff sim`. `make crossings` runs the start-up, stability and
supply-rejection benches at the crossings of the ranges, and the bias headroom
of the schematic cells at 1.62 V, 125 C and code 127, and writes
`doc/crossings.rst`. `make ramp-long` runs 10 ms supply ramps at tt and writes
`doc/ramp_long.rst`. `make layout-picture` redraws `doc/layout.png`.

## Verification

`signoff/utr_refcore.toml` (kind analog) checks the drawn core alone: zero DRC
errors in KLayout and Magic, an LVS match in netgen, and the row
core_psrr_100k, the rejection from VDD to VCORE at 100 kHz at code 64 with the
start-up and the buffer as its load (`benches/corepsrr.sp`). Its planted fault
`tests/faults/layout_bypass.patch` draws one segment's bypass switch onto the
wrong node, which LVS must catch.

`signoff/utr_buffer.toml` and `signoff/utr_startup.toml` (kind analog) do the
same for the buffer and the start-up. Their rows are the specification's
phase margin at 100 pF (`benches/bufferloop.sp`) and start-up time
(`benches/startupcell.sp`) with the drawn cell extracted and the other blocks
as schematics, and each has a planted layout fault that LVS must catch
(`tests/faults/buffer_layout_mirror_gate.patch`,
`tests/faults/startup_layout_kick_gate.patch`).

`signoff/ulutrimref.toml` includes the specification's limits
(`signoff/ulutrimref.limits.toml`, a locked copy that is never edited) and lists
the benches. utr_refcore, utr_buffer and utr_startup are listed with their
layouts, so every bench simulates the three cells extracted in the same run,
with utr_power and the top level as schematics. Every deck feeds the macro from a 1 ohm supply, drives the trim
pins through 1 kohm from sources that follow the supply, and checks the
working state through `benches/working_state.inc` before it prints a figure.
That check looks at VCORE, the mirror gate drive VDD - PB and VNT, all port
nets of utr_refcore, because the extraction keeps no inner names.

| Bench | Kind | Figures |
|---|---|---|
| trim | command, trim procedure | vref_error_pct, vref_untrimmed_v |
| tc | command, trim then temperature sweep | tc_ppm, psrr_dc_db, psrr_100k_db at the trimmed code |
| trimcurve | An operating point at each of the 128 codes; its post, `benches/oplog.py`, voids a run in which one came from ngspice's transient fallback | down_mv, up_mv, step_max_mv, step_min_mv, the steps at codes 0, 64 and 126 and the carries 31 to 32 and 63 to 64 |
| psrr | AC from the supply into 10 pF | psrr_dc_db, psrr_100k_db |
| idd | power-up transient, mean supply current once settled | idd_ua |
| startup | 5 us supply ramp into 100 pF at -40 and 125 C | settle_us |
| stability | command `benches/loopbreak.py`: the loop opened at the gates of the inverting half of the input pair in the flat macro (`doc/loop_method.rst`) | pm_deg, the worst margin over every unity-gain crossing |
| refcore | temperature sweeps at five codes | zero_tc_code, vref_zero_tc_v, VNT over temperature |
| powerdown | PD high since power-up, then released at 10 us into 100 pF | idd_pd_na, vref_pd_mv, restart_us |
| ramp | 1 ms supply ramp to 1.62 V into 100 pF, settling judged from the ramp's end | settle_us |
| dip | 20 us supply dips to 0 V and to 0.8 V with 5 us edges from the settled state | recover_0v_us, recover_0v8_us, recover_us |
| quiet | 200 us at rest from the settled state, with the start-up's enable probed | vref_pp_mv |
| codestep | trim code stepped from 64 to 0 and then to 127 into 10 pF | settle_down_us, settle_up_us, settle_us |
| model | command, model against the transistors | vref_error_mv, tc_ppm, psrr_dc_db, psrr_100k_db, the trimmed codes |

Besides the specification's rows, the configuration holds rows of its own.
tc_mismatch holds the trimmed TC to 300 ppm/C on every mismatch sample.
psrr_dc_trimmed and psrr_100k_trimmed hold the rejection at each sample's
trimmed code to the specification's limits. startup_low_supply holds the
start-up at 1.62 V to 50 us at both temperature ends. zero_tc_centre holds
VREF at the zero-TC code within 5 mV of 0.900 V at tt. Two planted faults guard
the start-up: `tests/faults/startup_missing.patch` leaves the start-up block
out, and `tests/faults/kick_open.patch` leaves its kick unconnected. Each must
fail the startup row. model_psrr_100k and model_tc hold the model's own PSRR at
100 kHz and its TC after its own trim to the specification's limits. The
planted fault `tests/faults/miller_on_gate.patch` returns the buffer's Miller
capacitor to the output device's gate, so the supply reaches VREF above the
loop bandwidth. It must fail model_psrr_100k, because the model's supply pole
is fitted to the transistors of the same run.

The start-up has rows of its own at the cases where it is weakest.
startup_codes holds the start-up at codes 0 and 127, at -40 and 125 C and at
1.62 and 1.8 V, to 50 us. ramp_slow holds the settling after a 1 ms ramp to
1.62 V at code 0, and dip_recovery the recovery after supply dips to 0 V and
0.8 V at code 0, to 50 us, both at -40 and 125 C. pd_restart_low_code holds the
restart after a power-down held since power-up at code 0. quiet_code0 holds
VREF at rest at code 0 and 125 C to 1 mV peak to peak and refuses a start-up whose enable is asserted
at the working point. The planted fault
`tests/faults/startup_no_arming_sink.patch` leaves the always-on sink out of
the start-up, in the schematic and in the drawn cell, and must fail ramp_slow.
codestep holds the settling after a code step to 50 us at -40 and 125 C.
idd_budget holds the supply current at code 64 to 20 uA and idd_code127 at
code 127 to the specification's 25 uA, both at tt, because the buffer's bias
follows the generator current and so the code. trim_step_hot holds the largest
trim step at 125 C and 1.8 V to 3.5 mV at every corner, because the chains'
junction leakage bends the carries there.

The power-down pin goes beyond the specification. pd_idd holds the supply
current with PD high under 10 nA, pd_vref holds VREF under 10 mV there, and
pd_restart holds the settling to 1% after PD falls from a power-down held
since power-up to the start-up row's 50 us, each at -40 and 125 C at every
corner (`benches/powerdown.sp`). The
planted fault `tests/faults/switch_lvt.patch` draws the supply switch in
pfet_01v8_lvt and must fail pd_idd.

## Behavioural model

`model/ulutrimref.va` is the Verilog-A model of VREF over temperature, supply
and the trim pins, with one supply-rejection pole. It compiles with OpenVAF
(`make model`) and runs in ngspice through OSDI. Its equations are those of
the reference: VGS of M1 and VNT across the stack, each a surface in code and
temperature with a junction-leakage term that grows as exp((T - 125 C) /
tleak) and weighs each trim bit on its own, plus the buffer's offset, a DC
supply slope and a high-pass supply term with one pole.

The model bench (`python3 -m model.bench`, a command bench) runs at each
corner. It trims the whole macro with the extracted core and sweeps it over
13 temperatures, sweeps the blocks over 5 codes at 6 temperatures and 10 more
codes at 125 C, takes the supply slope at 5 points and the supply gain at 8
frequencies, fits the model's parameters (`model/characterise.py`) and writes
them as a `.model` card into its run folder. It then compiles the model, trims
it with the same search and prints `vref_error_mv`, the worst difference from
the transistors from -40 to 125 C at the corner's supply, and the model's own
`tc_ppm`, `psrr_dc_db` and `psrr_100k_db`. In the CI run of 3948b92 (extracted
cells) the model row read 0.227 mV at worst over tt, ss_cold and ff_hot
(0.129 mV at best). `make model-long` then runs the fitted model at every code and every
temperature and writes `doc/model_long.rst`.

## Datasheet

`doc/datasheet.md` is the user guide with every row, its margin and its
source. `make datasheet-data` runs the curves and the figures without a limit
(noise, line and load regulation, supply and ground steps, start-up waveforms, trim curve,
VREF over temperature) from `benches/datasheet.toml`, outside CI, and `make
plots` draws them. `python3 -m trim.summary` summarises the trim bench of a
sign-off run over the mismatch samples. CI prints it, and `make trim-summary`
writes `doc/trim_summary.md` and `doc/trim_histogram.png`.

## Status

All six configurations end in SIGNOFF PASS in the CI runs of 6349079 and 88e2900. The whole
macro is drawn and extracted as one cell, and every row of the specification
and every own row is met on that extraction at every corner and sample that it
names. The macro has its own configuration of kind analog
(`signoff/ulutrimref_drawn.toml`: DRC, LVS, the LEF held equal to the built
one, and one row on the extracted macro), and utr_power has one too
(`signoff/utr_power.toml`). `signoff/pending` lists the one open item.

The whole `.ci/run` took 2638 s (44 minutes) at 6349079 and 2262 s (38
minutes) at 88e2900 on a clean clone with an empty HOME on 8 cores, above the
27 minutes aimed at; the sign-off's spec check of the macro took 2175 and
1857 s of it, and the trim curve 9845 s of CPU in the first run. Two causes were
measured one after the other on the idle machine, at tt with no mismatch. The
flat macro costs about 15% more per run than the blocks drawn one by one (the
trim curve 94 against 81 s a run, tc 44 against 38 s; commits 6349079 and
4ab7d7a). The same machine also ran the blocks' trim curve at 81 s a run,
where the run of 3948b92, which took 1453 s, measured 52 to 58 s, so the
machine ran about 1.4 times slower than in that run. Six cheaper operating points for the trim
curve were tried, and none would bring the run under 27 minutes
(`doc/failures.rst`, "CI time over 27 minutes").

The leakage of the chains is 0.52% of the branch current at code 0, ff,
125 C (`benches/blocks/chainleak.sp`, schematic), above the 0.4% that the
design aimed at, and the largest hot step meets its own row at 3.01 mV
(trim_step_hot in the CI run of 6349079, extracted macro). The smallest
VDS - VDSAT of the generator's mirrors is 16.6 mV (XP4 at ff, 1.62 V, 125 C,
code 127; headroom table of `doc/crossings.rst`, schematic cells, `make crossings` at cc0503e), in saturation
but with little margin, because the lvt PMOS leaves only about 50 mV for XP4
and XC4 together there.
