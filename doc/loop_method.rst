Buffer loop on the flat macro
=============================

The VREF buffer is a unity-gain follower, and in the macro its inverting input (INN) and its
output are one net. A flat extraction of the whole macro therefore leaves no net between them at
which the loop could be opened. The stability bench opens it at the gates of the inverting half
of the input pair instead. It finds the transistors whose gate is on VREF and whose drain or
source is the buffer's s1 net (xbuf_s1 in the flat netlist), which are the two INN units of the
drawn pair (XM1A and XM1B), and moves their gate terminals alone to a new port. Vinj then drives
that port from VREF with 0 V DC and 1 V AC, so the loop is closed for the operating point and the
loop gain is -v(out)/v(inn).

Everything else is the deck of the block-level loop break: the corner's supply through 1 ohm,
the load cload, the trim pins at the level of code (64 unless the row sets it), the working-state
check, one AC sweep from 0.1 Hz to 1 GHz at 50 points a decade, and the same figures.

Running the bench
-----------------

The bench is the command ``python3 benches/loopbreak.py`` of the configuration of the macro, so
you run it as any other bench::

    signoff sim signoff/ulutrimref.toml stability --corner tt

It prints these figures, and the row pm judges pm_deg at 10, 33 and 100 pF.

==============  ====  ==========================================================================
Figure          Unit  Meaning
==============  ====  ==========================================================================
lf_gain_db      dB    Loop gain at 0.1 Hz
crossings             Number of unity-gain crossings
ugf_hz          Hz    First unity-gain frequency
pm_deg          deg   Worst phase margin over every unity-gain crossing
gain_margin_db  dB    Worst margin at every -180 degree crossing, absent if there is none
vcore_dc        V     VCORE at the operating point
nt_dc           V     NT at the operating point
vout_dc         V     VREF at the operating point
state_dc              Working-state flag, 1 while the generator carries its working current
==============  ====  ==========================================================================

Each run folder holds the opened netlist (``open_loop.spice``, subcircuit ulutrimref_open with
the port inn added at the end of its port list), the deck (``loop.sp``) and the ngspice log
(``loop.log``).

Netlist forms
-------------

When the netlist defines ulutrimref, as the flat extraction of the drawn macro does, the bench takes
it as it is. When the netlist holds only the blocks, as it does while utr_refcore, utr_buffer and
utr_startup are drawn one by one, the bench flattens the instances of ``ip/ulutrimref.spice`` with
the naming of the extraction (the net n of instance xbuf becomes xbuf_n), and kit devices stay as
they are. Both forms give the same opened netlist.

Devices are matched by their nets and never by their names, because the extraction renumbers
them. The expected count is taken from the buffer schematic, where two devices have their gate on
INN and s1 at their drain or source. The replica pair is driven from INP, which is VCORE in the
macro, so it is never moved.

The bench exits non-zero and prints no figure in these cases:

- no device matches, or the count differs from the schematic's
- the working-state check fails at the operating point
- the operating point came from ngspice's transient fallback
- ngspice reports an error or exits with a non-zero status
- the loop has no gain, no unity-gain crossing or positive feedback at 0.1 Hz
- the header sets no cload

Comparison with the loop break at INN
-------------------------------------

The new bench and the block-level loop break were run on the same netlists, in which
utr_refcore, utr_buffer and utr_startup are extracted from their drawn layouts and utr_power and
the top level are schematics with their estimated wire loads, as the cells file of every run
folder shows. The new bench ran at commit 83b5f83. The old bench ran from the configuration of
commit d182589, in which stability is the deck ``benches/stability.sp``, at the same layouts
(``make layout``). The commands were::

    git show d182589:signoff/ulutrimref.toml > build/loopcompare/old.toml
    signoff sim build/loopcompare/old.toml stability --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/loopcompare/old
    signoff sim signoff/ulutrimref.toml stability --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/loopcompare/new

Every run is at code 64 without mismatch.

=======  ======  ==========  ==========  =========  ===========  ===========
Corner   Load    Old PM deg  New PM deg  New - old  Old UGF kHz  New UGF kHz
=======  ======  ==========  ==========  =========  ===========  ===========
tt       10 pF   88.391      88.417      +0.026     459.2        459.4
tt       33 pF   82.313      82.333      +0.020     445.6        445.7
tt       100 pF  69.869      69.877      +0.009     391.7        391.8
ss_cold  10 pF   89.205      89.229      +0.024     481.2        481.4
ss_cold  33 pF   84.393      84.413      +0.020     470.8        471.0
ss_cold  100 pF  73.477      73.487      +0.010     428.6        428.8
ff_hot   10 pF   87.530      87.555      +0.025     404.5        404.7
ff_hot   33 pF   82.080      82.097      +0.017     355.2        355.3
ff_hot   100 pF  76.664      76.673      +0.009     257.0        257.1
=======  ======  ==========  ==========  =========  ===========  ===========

The phase margins agree within 0.03 degrees, the unity-gain frequencies within 0.05%, and the
low-frequency gain is the same to the printed digit. The gain margin of the new bench is 0.04 to
0.23 dB higher.

The difference comes from the wiring of the buffer's INN net, about 5 fF in eleven coupling
capacitors of the extracted buffer (mostly to VSS, s1 and tail). The old break keeps it on the gate
side of Vinj, while the opened netlist leaves it on VREF, as a flat extraction of the macro will.
With these eleven capacitors moved by hand to the port inn in the deck of the tt, 10 pF run, the
new deck gives exactly the old figures (88.391 degrees, 459.2 kHz, 19.82 dB).

The bench was also run on a flat ulutrimref that its own flattener wrote from the tt, 10 pF cells
file, with every element renumbered as an extraction would (X0, X1 and so on). It found the same
two devices and gave the same figures, 88.417 degrees at 459.4 kHz. This checks the flat path of
the bench only, because no drawn top level exists yet.
