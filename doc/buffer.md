# UluTrimRef output buffer

Every figure in these notes comes from the schematic of the first cut, before
the generator mirrors were enlarged and the core was drawn. The buffer has
changed since: its bias now comes from a fifth of the branch current, the
cascode-gate diode XNV (now W=2 L=4) is fed by an uncascoded PB copy XPV (the
copy XCV is gone), and each cascode is four W=6 L=0.55 units in place of one
W=8 L=1 device, so that vcn fits under XPV at 1.62 V (`doc/failures.rst`,
"Buffer cascode bias at 1.62 V"). The tables below are kept as the record of
the first cut. The buffer is drawn and checked in its own configuration
(`signoff/utr_buffer.toml`); the stability and supply-rejection rows of the CI
run named in the README, and `doc/crossings.rst` with its headroom table, give
its figures on the present design. Each table names the bench that made it.
The currents in the sizes table are from `benches/blocks/buffer_op.sp` at tt,
code 64, on the first cut. The compensation numbers are hand calculations from
that operating point.

## Design

utr_buffer is a two-stage Miller amplifier connected as a unity-gain follower
from VCORE to VREF. The first stage is an nfet_01v8_lvt pair (XM1A/B on INN,
XM2A/B on INP) with NMOS cascodes (XMC1, XMC2) above it and a pfet_01v8_lvt
mirror load (XP3A/B diode side, XP4A/B on the high-impedance node g2). The
second stage is a PMOS common-source device (XP6A-C) with an NMOS current sink
(XN7A-I). No device uses m, and matched devices are repeated instances.

Every current is a copy of the generator's PB/PC unit (pfet_01v8_lvt W=2 L=4
under a W=4 L=1 cascode, 0.48 to 0.53 uA at tt in the first cut). The
generator's own mirror units are now W=4 L=8 at the same density. One copy (XPB, XCB) feeds the
NMOS diode XNB, whose gate nb biases every NMOS sink in bias units of the same
size. A second copy (XPV, XCV) feeds the cascode-gate diode XNV.

The compensation is indirect. Cc (XCC, a 39 um x 39 um MIM capacitor, 3 pF)
returns from OUT into s2, the source of the cascode XMC2, so the output device
is never diode-connected through Cc and g2 keeps following VDD above the loop
bandwidth. Five sink units on each cascode source (XNS1A-E, XNS2A-E) raise the
cascode current to 2.9 uA at tt, which makes the cascode gm (71 uS with
the body term) six times the pair's.

## Device sizes

| Instances       | Device         | W/L (um)   | Current at tt    | Reason                                        |
|-----------------|----------------|------------|------------------|-----------------------------------------------|
| XM1A/B, XM2A/B  | nfet_01v8_lvt  | 4/2        | 0.24 uA each     | gm/ID 24 at 0.13 uA per square, 11.6 uS a side|
| XMC1, XMC2      | nfet_01v8_lvt  | 8/1        | 2.9 uA           | gm/ID 20 at 0.4 uA per square, 71 uS with gmb |
| XNS*, XNT*, XN7*, XNR*, XNB | nfet_01v8 | 2/4   | one unit each    | gm/ID 17, Vdsat 0.1 V                         |
| XP3A/B, XP4A/B  | pfet_01v8_lvt  | 4/2        | 1.43 uA each     | gm/ID 9.3 at 0.8 uA per square, gm/gds 160    |
| XP6A-C          | pfet_01v8_lvt  | 4/2        | 1.43 uA each     | density of the load, so g2 rests at d1        |
| XNV             | nfet_01v8_lvt  | 0.6/8      | one unit         | gm/ID 7.4, VGS 0.2 V above the cascodes'      |
| XMRA/B          | nfet_01v8_lvt  | 4/2        | half a unit each | replica of the pair at the same density       |
| XCC             | cap_mim_m3_1   | 39 x 39    |                  | 3.07 pF typical, 2.7 pF at cap low            |

The tail carries two units (0.95 uA at tt), each cascode branch six units
(2.9 uA) and the output stage nine units (4.3 uA). XP6 has three load-sized instances
against two on each side of the mirror, so its current (1.5 x 6 units) equals
the nine-unit sink and the systematic offset stays under 0.6 mV.

## Cascode bias

