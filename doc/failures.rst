Design failures
===============

Each entry gives the failing figure, its cause and the fix. Every figure here
comes from the schematic, at the corner named. The run behind each entry is
named at its end. Some early figures came from bring-up decks that were run
once and not kept. Those entries say so, and the committed bench that now
covers the same point is named beside them.

Trim step too large with a short MR
-----------------------------------

With 60 MR units the steps at tt, 27 C ran from 2.9 to 3.8 mV against the
2.5 mV limit. The step is set by the resistance of the top stack unit, whose
gate drive is about half that of MR, and by VS, which is 76 mV rather than the
54 mV of an ideal VT ln 8. MR was raised to 108 units. With the design as it
stands, ``signoff sim signoff/ulutrimref.toml trimcurve --corner tt --samples 0``
gives steps of 1.92 to 2.03 mV and a reach of 123.6 mV down and 123.7 mV up.
Source of the 60-unit figures: the trimcurve bench at tt in its first form.

Zero-TC VCORE too low with a wide M1
------------------------------------

A wide nfet_01v8 M1 put the zero-TC VCORE near 0.81 V, so the trimmed output
would have carried about 90 mV of uncancelled error and a large TC. M1 is now
the narrow W=0.42 L=4 device, and MN3 and MN4 run in moderate inversion, which
gives VS a positive intercept at 0 K that VNT carries into VCORE. Source:
temperature sweeps of the reference at tt in a bring-up deck that was not kept.
The refcore bench now covers this point; in the clean-clone CI run it gave
0.9013 V at code 69.9 at tt.

PMOS mirrors without headroom
-----------------------------

pfet_01v8 needs about 1.1 to 1.2 V of VSG at 1 uA, which left the cascoded
mirrors out of saturation at 1.62 V. Every mirror and cascode is
pfet_01v8_lvt. Source: the gm/ID tables under ``gmid/tables`` (tt).

Cascode bias out of saturation at ff, 125 C
-------------------------------------------

The first cascode bias left XP4 with a negative margin over its saturation
voltage at ff, 1.98 V, 125 C. The mirror unit became W=2 L=4 and the cascode
bias diode XPC W=1 L=4, which leaves 30 mV of margin there. Source: an
operating point at ff, 1.98 V, 125 C in a bring-up deck that was not kept.

Start-up sense floor and idle current
-------------------------------------

An nfet_01v8 sense device held the kick on until VCORE passed 0.69 V, which is
above VCORE at code 0 in some corners, and the first pull-up drew 0.8 to
2.1 uA after start-up. The sense became nfet_01v8_lvt and the pull-up is gated
from VCORE, so it is nearly off once VCORE is up. Source: operating points in a
bring-up deck that was not kept. ``benches/blocks/buffer_op.sp`` at tt,
code 64 now gives 0.008 uA in the start-up block.

Bench that passed a dead circuit
--------------------------------

An early start-up bench printed a settling time for a circuit whose generator
never started, because it judged VREF against its own last value. The startup
and idd benches now take an operating point first, require VREF between 0.80
and 1.00 V and the generator current within 30% of its DC value. idd prints
no figure otherwise. startup first did the same, but the sign-off counts a
planted fault that ends a bench without a figure as not caught, so startup now
measures settling against the DC operating point and a reference that never
starts reads the whole 150 us run. The planted faults ``startup_missing`` and
``kick_open`` check this.

Supply sensitivity from MN4's drain
-----------------------------------

With MN4's drain tied to PB, VCORE moved by 11.7 mV from 1.62 to 1.98 V at tt
(about 30 dB of rejection at DC before the buffer), because drain-induced
barrier lowering in MN4 changed VS by 2.3 mV. MN4 got a cascode with its gate
at VCORE, which cut the change to 2.3 mV. The cascode also removed the 5 mV of
VS that the barrier lowering had added, which dropped the zero-TC VCORE to
0.875 V. MN3 and MN4 went from L=2 to L=3, which brought the zero-TC point back
to 0.902 V at code 70. Source: DC supply and temperature sweeps of the macro at
tt in bring-up decks that were not kept. Since then the trim row covers the
supply error and the refcore bench covers the zero-TC point.

Slow start-up at -40 C
----------------------

At tt, -40 C the reference took 91 us to settle (ideal buffer in place of
utr_buffer). After the kick released, the generator lingered near
VCORE = 0.52 V, where the sense device held the kick half on and the MR gate
drive was too low for the loop to regenerate quickly. The sense now trips near
0.6 V at every corner through a long nfet_01v8_lvt and an inverter, and the
inverted sense turns on a pull-up that charges the 5.5 pF of MR and stack gates
on VCORE. Settling at tt, -40 C fell to 37 us with the same ideal buffer.
Source: the startup deck with an ideal buffer, which was not kept. The startup
row with utr_buffer in place gave at most 38.6 us (ss_cold, -40 C) in the
clean-clone CI run.

Buffer offset from short load devices
-------------------------------------

With L=1 mirror and output devices, the systematic offset of utr_buffer was
3.3 mV at ff_hot, code 0. XP6 runs at 1.0 to 1.3 V of VSD and XP4 near its
knee at 0.3 V, so channel-length modulation moved g2 by 16 mV. The load and
XP6 went to L=2, which leaves at most 0.55 mV. Source:
``benches/blocks/buffer_op.sp`` at ff_hot, code 0.

Buffer cascode bias out of saturation
-------------------------------------

At ss_cold, code 127, VCORE is 1.035 V and the cascode-gate copy XCV had
-9 mV of margin at 1.62 V. XNV was widened from 0.42 to 0.6 um and the
cascodes XMC1 and XMC2 from 4 to 8 um, which leaves 42 mV. Source:
``benches/blocks/buffer_op.sp`` at ss_cold, code 127.

Positive feedback through the buffer cascode gate
-------------------------------------------------

With the cascode-gate diode XNV standing on the tail, INN reached the cascode
gates, and with s2 held to OUT by Cc that path had the sign of positive
feedback. The loop gain flattened at -8 dB from 0.6 to 3 MHz, and one variant
crossed unity three times with negative margin at 10 pF. XNV now stands on a
replica tail driven from INP, and Cc went from 6 to 3 pF. The worst margin is
69.5 degrees. Source: ``signoff sim signoff/ulutrimref.toml stability`` at every
corner at codes 0, 64 and 127 (table in ``doc/buffer.md``).

PSRR bench lost its DC figure
-----------------------------

