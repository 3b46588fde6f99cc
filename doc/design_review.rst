Design review findings
======================

The plan was reviewed against the specification before design work began,
and a second reading added three cases. Each finding below gives the failing
case, its severity, the fix and the test or run that covers it. Runs named
``signoff run`` are part of CI. Figures in the failing cases are the plan's own
estimates. The other figures name their run, mostly the clean-clone CI run of
``signoff run signoff/ulutrimref.toml`` named in the README (commit 4ae0a66),
in which every bench simulates utr_refcore, utr_buffer and utr_startup
extracted from their layouts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - MR and the stack share one gate, so a code adds the resistance of the
       top unit, whose gate drive is about half of MR's. A stack sized from
       MR's unit resistance gives steps of 2.2 to 3.8 mV.
     - Blocks trim_step
     - MR has 106 units, sized from the step at the top of the stack. The
       steps at codes 0, 64 and 126 are printed on their own with the gate
       voltage of the top stack unit.
     - trimcurve at every corner with 30 samples (rows trim_step,
       trim_down, trim_up)
   * - DR2
     - Without series switches the 63 to 64 carry adds five switch
       resistances.
     - Blocks trim_step
     - Every segment has a series and a bypass switch of the same size, so
       seven switches conduct at every code. The base stack is at the
       bottom.
     - trimcurve prints carry_31_32_mv and carry_63_64_mv at every corner
       with 30 samples
   * - DR3
     - MN3 and MN4 share the substrate, so VS is VT ln N, not n VT ln N.
     - Blocks trim_down and trim_up
     - The design uses the simulated VS, and MR is sized from it. MN3 and
       MN4 run in moderate inversion. VS is an inner net that the extraction
       does not keep, so the bench now prints VNT, which is VS scaled by the
       stack ratio.
     - refcore prints VNT at code 64 at -40, 27 and 125 C and its slope
   * - DR4
     - VNT is not proportional to T and the knob's TC is above PTAT, so an
       error trimmed at 27 C leaves about 0.8 times itself as box.
     - Blocks tc at ss_cold and ff_hot
     - The zero-TC code is found on the whole reference, and MN3, MN4 and M1
       are sized so that VREF there is 0.900 V at tt.
     - refcore prints the zero-TC code and VREF there (row zero_tc_centre
       at tt, figures at every corner), and the tc row at every corner.
       ``make m1-offset`` moves M1's threshold 20 mV either way and trims
       again on the schematic core. On the first cut it gave at most
       222.7 ppm/C (ss_cold, +20 mV). It has not been run on the present
       M1 grid.
   * - DR5
     - A reference that never starts passes the startup and idd rows.
     - Startup and idd rows pass when they must fail
     - Both benches check the operating point with the shared working-state
       check, and the end of the transient against it. idd gives no figure
       unless VREF ends within 1% of its DC value with VNT, which follows the
       generator current, within 30% of its DC value. startup measures the
       settling against the DC operating point, so a reference that never
       starts reads the whole 150 us run and fails the row with a figure.
     - Planted faults ``startup_missing`` (start-up block left out) and
       ``kick_open`` (kick left unconnected). With the present start-up each
       fails the startup row at -40 and 125 C, and both were caught in the
       CI run.
   * - DR6
     - The accuracy budget used the stretch PSRR.
     - Costs margin on accuracy
     - The budget is written at 30 dB. The MN4 cascode and the larger
       mirrors bring the DC rejection to at least 46.1 dB (psrr row) and at
       least 43.2 dB at each sample's trimmed code (psrr_dc_trimmed) in the
       CI run.
     - accuracy row at every corner with 30 samples, psrr row
   * - DR7
     - MR's gate follows VCORE, so the bias current moves by about 30%
       between codes 0 and 127.
     - Costs margin on pm, startup and idd
     - The buffer is sized for the low-current code.
     - stability, psrr and startup at codes 0, 64 and 127 in ``make
       crossings`` (``doc/crossings.rst``): the worst margin is 61.5 degrees
       (ff_cold, code 127, 100 pF; whole extracted macro at cc0503e). Start-up at codes 0 and 127 is
       held by its own row, startup_codes.
   * - DR8
     - A model that scales VS from 27 C misses the transistors at 125 C.
     - Blocks the model row
     - The model takes VGS of M1 and VNT as surfaces in code and
       temperature, fitted to a block sweep of the extracted utr_refcore at
       the same corner, with a junction-leakage term for each trim bit.
     - The model row at every corner, at the trimmed code (model bench,
       ``signoff run signoff/ulutrimref.toml``). A model without the leakage
       terms missed the extracted core by up to 3.7 mV near 125 C, recorded
       in doc/failures.rst.
   * - Case 1
     - The accuracy, TC and PSRR rows must hold on the extracted layout, but
       a configuration of kind models judges the schematic.
     - Rows could pass on the schematic and miss on the layout
     - utr_refcore is drawn and listed with its layout, so every bench of
       the macro simulates its extraction from the same run, and the trim
       procedure refuses a schematic core.
     - Every row of the CI run; tests of the trim procedure with a flat and
       a hierarchical core
   * - Case 2
     - Indirect compensation through a cascode carrying 0.25 uA puts a zero
       near the unity-gain frequency and a high-Q pole pair that crosses
       unity again.
     - Blocks pm
     - Cc returns through common-gate branches that carry several times the
       input-pair current, and the stability bench reports the worst margin
       over every unity-gain crossing.
     - stability at 10, 33 and 100 pF at every corner (row pm, worst
       69.5 degrees at code 64 in the CI run of 4ae0a66; 61.5 degrees at
       code 127 in ``make crossings`` on the whole extracted macro at cc0503e)
   * - Case 3
     - The TC budget leaves out the offsets of MN3, MN4, M1 and the buffer,
       which a trim at 27 C does not remove over temperature.
     - Trimmed parts can exceed 300 ppm/C
     - The tc bench runs on the fixed-seed mismatch samples at every corner.
       Over 30 samples the worst trimmed TC is 158.4 ppm/C at tt,
       262.9 ppm/C at ss_cold and 186.8 ppm/C at ff_hot in the CI run.
       The untrimmed spread was halved (R1), which cut the mean and the tt
       and ff_hot worst cases, while the worst ss_cold sample moved little.
     - Row tc_mismatch, 30 samples at every corner