The cascode gate vcn is XNV's VGS above rt, the source of a replica of the tail
(XMRA/B, gates at INP, drains at VDD, sunk by two units). rt follows INP
exactly as the tail does, so the pair keeps about 0.1 V over Vdsat from code 0
to 127 and -40 to 125 C, while vcn stays at least 42 mV below the saturation
limit of its PB/PC copy at ss 1.62 V and code 127.

Note that XNV must not stand on the tail itself. The tail moves with INN (by
0.43 v(INN) at tt), and above gm/Cc the node s2 is held to OUT by Cc, so XMC2
turns a moving gate into a current in g2 with the sign of positive feedback.
That version flattened the loop gain at -8 dB from 0.6 to 3 MHz and left 7 dB
of gain margin (see the failures below).

## Compensation numbers

With the loop broken at INN, the unity-gain frequency is gm1/(2 pi Cc) =
11.6 uS / (2 pi 3.07 pF) = 0.6 MHz at tt. The left-half-plane zero sits at
gmc/(2 pi Cc) = 3.7 MHz. The second-stage loop through Cc and the cascode has
its pole pair at w0 = sqrt(gm6 gmc / (C1 CL)) and Q = Cc sqrt(gm6 / (gmc C1 CL)),
with gm6 = 42 uS and about 130 fF on g2. This gives 2.4 MHz and Q = 0.21 at
100 pF, and 7.6 MHz and Q = 0.66 at 10 pF. Above the zero the loop gain levels
off at gm1/gmc (-16 dB), which is where the gain margin comes from.

## Operating point

Figures from benches/blocks/buffer_op.sp (whole macro, 10 pF, codes set with
code=N). The worst saturation margin (|vds| - |vdsat|) is always on the PB/PC
unit copy XPV or XPB, whose drain-source voltage is fixed by the generator's
own PC level. The next column gives the worst device of the buffer proper.

| Corner  | Code | Buffer current (uA) | Systematic offset (mV) | Worst margin, unit copy (mV) | Worst margin, other (mV) |
|---------|------|---------------------|------------------------|------------------------------|--------------------------|
| tt      | 0    | 6.7                 | 0.02                   | 38                           | 106 (XM1A)               |
| tt      | 64   | 11.5                | -0.004                 | 30                           | 130 (XM2A)               |
| tt      | 127  | 16.5                | -0.02                  | 23                           | 147 (XCV)                |
| ss_cold | 0    | 7.5                 | -0.05                  | 28                           | 101 (XM2A)               |
| ss_cold | 64   | 12.2                | -0.06                  | 21                           | 120 (XM2A)               |
| ss_cold | 127  | 17.3                | -0.07                  | 12                           | 42 (XCV)                 |
| ff_hot  | 0    | 6.6                 | 0.55                   | 41                           | 117 (XM1A)               |
| ff_hot  | 64   | 12.1                | 0.30                   | 30                           | 146 (XM1A)               |
| ff_hot  | 127  | 17.3                | 0.19                   | 22                           | 171 (XM1A)               |

The buffer current follows the unit current. At tt it moves by -42 % at code 0
and +44 % at code 127 against code 64, more than the +-30 % assumed at the
start.

## Stability

signoff sim signoff/ulutrimref.toml stability --corner CORNER [--at code=N].
Each run had exactly one unity-gain crossing.

| Corner  | Code | CL (pF) | UGF (kHz) | Phase margin (deg) | Gain margin (dB) | Loop gain at 0.1 Hz (dB) |
|---------|------|---------|-----------|--------------------|------------------|--------------------------|
| tt      | 64   | 10      | 585       | 89.8               | 18.8             | 72.7                     |
| tt      | 64   | 33      | 567       | 84.6               | 19.5             | 72.7                     |
| tt      | 64   | 100     | 504       | 73.6               | 20.2             | 72.7                     |
| ss_cold | 64   | 10      | 631       | 90.5               | 20.4             | 73.6                     |
| ss_cold | 64   | 33      | 618       | 86.3               | 21.3             | 73.6                     |
| ss_cold | 64   | 100     | 568       | 76.5               | 20.9             | 73.6                     |
| ff_hot  | 64   | 10      | 528       | 88.7               | 20.0             | 62.4                     |
| ff_hot  | 64   | 33      | 466       | 83.6               | 21.1             | 62.4                     |
| ff_hot  | 64   | 100     | 342       | 78.2               | 23.6             | 62.4                     |
| ss_cold | 0    | 10      | 403       | 91.0               | 20.3             | 72.6                     |
| ss_cold | 0    | 33      | 394       | 87.7               | 22.9             | 72.6                     |
| ss_cold | 0    | 100     | 364       | 79.8               | 22.3             | 72.6                     |
| ss_cold | 127  | 10      | 871       | 89.3               | 25.4             | 73.6                     |
| ss_cold | 127  | 33      | 857       | 83.3               | 19.2             | 73.6                     |
| ss_cold | 127  | 100     | 776       | 69.5               | 18.3             | 73.6                     |
| ff_hot  | 0    | 10      | 290       | 89.5               | 21.6             | 59.6                     |
| ff_hot  | 0    | 33      | 252       | 85.6               | 23.7             | 59.6                     |
| ff_hot  | 0    | 100     | 180       | 81.8               | 26.2             | 59.6                     |
| ff_hot  | 127  | 10      | 746       | 88.1               | 19.2             | 63.6                     |
| ff_hot  | 127  | 33      | 663       | 82.1               | 19.9             | 63.6                     |
| ff_hot  | 127  | 100     | 490       | 75.5               | 22.3             | 63.6                     |