The first psrr deck printed nothing at 10 Hz, because the vector of the first
ac analysis sits in an older plot after the second. Each figure is now printed
right after its own analysis.

Trim step over the limit with mismatch
--------------------------------------

The row trim_step is still missed. The attempts so far are listed here, with
the row's figure from ``signoff sim signoff/ulutrimref.toml trimcurve`` at tt
(30 samples, schematic).

1. MR of 108 units with the unit nfet_01v8_lvt W=4 L=0.5. The nominal steps
   are 1.8 to 2.1 mV, but the 63 to 64 carry has a sigma of 0.32 mV from the
   threshold mismatch of the 127 segment units, and the largest step over 30
   samples is 2.82 mV (4 of 30 samples above 2.5 mV).
2. Four times the unit area (two W=8 L=0.5 devices in series for each unit,
   the same resistance) to halve the unit mismatch. The gates of MR and the
   stack put 22 pF on VCORE, and the start-up at tt, -40 C took 124 us. The
   zero-TC point also moved to 0.944 V at code 87. Not kept.
3. The gates of MR and the stack moved from VCORE to VREF, so that the buffer
   charges them. With the W=4 unit the start-up fell to 10 to 12 us, but
   VCORE follows the gate voltage with a gain of about 0.4, which forms a
   second loop around the buffer. The buffer's loop gain at low frequency fell
   from 73 to 8.6 dB and its phase margin to 45 degrees at 100 pF (39 degrees
   with the larger unit). Not kept.
4. Each segment as two parallel strings of twice its weight in W=4 units,
   four times the gate area at the same resistance. Over 24 samples at tt
   the carry sigma fell to 0.16 mV and the largest step to 2.27 mV, but the
   nominal carry plus 3.5 sigma was 2.62 mV. Not kept.
5. Each segment as three parallel strings of three times its weight. The
   carry mismatch falls by three, but the stack grew to 1,257 devices and one
   DC sweep of the 128 codes took 5 minutes instead of 2, because every code
   needs gmin stepping. Not kept.
6. Each segment as a chain of three times its weight in W=12 L=0.5 devices,
   which is the same gate area as attempt 5 with the device count of the
   first cut, and MR reduced to 106 units so that the reach stays near
   120 mV. The unit's length and orientation are those of MR, so the ratio
   keeps its short-channel behaviour. This is the design in place, and the
   CI run judges it on the extracted layout. The design aims at the nominal
   largest step plus 3.5 sigma of the worst carry under 2.5 mV.

VCORE range of the trim state check
-----------------------------------

In the first whole ``signoff run`` the trim procedure refused ff_hot mismatch
sample 19, whose VCORE at code 0 was 0.698 V, below the 0.70 V floor of its
working-state check. The floor was set too close to the design's own range.
Over the 90 samples of the trimcurve row in the clean-clone CI run, VCORE at
27 C ran from 0.698 to 0.994 V, and ``benches/blocks/buffer_op.sp`` at ss_cold
(-40 C), code 127 gives 1.035 V. The check now accepts 0.60 to 1.20 V. Its
other test, VS between 0.03 and 0.12 V, which a generator carrying no current
fails, is unchanged.

Kick fault not caught at 125 C
------------------------------

The planted fault that leaves the kick open was not caught in the first whole
run: at -40 C the startup bench ended without a figure, which the sign-off
counts as no catch, and at 125 C the VCORE charge device starts the generator
without the kick (settling 35.8 us at tt). The bench now fails a dead circuit
with a figure, and a second fault leaves the whole start-up block out, which
fails the startup row at both temperature ends (150 us at tt, -40 and 125 C).
Source: ``signoff sim signoff/ulutrimref.toml startup --corner tt`` at -40 and
125 C on a patched copy. In the clean-clone CI run both faults were caught.

M1 grid did not cut the untrimmed spread
----------------------------------------

M1 became sixteen separate W=0.42 devices in a grid of four strings of four,
which averages its threshold mismatch by four. The untrimmed VREF at code 64
still had a sigma of 24.8 mV over 24 samples at tt. A probe of the operating
point over 30 samples showed why. The generator current varied by 8.8% and
the copy into M1 by 3.7%, and the self-biased loop gains these errors by
about 2.3, because VCORE drives MR's gate. The cause was the mismatch of the
PMOS mirror units (W=2 L=4) and of MN3 and MN4 (W=2.5 L=3), not M1. XP3, XP4
and XP5 went to W=4 L=8 and MN3 and MN4 to W=5 L=6, four times the area at the
same density. The sigma of VCORE fell from 22.6 to 12.3 mV. Source: an
operating-point probe deck run through ``signoff sim`` at tt with 30 samples
(schematic), which was not kept, and the trimcurve bench at tt.

The grid itself raised the zero-TC VCORE by about 26 mV. Its length was then
used to centre it. M1 is W=0.42 L=3.8 in the grid, which puts the zero-TC
point at 0.8995 V at code 59.3 with MR at 106 units (refcore bench at tt,
schematic, samples off).

Trim curve sweep slowed by the larger core
------------------------------------------

The trimcurve sweep does a gmin-stepped operating point at every code, as it
did in the first cut. With the larger mirrors and MN devices each code takes
about 0.8 s at tt, so one sweep takes about 110 s instead of 28 s. Raising
itl2, gminfactor or rshunt, or using KLU, did not remove the gmin stepping.
The CI time grew with it, to 2405 s.

A later look found the pattern. Swept over a source that drives nothing, the
sweep falls back to gmin stepping at its first two points only and then
continues by Newton, so the earlier note that Newton fails with no bit change
was wrong: that test had swept the code by tenths, and the bits change at the
half. Once a bit flips, Newton from the previous code does not converge even
with itl2 raised to 1000, and smoothing the pin edges over 0.4 code made more
points fail, not fewer (27 of 91). Every code of the sweep therefore takes a
full operating point. ngspice's ``noopiter`` option skips the first Newton
attempt of that operating point, which always fails here, and goes straight to
gmin stepping: the sweep at tt fell from about 110 s to 54 s, with the same
printed values to the last digit (trimcurve bench at tt, samples off,
extracted core, with and without the option). The option is set in the trimcurve deck only. In the trim
procedure it made the runs slower (28.9 s against 24.0 s for tc at tt),
because that procedure seeds every node with a nodeset, which ``noopiter``
bypasses. Old-style gmin stepping (``gminsteps=3``) was also tried and
landed at code 2 in another solution, 80 mV away, so it was dropped. With
the option in the trimcurve deck, .ci/run took 1744 s on a clean clone
(commit 0f8575e), with every figure as before. Its last 150 s were the single
refcore run, whose temperature sweeps behave the same way (a gmin-stepped
point at every temperature). The option took that run to 88 s with the same
printed values. Listing the longest benches first in the configuration did
not help: the sign-off queued the refcore run after every other row's runs
(.ci/run 1772 s at 8f63549, the refcore run alone for its last 103 s), so the
order was put back. The refcore bench now takes only the three temperatures
that its figure uses (next note), which took the run to 15 s, and .ci/run
then took 1568 s on a clean clone (commit 6b635e0).