Findings on the first cut
-------------------------

The first cut was reviewed as netlists and runs before the core was drawn.
Each finding below names the run that covers it. Figures marked extracted
come from runs whose netlist holds the utr_refcore extracted from
``layout/utr_refcore.py`` in the same run, with the start-up and the buffer
as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The untrimmed VREF at code 64 had a sigma of about 25 mV, and the
       trimmed TC over mismatch reached 248 ppm/C.
     - Costs TC and trim reach
     - M1 is sixteen separate narrow devices in a four by four grid. A probe
       of the operating point then showed that most of the spread came from
       the generator mirrors and MN3 and MN4, gained by the self-biased loop,
       so XP3, XP4, XP5, MN3 and MN4 have four times their area at the same
       density.
     - Row untrimmed (mean and 3 sigma printed), row tc_mismatch on 30
       samples at every corner
   * - R2
     - The 31 to 32 and 63 to 64 carries had a sigma near 0.3 mV, so
       trim_step read 2.83 mV.
     - Blocks trim_step
     - Each segment unit is three W=12 L=0.5 devices in series, nine times
       the gate area of the unit at its resistance, and MR has 106 units.
     - Rows trim_step, trim_down and trim_up on 30 samples at every corner
       (extracted), with the carries printed. In the CI run the worst step
       is 2.210 mV, and the limit lies 4.6, 4.9 and 4.1 sigma above the mean
       63 to 64 carry at tt, ss_cold and ff_hot.
   * - R3
     - The generator crept for 30 to 40 us after the kick released, and
       longer at 1.62 V.
     - Blocks startup at 1.62 V
     - The kick now holds until MN4 carries about 1.6 reference units, past
       the slow region, and the VCORE charge device runs until then. At
       tt, -40 C the settling fell from 124 us (first cut with the final
       VCORE load) to 9.9 us at 1.8 V. startup_low_supply is met at code 64
       (worst 39.2 us in the CI run of 4ae0a66, extracted cells). Near its
       working point the loop itself settles with a time constant of 25 to
       69 us at 125 C (code 127 to code 0, tt, extracted core), which the start-up cannot
       shorten, so low codes at 125 C stay open (see R8).
     - Rows startup and startup_low_supply at -40 and 125 C; ``make
       crossings`` at the skewed corners (``doc/crossings.rst``)
   * - R4
     - At ff_hot, code 0 the DC rejection was 28.9 dB, while the psrr row
       runs at code 64 only.
     - Blocks psrr_dc at a trimmed code
     - The tc bench measures the rejection at DC and 100 kHz into 10 pF at the
       code it chose.
     - Rows psrr_dc_trimmed and psrr_100k_trimmed on 30 samples at every
       corner
   * - R5
     - The working-state check was copied into seven decks with two windows.
     - A live sample could be refused, or a dead one passed
     - ``benches/working_state.inc`` holds the one check, on VCORE, the
       mirror gate drive and VNT, and every deck and the trim procedure read
       its flag. The window is VCORE 0.55 to 1.20 V, VDD-PB over 0.30 V and
       VNT over 20 mV. The live range over corners and codes is VCORE 0.67
       to 1.04 V. With the start-up left out (the startup_missing change made
       by hand in the startup deck, extracted core, eight corner, supply and
       temperature cases), the dead circuit ends at VCORE 3 to 33 mV and
       VDD-PB 12 to 208 mV, so both refuse it with margin. VNT alone does not:
       at -40 C the dead NT floats to 73 to 87 mV.
     - Every bench; the planted start-up faults; the dead-circuit run above
       (not kept)
   * - R6
     - utr_ptat's hand-designed devices were typed out by the generator.
     - Review and layout drift
     - utr_ptat is hand-written. The generator writes only utr_mr and
       utr_trim, and the layout script imports its constants.
     - ``make check-generated`` in CI; LVS of utr_refcore
   * - R7
     - A larger unit put 22 pF on VCORE and slowed the start-up.
     - Blocks startup
     - The unit was chosen first (R2). The start-up was then sized against
       the final VCORE capacitance of about 23 pF.
     - Rows startup and startup_low_supply
   * - R8
     - A release on VCORE cannot clear every live state over codes and
       corners.
     - Blocks startup at low codes
     - The release senses a saturated copy of the generator current and no
       longer latches. The first design latched, and code 0 then settled in
       67 to 136 us at 125 C, because the core loop's own time constant
       near its working point was about 26 us at code 0. The revision that
       answers R12 to R21 cut that time constant to 5.8 to 8.2 us with a
       three times stronger generator, so the start-up rows now hold at
       codes 0 and 127.
     - Rows startup_codes, dip_recovery and pd_restart_low_code at every
       corner; planted faults startup_missing, kick_open and
       startup_no_arming_sink
   * - R9
     - Probes of inner devices and nets do not exist in the extracted
       netlist, and the trim procedure included the schematic core.
     - Benches fail or pass quietly on the schematic
     - The checks use port nets of utr_refcore (VCORE, PB, NT). The command
       benches list utr_refcore as their cell and include only the levels
       above it. The trim procedure refuses a netlist whose utr_refcore
       instantiates the schematic children.
     - Tests ``test_flat_core_accepted``, ``test_flat_core_refused`` and the
       stand-in run with the schematic core
   * - R10
     - Nothing built the GDS on a clean clone.
     - Every drawn check fails in CI
     - ``make all`` runs ``make layout``, gdstk is in requirements.txt, the
       layout fault has ``build = "make layout"`` and ``fails = "lvs"``, and
       utr_refcore has its layout key in its own cell entry.
     - ``signoff run signoff/utr_refcore.toml`` in CI, fault layout_bypass
   * - R11
     - The wire loads were written twice.
     - Drift between benches
     - The loads are one subcircuit, utr_wireload, which the macro and the
       stability bench both instantiate. The NT load was dropped because NT
       is drawn. Since the whole macro is drawn, its extraction carries the
       wiring and utr_wireload is gone.
     - stability and every macro bench
   * - R12
     - A 1 ms supply ramp at 125 C never started the reference (VREF stayed
       at 0.18 to 0.55 V), because sense had no pull-down until the
       start-up was active and the copy device's leakage lifted it with VDD.
     - Blocks power-up on a slow supply
     - An always-on reference of five series pfet_01v8 (about 0.11 uA at tt)
       biases a permanent sink on sense, so the start-up is armed by a DC
       current whatever the ramp. It conducts only above about 1 V.
     - Row ramp_slow (1 ms ramp to 1.62 V, code 0, -40 and 125 C, every
       corner); ``make ramp-long`` records 10 ms ramps in
       ``doc/ramp_long.rst``; planted fault startup_no_arming_sink (sink
       left out) reads 150 us at tt, 125 C on ramp_slow
   * - R13
     - A false release at fs, -40 C on a 1 ms ramp, at VDD = 0.92 V with
       VCORE at 0.28 V.
     - Blocks power-up on a slow supply
     - The copy XCP is the saturated W=12 L=8 mirror unit. The release waits
       until the copy carries about 3.65 references (about 0.39 uA at tt)
       against sinks that the reference only biases above about 1 V.
     - Row ramp_slow at every corner of the run. The ramp bench at the ten
       crossing corners of ``benches/crossings.toml``, fs at -40 C among
       them, settles by the end of the 1 ms ramp (0 us) on the netlists of
       c942b99
   * - R14
     - After a 20 us dip to 0 or 0.6 V the latching start-up did not fire
       again, and recovery took up to 167 us.
     - Blocks recovery after a supply dip
     - The release no longer latches. The always-on sink re-arms the
       start-up whenever the copy falls below about two thirds of a
       reference, and the release at about 3.65 references gives the
       hysteresis.
       The supply switch of utr_power was widened from W=20 to W=80, so the
       rail holds 0.72 V in a dip to 0.8 V at sf, 125 C (0.56 V before) and
       the generator falls less far (dip bench at sf, extracted cells,
       c942b99).
     - Row dip_recovery (20 us dips to 0 V and 0.8 V with 5 us edges, code
       0, -40 and 125 C, every corner); the dip bench at the crossing
       corners in the failure notes
   * - R15
     - With a 1 pF capacitor sampled at 1 MHz on 10 pF, VREF droops by
       75 to 77 mV, because the class-A output sinks about 4 uA.
     - Limits the converters that the macro can drive directly
     - The datasheet states the droop and the settling error per sample and
       the reservoir capacitance that a sampled load needs. A class-AB
       output stays a later option.
     - Datasheet bench sampledload (``make datasheet-data``), figures in the
       datasheet's sampled-load section
   * - R16
     - At 1.62 V, 125 C, code 127 the buffer's XCV and XPV sat 62 to 224 mV
       out of saturation and the generator cascode XC4 3 to 19 mV out at
       fs. The crossings did not include ss at 1.62 V, 125 C or ff at
       1.98 V, -40 C.
     - Costs the margin of every row at low supply and high temperature
     - XPC was narrowed so that every mirror and cascode of the generator
       is saturated, with 16.6 mV on XP4 as the least (schematic cells,
       ``make crossings`` at cc0503e). ``make crossings``
       adds ss_hot and ff_cold and tabulates VDS - VDSAT of each bias and
       cascode device. A vcn feed through an NMOS bias unit and a PMOS
       mirror restored the buffer's XPV and XCV but slowed the restart
       after PD at ff, 125 C, code 0 to 80 us, and was withdrawn. The
       buffer now feeds vcn from an uncascoded PB copy and lowers vcn with
       wider, shorter cascodes and a wider XNV: every bias and cascode
       device of the buffer and its input pair is saturated at 1.62 V, with
       47 mV on XPV at fs, 125 C (crossings, c942b99) and 22 mV on the pair
       at ss, -40 C (1681b09) as the least (schematic cells).
     - ``make crossings`` headroom table in ``doc/crossings.rst``; the same
       bench at -40 C and codes 0 and 127 in the failure notes; rows
       pd_restart_low_code and startup_codes for the restart
   * - R17
     - Junction leakage of the chains at 125 C bent the hot carries (63 to
       64 read 7.05 mV at ff on the schematic), and the chain leaked 8.2%
       of the branch current at code 0.
     - Costs tc_mismatch margin
     - Fewer squares per unit raise the branch current three times, the
       segments hold two instead of three unit widths, the segments sit at
       the bottom of the stack with the largest lowest, and the end dummies
       of each drawn piece sit on diffusion of their own tied to VSS. The
       leakage is 0.52% of the branch current at code 0, ff, 125 C, above
       the 0.4% budget, and the largest step at 125 C is 3.01 mV at ff.
     - Row trim_step_hot (largest step at 125 C, 1.8 V, nominal, every
       corner); ``benches/blocks/chainleak.sp`` figures in the failure notes
   * - R18
     - A shorter unit has a higher threshold, and a code step from 64 to 0
       could collapse VCORE.
     - Risk to the working point at low codes
     - The unit W=8 L=0.3 was chosen from the threshold and conductance
       sweeps (``benches/blocks/unitsweep.sp``). VCORE's time constant at
       code 0, 125 C fell from 26 to 27 us to 5.8 to 8.2 us, and the loop
       gain there is 0.47 to 0.54 (``benches/blocks/coreloop.sp``).
     - Row codestep (64 to 0 and 0 to 127, -40 and 125 C, every corner)
   * - R19
     - Listing the whole macro alone breaks the benches that open the loop
       at an inner net.
     - Blocks the drawing of the whole macro
     - The macro's configuration lists the drawn and extracted ulutrimref
       alone. The stability bench (``benches/loopbreak.py``) moves the gates
       of the inverting half of the input pair to a port of its own in the
       flat netlist and drives it from VREF; on the blocks drawn one by one it
       agreed with the old loop break within 0.03 deg in nine cases
       (``doc/loop_method.rst``). The trim, tc and model benches take the flat
       macro in place of an extracted utr_refcore.
     - Rows pm, function, accuracy, tc and model on the extracted whole in
       the CI run of 6349079 (``signoff run signoff/ulutrimref.toml``); the
       loop comparison in ``doc/loop_method.rst``
   * - R20
     - The current budget ignored the code. The supply current was 8.9,
       15.1 and 21.2 uA at codes 0, 64 and 127.
     - Would break idd with a stronger core
     - The cascode bias runs from a sixth of the branch current and the
       buffer's bias from a fifth, so the budget holds at code 127.
     - Rows idd_budget (20 uA at code 64) and idd_code127 (25 uA at code
       127) at tt
   * - R21
     - Recovery was checked at code 64 and cold only, and a re-arm
       threshold set at code 64 could fire at the working point of a part
       trimmed to code 0.
     - Hides the slowest and the false cases
     - The re-arm threshold lies below the code-0 working current at every
       corner, and the start-up rows run at codes 0 and 127.
     - Rows startup_codes (codes 0 and 127, -40 and 125 C, 1.62 and
       1.8 V), dip_recovery, pd_restart_low_code and quiet_code0 (VREF at
       rest at code 0, 125 C, with the start-up's enable checked), every
       corner
   * - R22
     - A 1 to 20 us PD pulse from the working state, or a 0 V dip with
       10 ns edges, misses 50 us at code 0, 125 C.
     - Datasheet over-promised
     - Datasheet says so; circuit unchanged
     - Extracted-macro restart runs, not kept