The lowest phase margin is 69.5 degrees (ss_cold, code 127, 100 pF).

## Supply rejection

signoff sim signoff/ulutrimref.toml psrr --corner CORNER [--at code=N], whole
macro into 10 pF.

| Corner  | Code | PSRR at 10 Hz (dB) | PSRR at 100 kHz (dB) |
|---------|------|--------------------|----------------------|
| tt      | 64   | 43.2               | 34.8                 |
| ss_cold | 64   | 39.7               | 35.5                 |
| ff_hot  | 64   | 44.4               | 34.0                 |
| ss_cold | 0    | 41.7               | 34.4                 |
| ss_cold | 127  | 37.5               | 34.9                 |
| ff_hot  | 0    | 28.9               | 32.5                 |
| ff_hot  | 127  | 42.7               | 34.4                 |

The buffer adds less than 0.2 dB to the rejection of VCORE itself, so the DC
figure is set by the core. At ff_hot and code 0, VCORE alone rejects the
supply by 29.6 dB at 10 Hz, which is below the 30 dB row. The rows run at code
64 only, where every corner passes. ss_cold at code 64 misses the 40 dB
stretch row by 0.3 dB, also in the core.

## Start-up and supply current

| Bench   | Corner  | Condition       | Figure              |
|---------|---------|-----------------|---------------------|
| startup | tt      | -40 C, 1.8 V    | settle_us = 34.8    |
| startup | tt      | 125 C, 1.8 V    | settle_us = 30.1    |
| startup | ss_cold | -40 C, 1.8 V    | settle_us = 38.6    |
| startup | ss_cold | 125 C, 1.8 V    | settle_us = 36.1    |
| startup | ff_hot  | -40 C, 1.8 V    | settle_us = 34.5    |
| startup | ff_hot  | 125 C, 1.8 V    | settle_us = 30.8    |
| idd     | tt      | 27 C, 1.8 V     | idd_ua = 14.0       |

In the runs checked (ss_cold at -40 C, ff_hot at 125 C), VREF settles within
0.2 us of VCORE, so the time is the generator's. The sink pulls 100 pF down
at 43 mV/us, and s2 can carry 2.9 uA of Cc current, which allows about
1 V/us of output slew.

## Bring-up decks

The decks under benches/blocks are not listed in signoff/ulutrimref.toml. To
run one, take run.sp and cells.spice from any signoff run folder (under
build/signoff/ulutrimref/spec/BENCH/CORNER), replace the deck part of run.sp
with the bring-up deck, expand its .include lines, and run ngspice -b on it.
A .param line after the deck (code=0, for example) overrides the deck's own
value, because ngspice keeps the last definition.

| Deck                          | What it shows                                                       |
|-------------------------------|---------------------------------------------------------------------|
| benches/blocks/buffer_op.sp   | node voltages, offset, buffer current and the saturation margin of every device, whole macro |
| benches/blocks/buffer_step.sp | the buffer alone, biased by ideal 0.53 uA sinks, with a step on INP into 100 pF |

For a 10 mV step into 100 pF at tt, buffer_step.sp gives 12 % overshoot and a
0.21 us rise to 90 %. The overshoot comes from a feedforward path (INP through
the replica to vcn and XMC2) and shows as 0.8 dB of peaking at 1 MHz in the
closed-loop response. It is not a loop effect, and in the macro INP is VCORE,
which holds 5.5 pF of gate.