The zero-TC bench read VREF at 25 C
-----------------------------------

The refcore bench swept -40 to 125 C in 5 C steps and took point 13 as its
27 C value, but point 13 is 25 C. The row zero_tc_centre and the VNT print
at 27 C therefore used 25 C. The slopes used only the two ends and were
right. The bench now runs, at each of its five codes, a sweep of the two ends
and a separate point at 27 C. At tt the figure moved from 0.900227 V to
0.900391 V at the same zero-TC code (79.41), and VREF at 27 C and code 64,
0.871535 V, now equals the trimcurve bench's value at code 64. Source:
``signoff sim signoff/ulutrimref.toml refcore --corner tt`` before and after,
extracted core.

Start-up at 125 C
-----------------

The VCORE-sensed start-up of the first cut released its kick near
VCORE = 0.6 V, after which the generator crept to its working point. With the
23 pF of MR and segment gates on VCORE it needed 124 us at tt, -40 C. It was
replaced by a start-up that releases on a quarter copy of the generator
current. The kick accounts for half a reference unit of that copy, so the
release needs MN4 itself to carry about 1.6 units, and it then latches: the
reference and the sink switch off and the start-up draws only leakage. This
fixed the crawl at -40 C (9.9 to 31.6 us at tt, code 64).

It leaves misses at 125 C. Near the working point the self-biased loop
settles with a time constant of 10 to 20 us, and the release lands at about the
same VCORE at every code, while the working VCORE runs from 0.71 to 1.09 V.
With M1 at L=3.8, code 0 read 57.2 to 75.6 us at 1.8 V and code 64 at 1.62 V
read 54.3 us at ss. After M1 was shortened to L=3.0 for the extracted zero-TC
point, code 64 and code 127 meet 50 us at every crossing corner and supply
(worst 37.6 us in the CI run at ss, 125 C, 1.62 V), but code 0 at 125 C reads
67.2 to 135.4 us (sf worst). Source: ``make crossings`` before and after the
change, extracted utr_refcore with the schematic start-up
(``doc/crossings.rst`` holds the second run). The latch also means that a generator that stops while
VDD stays up is not kicked again.

The third look measured the loop instead of the start-up. A 1 A AC current
into VCORE at 1 Hz gives its low-frequency impedance on the extracted core at
tt, 1.8 V: 0.97, 0.79 and 0.71 MOhm at -40 C for codes 0, 64 and 127, and 2.99,
1.30 and 1.10 MOhm at 125 C. With the 23 pF of MR and stack gates this is a
time constant of 69 us at code 0 and 125 C, 30 us at code 64 and 25 us at
code 127. The cause is the self-biased loop: VCORE drives MR's gate, so a rise
of VCORE raises the generator current, which raises VCORE again. With the
gates of MR, the stack and MN4's cascode held by a source at the working VCORE
(schematic, tt, 125 C, code 0), a 5 mV step of that source moves VCORE by
3.2 mV, a loop gain of 0.63; with only MR's gates held it moves VCORE by
3.8 mV (0.75). The low gate drive of MR at the low VCORE of code 0 makes the
gain highest there. The four top M1 devices carry 0.22 uA with a gm of about
3.5 uS in all. The start-up can shorten only the first, large part of the
approach. The last 1% (6.9 mV at code 0) needs about ln(excursion/6.9 mV)
time constants from wherever the kick leaves VCORE, so at code 0 and 125 C
the kick would have to leave VCORE within about 13 mV of its working value.

The probes also showed that code 0 is not the only case. At 125 C and 1.8 V
(extracted utr_refcore, schematic start-up), tt gives 59.2 us at code 32 and 52.9 us at code 46, and sf 55.1 us at code 46.
The codes that the trim procedure chose in the CI run of d9b4cbd span 63 to 92 at tt,
46 to 77 at ss_cold and 80 to 107 at ff_hot, so some slow-corner parts
trimmed near code 46 miss the 50 us at 125 C by up to about 10%. Source:
``signoff sim benches/crossings.toml startup --at code=24,32`` and
``--at code=40,46`` over the crossing corners, and an AC impedance deck and a
loop-break deck, which were not kept.

A study of the start-up's own sizes (tt and sf at 125 C, 1.8 V, codes 0 and
46; tt, fs and sf at -40 C, 1.62 V; extracted utr_refcore, with the start-up
changed by hand in copies of the probe run folders, which were not kept)
showed that no single size mends both ends. Without the VCORE charge device code 46 at 125 C falls to 35.8 to
42.2 us, but -40 C at 1.62 V rises to 44 to 46 us and code 0 stays at 88.8 us.
An earlier release (a sink of 0.6 units) and a weaker kick (one reference
unit) each made some cases worse, up to no start at all within 150 us
(fs, -40 C, 1.62 V with the earlier release). In the waveforms the kick drives
VCORE up to 1.14 to 1.18 V before it releases, with the generator current
about five times its working value, and VCORE then falls back along the slow
loop mode. Mending this needs the core's time constant cut, not another
release rule: fewer squares in MR and the stack (a higher generator current at
the same matching area, which moves every trimmed row), or less of the
stack's gate capacitance on VCORE. The second was probed on the schematic at
tt with the stack's gates driven from VREF, which takes about 21 pF off
VCORE: the rejection at 100 kHz into 10 pF fell from 38 to 42 dB to 19 to
31 dB (18.9 dB at code 127 and -40 C, under the 20 dB row), and the start-up
did not start within 150 us in any of five cases, because the stack is off
until the buffer is up. It was dropped. Both ways change the architecture and
need its review, so the case stays open in ``signoff/pending`` with this as
its third recorded attempt. Source: a schematic probe deck run by hand at tt
(codes 0, 46, 64 at 125 C, 64 and 127 at -40 C), which was not kept.

Zero-TC point moved by the extraction
-------------------------------------

On the extracted utr_refcore the zero-TC point at tt sat at 0.9112 V at code
65.5, against 0.8992 V at code 59.1 on the schematic, so zero_tc_centre
missed. VREF at code 64 agreed within 0.2 mV up to 65 C and fell 6 mV below
the schematic at 125 C. Dropping the 72 shorted dummies from the extracted
netlist removed the difference. Magic gives each dummy at a chain's piece end
the whole contacted diffusion of that node (up to 13.9 um2 and 98 um of
perimeter). The likely mechanism is the junction leakage of that diffusion at
125 C, which draws current from the MR and stack nodes. It was not isolated
further. The M1 grid was shortened from L=3.8 to L=3.0, which centres the
extracted core at 0.9002 V at code 79.4 (read at 25 C; 0.9004 V at 27 C, see the note
on the zero-TC bench). Source: ``signoff sim
signoff/ulutrimref.toml refcore --corner tt`` with and without
``--schematic``, and a temperature sweep of VREF at code 64 on the extracted
netlist with the dummies removed by hand, which was not kept. Dummies with
their own diffusion tied to VSS would remove the leakage at its cause.

Model surfaces without junction leakage
---------------------------------------

A polynomial in code and temperature (up to cubic in the code and quartic in
the temperature) fitted to VGS of M1 and VNT over every 8th code and 13
temperatures missed the extracted core by up to 3.7 mV in VNT and 2.7 mV in
VGS, against the 2 mV of the model row. The misses sat above 100 C, where VNT
stops rising and even falls at code 0, and at the 31 to 32 and 63 to 64 carries,
whose steps grow to 6 and 10 mV at 125 C. The cause is junction leakage in the
trim array, which grows by e about every 10 to 16 K and differs from bit to bit.
The model now adds a term that grows as exp((T - 125 C) / tleak) with its own
weight for each trim bit and for the square of the code, and the bench fits
tleak. Over the same data the worst VCORE error fell to 0.4 mV, and the model
row reads 0.23, 0.68 and 0.64 mV at tt, ss_cold and ff_hot. Source: block
sweeps of the whole macro with the extracted core, by a command bench run with
``signoff sim`` at the three corners that was not kept, and the model bench
(``signoff sim signoff/ulutrimref.toml model``) at tt, ss_cold and ff_hot.

A leakage term linear in the code could not be fitted beside the bit terms,
because the code is a sum of its bits, and the first model bench run stopped
with a rank error. The term was dropped.

Start-up release delayed by wiring on the sense node
----------------------------------------------------

In the first drawing of utr_startup the start-up row of its own configuration
read 36.9 us at ff_hot, 125 C, against 32.0 us for the schematic, and 14.8 us
against 10.7 us at tt, -40 C. Removing the extracted coupling capacitors in a
copy of the tt, -40 C run gave the schematic's figure back, and keeping only
those on the sense node gave 18.4 us, so a few fF on sense delay the release.
The rows and the channel tracks were reordered to keep sense short and away
from the inverter outputs, which gave 34.3 us at ff_hot, 125 C. Source:
``signoff run signoff/utr_startup.toml`` (extracted start-up, schematic core
and buffer) and hand-edited copies of its tt, -40 C deck that were not kept.

Supply pole fitted up to 1 MHz
------------------------------

The model's one supply pole was first fitted to the AC gain of the whole macro
at nine frequencies from 10 Hz to 1 MHz. Above 300 kHz the buffer's loop runs
out and the gain rises by 11.6 dB from 300 kHz to 1 MHz, which one pole cannot follow,
so the fit missed by 5.3 dB (tt) and the model's PSRR at 100 kHz read 42.6 dB
against 39.95 dB on the transistors. The fit now stops at 300 kHz, and the
datasheet says that the model's supply gain holds to there. The model then
read 39.9 dB at tt, and 40.1 dB in the CI run of 4ae0a66. Source: the model bench
(``signoff sim signoff/ulutrimref.toml model --corner tt``, extracted core).

Start-up that latched and armed on the ramp's speed
---------------------------------------------------

The first start-up had no pull-down on its sense node until it was active, so
on a 1 ms ramp at 125 C the leakage of its copy device lifted sense with the
supply and the reference never started. Below about 1 V the kick pulled PB to
VSS and the copy released the start-up early, and the release latched, so a
supply dip left the generator to crawl back. The redesigned start-up took an
always-on reference of about 58 nA at tt from ten series PMOS with their gates
at VSS. One reference sinks sense at all times and re-arms the start-up
whenever a full copy of the generator mirror falls below it. While active,
a second sink adds the kick's own current and six references, so the release
waits until the generator carries about seven references. The reference only
conducts above about 1 V, which also keeps the kick off while the mirrors
cannot carry it. A 1 ms ramp to 1.62 V now starts at tt, ss_cold and ff_hot,
hot and cold, and the copy of the generator current holds sense at VDD at the
working point at code 0, 125 C (VREF moves by less than 1 uV in 200 us).

The start-up cannot shorten the core's own settling at code 0, 125 C. After a
5 us ramp VREF takes 97 to 103 us to settle there, and after a 20 us dip it is
still outside 1% 110 us after the supply returns, because VCORE approaches its
working value with the loop's own time constant. The dip to 0.8 V does not stop
the generator, so the start-up stays off and VCORE recovers from about 0.56 V.
Releasing at 1.5 or 3 references instead of seven left VCORE below its
working value at code 64 and gave 52 to 65 us at tt and ff_hot, 125 C, on the
schematic in copies of the tree that were not kept, so the release threshold
was raised. At code 127 and 1.62 V the release still comes before
VCORE reaches its working value, which gives 53 to 57 us at 125 C. Source:
``signoff sim signoff/ulutrimref.toml startup ramp dip quiet powerdown`` at
tt, ss_cold and ff_hot with the drawn utr_refcore, utr_buffer and utr_startup
extracted, at the commit that adds this note.

Slow core loop at half a microamp
---------------------------------

With W=4 L=0.5 triode units the generator branches ran near 0.5 uA, and
VCORE settled slowly at low codes. A shorter unit raises the current at the
same trim step, but its threshold rises with it and its resistance then
depends more on the gate drive. The unit sweep (``benches/blocks/unitsweep.sp``,
VDS = 10 mV, one device of each size) gave:

============== ========== ========== ============================ ============================
Unit           VTH ss,    VTH ff,    Conductance ratio to W=4     Conductance ratio to W=4
               -40 C (V)  125 C (V)  L=0.5 at VG 0.6/0.8/1.0 V,   L=0.5 at VG 0.6/0.8/1.0 V,
                                     ss, -40 C                    ff, 125 C
============== ========== ========== ============================ ============================
W=4 L=0.5      0.601      0.408      1 / 1 / 1                    1 / 1 / 1
W=8 L=0.35     0.617      0.421      2.15 / 2.71 / 2.80           2.58 / 2.73 / 2.77
W=8 L=0.3      0.631      0.433      1.86 / 2.90 / 3.11           2.71 / 3.05 / 3.16
W=8 L=0.25     0.657      0.446      1.20 / 2.91 / 3.40           2.75 / 3.43 / 3.66
============== ========== ========== ============================ ============================

W=8 L=0.3 was chosen. It triples the current with a threshold 30 mV above the
old unit, where W=8 L=0.25 adds 50 mV and a ratio that varies by a factor of
three with the drive. The PMOS mirrors, the cascodes, MN3, MN4 and the MN4
cascode were widened three times, MN3 and MN4 went to L=3.8 and M1 to L=0.5,
which puts the zero-TC VREF at 0.899 V. MR has 96 units and the base 80 for a
mean step of 1.85 mV at tt. The cascode bias now runs from a sixth of the
branch current and the buffer from a fifth, which gives 14.7 uA at code 64
and 20.4 uA at code 127 (idd bench, tt, extracted core and buffer).

The self-biased loop was measured with ``benches/blocks/coreloop.sp`` at
1.8 V, 125 C, schematic cells only (no start-up or buffer). The loop gain is
taken with the chain gates held at the working VCORE, and the time constant
from VCORE's impedance at 10 Hz with the loop closed.

=========== ================= ================= ================== ==================
Corner,     Loop gain before  Loop gain after   Time constant      Time constant
code                                            before (us)        after (us)
=========== ================= ================= ================== ==================
ss, 0       0.63              0.47              26.8               5.8
ss, 127     0.25              0.10              12.9               3.1
ff, 0       0.64              0.54              26.0               8.2
ff, 127     0.21              0.04              11.6               3.0
=========== ================= ================= ================== ==================

A code step from 64 to 0 settled to 1% in 20.3 us at ff and 13.9 us at ss,
125 C, and a step from 0 to 127 in 14.6 us at ff, 125 C, with no collapse of
VCORE (a block deck on the schematic cells, since replaced by
``benches/codestep.sp``, whose row codestep reads at most 20.0 us in the CI
run of e1980ed, extracted cells). These figures and the start-up figures
below need the start-up's copy device to follow the mirror, as the next
paragraph explains.

The start-up in its present form senses a W=1 L=8 copy of PB, which was a
quarter of the old W=4 mirror unit and is now a twelfth of the W=12 one. At
tt, 1.8 V, 125 C, code 0 the sense then never rises, the kick stays on and
VREF ends at 1.16 V (startup bench, extracted core and buffer, 150 us). With
the copy widened to W=3 L=8 in a local copy of the start-up, the same deck
settles in 22.3 us at code 0 and 16.7 us at code 127 (tt, 1.8 V, 125 C) and
12.7 us at code 0, -40 C. The start-up block must scale its copy with the
mirror before these figures hold on the committed netlists.

Chain leakage at 125 C
----------------------

``benches/blocks/chainleak.sp`` puts the MR, base and segment bulks on a source
of their own and prints the bulk current against the MR current at ff, 1.8 V,
125 C (schematic). Before, the segments took 89% of the leakage, because a
segment of SEGMENT_SCALE 3 has nine times the junction of a unit per weight,
and they sat at the top of the stack, where every junction is reverse biased
by 60 to 230 mV.

========= ================ ================ ================ ================
Code      Bulk before (nA) Share before     Bulk after (nA)  Share after
========= ================ ================ ================ ================
0         17.8             8.2%             4.1              0.52%
64        19.9             4.3%             10.3             0.63%
127       22.0             3.3%             19.7             0.82%
========= ================ ================ ================ ================

Three changes gave this. SEGMENT_SCALE went from 3 to 2, which with the
shorter unit keeps four unit areas of 2.4 um2 a weight. The segments now sit
at the bottom of the stack and the base on top, so a bypassed segment rests
near VSS, where its junctions leak little, and the leakage share no longer
peaks at code 0. The end dummies of each drawn piece sit on diffusion of
their own with every terminal on VSS, so no chain node takes their junction.
The figures include the contacted junction at both ends of every drawn piece,
as the extraction reports it. A SEGMENT_SCALE of 1 was rejected because the
largest step at tt, 27 C over 30 mismatch samples already read 2.49 mV against
2.5 mV with a scale of 2 (trimcurve, schematic, segments still on top).
With the segments at the bottom the same 30 samples give a largest step of
2.29 mV and a smallest of 1.70 mV, and reach at least 113 mV each way. One of
the 30 runs was voided by an ngspice error in the working-state source during
gmin stepping, although it printed a full set of figures.

The largest step at 125 C, 1.8 V (trimcurve, extracted core) is 3.48 mV at
tt, 3.38 mV at ss and 3.59 mV at ff, all at the 63 to 64 carry, against
2.30 to 2.41 mV at the top of the range. Before the segments moved to the
bottom it was 3.95 to 4.23 mV.

Headroom at 1.62 V and 125 C
----------------------------

``benches/headroom.sp`` prints VDS - VDSAT of each bias and cascode
device at code 127 (schematic, operating point of the whole macro). In the
low-voltage cascode that drives PB, VSG(XP4) - VDSAT(XP4) - VDSAT(XC4) is only
about 50 mV at fs, 125 C for the lvt PMOS, so XP4 and XC4 cannot both keep
50 mV. XPC went from W=1 L=4 to W=0.5 L=4, which moved PC down until every
mirror and cascode of utr_ptat and utr_core is in saturation, with 17 mV on
XP4 at ff and 20 mV on XC5 at fs as the smallest margins. XPV and XCV of the
buffer remain 67 to 281 mV out at 125 C, because the cascode gate vcn sits
about 0.19 V below VDD at fs, 1.62 V, code 127, where the two PMOS devices
need about 0.6 V. Fixing them takes a different source for vcn.

Start-up on the microamp core
-----------------------------

With the generator at microamps the start-up's copy XCP, still a W=4 device, carried a third of the
generator current, so the release at about seven references would have come only above the code-0
working current at ff, 125 C. XCP is now the W=12 L=8 mirror unit and carries the generator current
itself. At the working point the generator runs at 0.76 to 1.19 uA at code 0 and 2.3 to 2.4 uA at
code 127 over tt, ss and ff at -40 and 125 C (operating points of the schematic cells).

The copy alone did not shorten the start-up. At ff, 125 C, code 0 the ten-device reference came up
only 2 us after the end of a 5 us ramp, because its 84 um2 of channel charges like a distributed RC
line. Until then nothing sank sense, the start-up stayed released, and the buffer, with no bias from
PB, lifted VREF to 0.37 V. Once the kick came, the weak kick of two references left the buffer at a
few tens of nA while VCORE rose, so VREF ran to 1.26 V and came down at about 15 mV/us, which is the
buffer's sink into 100 pF. The startup_codes row read 47.1 us and pd_restart_low_code 53.0 us there
with the wider copy alone (commit 119c6e6). The reference now has five devices (RC four times
shorter, about 0.12 uA at tt), so it is up within the ramp, and the kick is four references, which
biases the buffer while VCORE rises. XSS is drawn as half a reference (it sinks 0.65 of one, 37 to
109 nA over the corners) and XSX the kick plus three references, so the re-arm and release currents
stay near those of the ten-device reference. At the working point the start-up draws only the
reference and XSS, 0.18 uA at tt, 0.10 uA at ss_cold and 0.27 uA at ff_hot (operating points of the
schematic cells at code 0). VREF still overshoots VCORE by 0.3 to 0.5 V at code 0 and 125 C and then
falls at the buffer's slew rate, which sets the remaining settling time there.

===================== ================ ================ ================
Row (worst run)       tt (us)          ss_cold (us)     ff_hot (us)
===================== ================ ================ ================
startup               17.9             20.1             17.9
startup_low_supply    21.2             23.4             22.6
startup_codes         26.4             22.6             35.5
ramp_slow             0                0                0
dip_recovery          27.7             27.1             35.8
pd_restart            14.3             19.6             15.6
pd_restart_low_code   23.4             15.2             36.9
===================== ================ ================ ================

quiet_code0 reads 0 mV at every corner. Source: ``signoff sim signoff/ulutrimref.toml startup ramp
dip quiet powerdown`` at tt, ss_cold and ff_hot with the drawn utr_refcore, utr_buffer and
utr_startup extracted, at commit 44aba76.

A stronger kick was tried on the extracted cells and not kept. Eight references (XSX eleven) brought
the worst ff_hot run from 36.9 to 31.3 us, but at ss_cold, -40 C, 1.62 V the deeper pull on PB let
the copy pass the release threshold while the generator itself carried only about 200 nA. Once the
kick stopped, the generator fell to 20 to 40 nA, just above the re-arm current, and VCORE climbed
from 0.63 V in the loop's slow low-current region, so startup_codes read 33.6 us there against 15.6
us with four references. Six references gave 38.0 us at the same point. These runs were made with
the same command on copies of the start-up that were not kept.

After a dip to 0 V the reference's bias node discharges, so at ff, 125 C the reference comes back
about 1 us after the supply, and until then the copy, with PB still low, holds the start-up
released. The kick then starts within 1.5 us of the supply's return, and the settling that follows
is again the buffer's overshoot. The dip to 0.8 V leaves the generator running and the start-up off,
and VREF recovers in 11 to 21 us.

Buffer cascode bias at 1.62 V
-----------------------------

The buffer's cascode gate vcn is fed by XPV and XCV, a copy of the
generator's cascoded mirror on PB and PC. vcn stands on the replica of the
tail, so it follows INP and sits at INP plus about 0.3 V. At 1.62 V, 125 C and
code 127 this leaves only 0.2 to 0.3 V below VDD, where the two PMOS devices
need about 0.6 V. Both are out of saturation at every process corner (headroom
table of ``doc/crossings.rst``), and XPB keeps only about 30 mV at ff. The
rows still pass, with no margin left to lose.

One fix was drawn and then withdrawn. An NMOS bias unit XND on nb fed a
weak-inversion PMOS diode XPD, whose mirror XPV (both W=8 L=2) fed the diode
XNV, widened from W=0.6 to W=0.8, and XCB went from L=1 to L=0.6 to give XPB
its margin. Every bias and cascode device of the buffer then kept 66 mV or
more at 1.62 V, 125 C and code 127 and 101 mV at ss, -40 C (headroom bench,
schematic), the phase margin did not move (72.1 to 77.9 deg at 100 pF), and
the PSRR at 100 kHz fell by about 3 dB to 36.9 to 37.9 dB. The drawn buffer
passed DRC and LVS.

The CI run of 2d557b0 then failed pd_restart_low_code at ff, 1.98 V, 125 C,
code 0: VREF was still 40 mV high after 80 us. After the PD release the gate
of XPV starts at VSS, so XPV dumps charge into vcn before its diode settles,
the cascodes pull g2 low, and the output stage drives VREF to 1.82 V. The
class-A sink, under 1 uA at code 0 and 125 C, then takes about 70 us to bring
it down into 100 pF (rerun of that run folder to 300 us). With the PB copy the
same case settles in 36.9 us, because vcn only rises with the generator. The
buffer went back to the PB copy, and the headroom of XPV and XCV stays open in
signoff/pending. A fix must keep vcn low until the generator runs, for
example by feeding XPD's diode from a device that PB also controls.

The withdrawn case was rebuilt on the extracted cells to see why it had passed
on the schematic. With the NMOS-fed mirror drawn, pd_restart_low_code at ff,
1.98 V, 125 C, code 0 reads 80 us again (VREF still high at the end), while the
same netlist with schematic cells reads 39.0 us (``signoff sim
signoff/ulutrimref.toml powerdown``, with and without ``--schematic``). Probes
of that run folder show the gate pv of XPV following the rail within 55 mV as
the rail comes up, so XPV is nearly off, and vcn still rises to 0.84 V within
0.2 us, coupled from VDD through the wide XPV. The cascode XMC2 then holds g2
near 0.5 V, the output device lifts VREF to 1.87 V, and the class-A sink takes
the rest of the run to bring it down. With the cascoded PB copy vcn stays at
0.36 to 0.50 V over the same 0.5 us, g2 stays at 1.0 to 1.5 V, and VREF peaks at
1.28 V. A quarter-size XPV (W=2 L=2) with a matching XNV (W=0.42 L=16), tried
in the same extracted run folder, still read 80 us, so the coupling is not the
only path and this design was dropped.

The fix that was kept removes the cascode XCV and makes room for XPV alone under
vcn. Without XCV, an uncascoded PB copy still missed by 34 to 130 mV at 1.62 V,
125 C, code 127 (headroom bench, schematic), because at fs, 125 C PB leaves XPV
a VDSAT of 0.32 V and vcn stood at 1.415 V, 0.2 V below the rail. vcn is the
replica tail plus VGS(XNV), and it must be the tail plus the pair's VDS plus
VGS of the cascodes. The cascodes went from W=8 L=1 to four W=6 L=0.55 units a
side, interdigitated in one row, which lowers their VGS from 0.596 to 0.517 V at
fs, 125 C, code 127; XNV went from W=0.6 L=8 to W=2 L=4, which takes the pair's
VDS from 0.197 to 0.107 V there; vcn falls to 1.245 V. With these sizes every
bias and cascode device of the buffer, and the input pair (now listed in the
headroom bench), is in saturation at 1.62 V: at 125 C and code 127 the least
margins are 40.3 mV on XPV (fs) and 27.0 mV on the pair (fs), and at -40 C,
codes 0 and 127, 21.8 mV on the pair (ss) (headroom bench, schematic cells,
``signoff sim benches/crossings.toml headroom --schematic`` at tt, ss, ff, sf
and fs, commit 1681b09). With the wider supply switch of the next note the
rail sits closer to VDD, and the crossings' headroom table of c942b99 gives
47.2 mV on XPV at fs. The generator's own XP4 keeps its 16.5 mV at ff. The cascode units are
0.55 um long because at 0.5 um the gate drop of the drawn unit came within
0.14 um of the diffusion drops on met2. vcn is still fed from PB alone, and
the vcn waveform after a PD release was not probed again. With the redrawn
buffer extracted,
pd_restart_low_code reads 42.9 us at ff_hot (36.9 us before), startup_codes
35.7 us, pm 69.8 deg at tt, 100 pF (72.1 before) and psrr_100k 38.3 dB at
ss_cold (``signoff sim signoff/ulutrimref.toml startup powerdown stability
psrr`` at tt, ss_cold and ff_hot, commit 1681b09).

Largest trim step at 125 C
--------------------------

The row trim_step_hot holds the largest step at 125 C and 1.8 V to 3.5 mV at
tt, ss and ff. With the segments at the bottom of the stack and segment 0
lowest, the first microamp core read 3.48, 3.38 and 3.59 mV, always at the 63
to 64 carry, so ff missed (trimcurve at 125 C, extracted core). More MR units
shrink every step, but 100 units in place of 96 gave only 3.53 mV at ff,
because VCORE and the gate drive of the stack fall with the current, and they
cut the reach at ss, 27 C to 109.3 mV against 100 mV over the mismatch
samples. That attempt was not kept.

The carry grew at 125 C because the bypassed segment 6 sat above the
conducting segments at code 63, where its 128 junctions are reverse biased by
about 50 mV and draw current from the chain below it, while at code 64 it
conducts from VSS up. With the largest segment lowest, the bypassed segments
of a carry sit above the conducting one at the upper code instead, and the
leakage narrows the carry. At 125 C and 1.8 V the largest step is then 2.78,
2.58 and 3.01 mV at tt, ss and ff, at the step from code 0 to 1, and the 63 to
64 carry reads 1.38, 1.35 and 1.41 mV (trimcurve, extracted core, runs on the
netlists of 887c28e). At 27 C the carry moves from 15% above the mean step to
about 12% below it, and the largest step without mismatch falls from 2.15 to
2.02 mV.

Working-state source stopped by gmin stepping
---------------------------------------------

In one of 30 mismatch samples of the trim curve (tt, schematic) ngspice
stopped the working-state B-source with "inf, 0.02 out of range", because gmin
stepping had driven VNT to inf on one iteration. The step then completed and
the run printed every figure, but the error in the log voided it. The margins
of the check (VCORE against its window, VDD - PB and VNT against their
minimums) are now formed by controlled sources and compared with zero by u(),
which takes inf without an error. The failing run could not be repeated,
because its run folder had since been overwritten by a later run. That later
deck gave the same figures with the old and the new check (0.805507 V at code
0), with no error in either.

Dip to 0.8 V at the sf crossing
-------------------------------

The ramp and dip benches were run once at the ten crossing corners of
``benches/crossings.toml`` (``signoff sim benches/crossings.toml ramp dip``,
netlists of 870e2ff, extracted cells). Every ramp settled by the end of the
ramp, and every dip recovered within 50 us except one. At sf, 1.62 V, 125 C,
code 0 the dip to 0.8 V recovers in 51.2 us. A rerun of that run folder with
more nets saved shows the cause. The generator keeps running through the dip,
so the start-up is never re-armed, and VCORE falls from 0.669 to 0.506 V. When
the supply returns the core climbs back with its own time constant, which is
long that far below the working point. VCORE is 0.532 V when the supply is
back at 40 us and 0.666 V at 100 us, and VREF follows it from about 55 us. With the buffer of 1681b09 the case read
50.2 us.

Three changes were tried on the run folder of that commit (extracted cells, the
dip bench at sf, 125 C, code 0). A capacitor of 1, 2 or 4 pF on the start-up's
sense node, meant to make sense lag the returning supply and re-arm the
start-up, did not re-arm it (50.1 us in each case), because the copy of the
generator current still charges it fast enough. The probes showed the real
cause: during the dip the internal rail sat at 0.556 V, 0.24 V below the 0.8 V
supply, because the hvt supply switch of utr_power sees only 0.8 V on its gate
there, near its threshold. With the rail tied to VDD through 10 ohm the dip
recovered in 4.5 us, and with a regular-threshold switch of the same size in
18.1 us. The switch stays hvt for its off current and went from W=20 to W=80:
the rail then holds 0.72 V in the dip, VCORE falls only to 0.610 V, and VREF
recovers in 20.3 us (W=40 gave 36.0 us). At the ten crossing corners every ramp
settles by its end and the worst dip is now 42.8 us, the dip to 0 V at ff,
1.62 V, -40 C (``signoff sim benches/crossings.toml ramp dip``, netlists of
c942b99, extracted cells). The larger switch leaks 0.67 nA in power-down at ff_hot,
125 C, against 10 nA allowed (pd_idd at c942b99, extracted core, buffer and
start-up with utr_power as schematic). The CI corners read
dip_recovery 33.4 us at worst (ff_hot, dip to 0 V, 125 C).

CI time over 27 minutes
-----------------------

The clean-clone ``.ci/run`` took 1980 s at e1980ed and 1862 s when that work
landed, above the 27 minutes aimed at. The trim curve was most of it (93 runs,
7895 s of CPU). The continuous code that the order suggested was tried again on
the extracted cells at tt, 125 C: pin drives that move linearly between two
integer codes, stepped in tenths to fortieths of a code, in binary order and in
Gray order so that one bit moves at a time. Newton held from point to point
while a switch turned on, but failed wherever one turned off, at a pin voltage
near the threshold of the pin inverter, and every failure cost a full operating
point plus two more at the next points, whose predicted start was then stale.
Codes 0 to 8 took 7.9 s of analysis with 40 steps a code against 4.1 s for one
operating point a code; the values at the integers were the same to the last
printed digit. A transient with the code stepped every 20 us was slower again
and ended 0.13 to 0.18 mV short of the settled values.

What did pay was the cost of each operating point. In a DC sweep every code
first spends its transfer-curve iterations (itl2, 50) on a Newton attempt that
never converges and only then does the operating point; a control loop of
``alter`` and ``op`` goes straight to gmin stepping. KLU factors the extracted
netlist about 15% faster than the default solver. Together they took codes 0
to 8 from 4.1 to 2.4 s of analysis. The trimcurve bench now loops over the 128
codes this way with KLU, and the trim procedure, which the trim, tc and model
benches share, loads its deck with KLU. On the sign-off's runs at tt (30
mismatch samples and the hot run, ``signoff sim signoff/ulutrimref.toml BENCH
--corner tt``) the CPU time fell from 2250 to 1617 s for trimcurve, from 846 to
531 s for tc and from 551 to 371 s for trim, and every figure in values.csv is
unchanged (trim within 1e-7 of a printed digit). KLU in a transient bench
(startup) saved 10% but moved two figures by up to 0.03 us, so the transient
benches keep the default solver.

The clean-clone CI run of 8202341 then took 1047 s, with the sign-off's spec
check at 846 s, but it failed twice. In the trim curve of mismatch sample 22
at ss_cold the operating point at code 26 failed gmin and source stepping and
ngspice fell back to its transient operating point, which left a false step of
82.2 mV (trim_step and trim_monotonic failed). The same deck rerun in its run
folder gave the same false step with KLU and a correct curve (largest step
1.81 mV) without it, at the same CPU time, so the trimcurve loop runs without
KLU, and the bench's post (``benches/oplog.py``) now voids any run whose log shows
that fallback, as the trim procedure already refused it; at ss_cold its 31 runs then took 1787 s of CPU with no fallback
(``signoff sim signoff/ulutrimref.toml trimcurve --corner ss_cold``). The
project's test of the trim procedure on a behavioural stand-in also failed:
with its nodesets loaded, KLU refused with "KLU mode cannot create a new
element" and ngspice aborted the operating point. The trim procedure keeps KLU
and reloads its deck once with the default solver when that message appears,
and the test counts that reload. The planted fault switch_lvt gave no figure in
that run instead of failing pd_idd, because an lvt switch of the new W=80 leaked
enough to keep the rail above the bench's 0.1 V check in power-down; the
planted slip now also takes a quarter of the width, as a designer would for the
lvt switch's lower drop, and fails pd_idd with 11963 nA at ff_hot, 125 C
(``signoff sim`` of the powerdown bench on a patched copy).

Top-level wiring by the MIM capacitor
-------------------------------------

The first top level joined the buffer's INN to VREF with a met3 wire into the
bottom plate of the MIM capacitor, at the plate's edge 0.3 um from capm. KLayout
passed it, and Magic failed it with capm.11 (capm to unrelated metal3 under
1.34 um), because the wire leaves the plate's outline next to capm. INN now runs
on met2 to the output's tab at the plate's corner, where the buffer's own OUT
tab already joins the plate, and both decks pass (``signoff run
signoff/ulutrimref_drawn.toml --only drc``).

Supply risers shorted at the switch
-----------------------------------

The first wiring of utr_power brought VDD and VDDA up on two met3 risers of
1 um at a 1 um pitch, so they touched, and the VREF wire climbed on met4 through
the VDDA strap. LVS reported "the ports VDD and VREF are shorted". The risers
now sit 1.5 um apart, and VREF climbs on met3 under the strap and turns onto
met4 above it. LVS then matched the whole macro.

Pin access to short port lines
------------------------------

The cells label their ports on met1 lines inside the cell, and the trim inputs
of the core are short lines between dense met2 drops. The top level reaches a
port by extending its line past the cell's edge before it climbs, and the script
refuses an extension that would pass within 0.14 um of another met1 shape of the
cell. For the trim lines it searches each line for the one place where a 0.37 um
met2 pad keeps 0.14 um from every met2 drop, and refuses a line without one.
Two checks of the first script were too strict by a rounding error at exactly
0.14 um (the buffer's PB line beside its ab line), and now allow 1 nm.

The clean-clone run of 6349079, the first on the whole drawn macro, passed
every configuration but took 2638 s, with 2175 s in the macro's spec check and
9845 s of CPU in the trim curve. Run one after the other on the idle machine
at tt with no mismatch, the flat macro took 94 s a trim-curve run and 44 s a
tc run, against 81 and 38 s for the blocks drawn one by one (4ab7d7a). The
blocks' 81 s compares with 52 to 58 s a run when the 1453 s run was made, so
the machine was about 1.4 times slower that day as well. The item stays in
``signoff/pending``.

Six cheaper operating points were then tried on one trim-curve run folder of
the whole macro (tt, 125 C, 128 codes, netlist of 6349079), each run by hand
with ngspice and compared with the deck as it stands, 68.5 s. Every variant
that finished gave the same four figures (down 162.269 mV, up 150.834 mV,
largest step 2.77764 mV, smallest 1.37144 mV). ``gminfactor=30`` took 65.9 s,
``gminsteps=1`` 68.7 s, ``gminfactor=100`` 74.0 s, and a first Newton attempt
of 15 iterations in place of ``noopiter`` 96.5 s; ``gminsteps=3`` and source
stepping alone ran over 8 minutes and were stopped. Nodesets for every node,
written by ``wrnodev`` from the operating point at code 64 and read by a
second deck, took 52.3 s without ``noopiter`` (80.3 s with it), while the other
variant ran beside it. That is 24% less CPU in the bench that takes 57% of the
sign-off, or about 14% of the CI run, which would not bring it under 27
minutes, and it needs a second deck written at run time, so it was not taken.

The clean-clone run of 88e2900, with no change to any bench, took 2262 s
(spec check 1857 s) and gave the same figures as the run of 6349079, so the
same machine varies by about 15% from run to run as well.
