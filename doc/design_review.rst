Design review
=============

basalt-weave is a Rust layout generator for analog cells on IHP SG13G2.
From one placement file per cell it writes the SPICE subcircuit, the GDS and
the LEF, so the schematic that is simulated and the layout that is verified
cannot drift apart. Its first block, ``lna_cgcs``, is the current-reuse
common-gate/common-source UWB LNA for 3.1 to 10.6 GHz at 0.65 V, ported from
LNA1 of *On the Use of Forward Body Biasing Technique for Low Power
Ultra-Wideband Low Noise Amplifiers Design and Implementation* (section 3.1,
Table 1). The CG input device M1 sits in an isolated p-well and carries the
forward body bias. The tables below record the faults that were found in the
plan before the block was built, the fix for each and the test or run that
covers it.

The generator is built (placement reader, ``mos_array`` and
``isolated_nmos`` primitives, netlister, GDS and LEF writers), together with
the cells prim_nmos, prim_pmos, prim_isonmos and prim_nmos_rf140,
``signoff/primitives.toml`` with its rows on prim_isonmos (iso_ibody,
iso_vth_shift and the own row iso_well_cap, bench ``benches/fbb.sp``), the
planted faults metal_spacing_cut and well_junction_dropped, ``.ci/run`` and
``signoff/pending``. The first part of the sizing study is built
(``sizing/``, report ``doc/sizing.md``): the body-effect fit, the input
device and the budgets at five crossings (tt, 27 C, 0.65 V, ss and fs at
0 C and 0.585 V, ss at 85 C and 0.585 V, ff at 0 C and 0.715 V). The second
part of the study, the block's benches, the bias circuits and the block
itself are not built yet. A case that is still open is held by the named row
of ``signoff/pending`` until the test that covers it exists.

Severity is high where the design cannot meet its specification or where
sign-off can pass a broken design. It is medium where a correct design is
held up or a hand-over model can be wrong without the block being wrong, and
low where a correct design draws a false failure that is plain to see.

Findings on the plan
--------------------

The failing cases were found with short ngspice probes at schematic level
(kit models, Q = 10 inductors, ideal bias unless stated).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - covered by, and state
   * - 1
     - At ss, 0 C and 0.585 V a 100 um M1 needs about 0.70 V on its gate to
       carry 1.5 mA, which is above the supply. The same holds at sf 0 C,
       ss 85 C and fs 0 C.
     - high
     - Every gate voltage is a budget line (between 0.05 V and VDD minus
       0.05 V). Width, body bias and stack current are traded in the sizing
       study. A row that no design meets stays pending, and is marked out of
       reach after three recorded attempts.
     - The sizing study prints each gate and body voltage against the rails
       at the five crossings of its first part, for six candidate stacks.
       With a 1.5 mA stack and a fixed 0.3 V body bias, M1's gate leaves the
       rail at ss, 0 C for every width from 80 to 400 um. The chosen stack
       (0.8 mA, 200 um M1, body bias raised where the gate would pass VDD
       less 60 mV) holds every gate on the rails at all five crossings. The
       other corners and the op bench, which prints g1, g2 and the midpoint,
       are not built yet (``unbuilt:bench:op``).
   * - 2
     - At ss, 0 C and 0.585 V a 240 um PMOS M2 carries only 0.66 mA. The
       servo runs into its rail, M1 is left at 38 mV drain-source and S11
       reaches -3.8 dB. An NMOS M2 would need about 0.75 V on its gate.
     - high
     - The kind of M2 is the first decision of the sizing study, and both
       candidates are recorded with their budgets.
     - The sizing study compares an NMOS and a PMOS M2 at ss and fs, 0 C,
       0.585 V and the other crossings, and chooses a PMOS. An NMOS on top
       needs its gate above the rail at every crossing of every candidate.
       The PMOS gate at ss, 0 C needs its well forward-biased by about
       0.49 V to stay above 0.05 V. The CS stage itself is set in part 2
       (``unbuilt:study:cs_gain``).
   * - 3
     - The planned stack does not reach 7 dB of S21 even at tt, 27 C,
       0.65 V. Ported values gave an in-band minimum of -3.9 dB, and
       searches of up to 1,060 sizings reached about 4 dB with Q = 10 and
       6.0 dB with lossless inductors.
     - high
     - The first output of the study is a gain and noise budget per stage at
       3.1, 6.85 and 10.6 GHz. The candidates include an NMOS CS on an
       isolated body, series interstage peaking as in equation (5) of the
       paper, an output L-match, Rd2 out of the DC path and a lower current
       with a wider M1. The study is second in the order of work.
     - The sizing report with the budgets and at least three recorded
       attempts per unmet row, then the sp bench. Not built yet
       (``unbuilt:study:cs_gain``, ``unbuilt:bench:sp``).
   * - 4
     - A replica at 1/50 that keeps the 38.3 ohm source resistor sets M1 to
       0.70 to 0.94 mA at every corner. S21 falls by 2.6 dB and NF rises by
       2.1 dB.
     - high
     - The replica's source resistor is an rppd strip of N times the DC
       resistance of Ls1, and the replica drain is held at M1's drain
       voltage.
     - The op bench holds M1's current within 5% of its target at every
       corner, temperature and supply. Not built yet
       (``unbuilt:study:bias_servo``, ``unbuilt:bench:op``).
   * - 5
     - The input match was budgeted from 1/gmT alone. At tt gm + gmb is
       19.4 mS, yet ro is 494 ohm at 0.19 V drain-source and Zin is
       185 - j102 ohm at 4.5 GHz (S11 -4.4 dB).
     - high
     - Rin = (ro + ZL) / (1 + gmT ro) must stay at or below 116 ohm, and the
       CG gain is kept inside the window that this leaves.
     - The sizing study prints Rin and the CG gain window at each of its
       five crossings. It holds S11 over the whole band with M1's source
       node capacitance and Ls1 in shunt, which lowers the largest Rin from
       116 to about 86 to 90 ohm for the chosen 200 um M1. A test holds
       the study's gm + gmb and ro to a second simulation of the input
       impedance within 5%. The sp bench, which gives s11_max_db, is not
       built yet (``unbuilt:bench:sp``).
   * - 6
     - ngspice gives the source resistor the circuit temperature. At 85 C a
       true NF of 6.0 dB reads 5.33 dB, and the planned cross-check at 27 C
       errs by only 0.11 dB, so it does not show the error.
     - high
     - The source resistor is held at 290 K by its instance temperature, and
       the noiseless-source cross-check also runs at 85 C.
     - Test that noise and noise_check agree within 0.2 dB at tt and at
       85 C, on the schematic and the extracted netlist. Not built yet
       (``unbuilt:bench:noise``, ``unbuilt:bench:noise_check``).
   * - 7
     - The plan had no noise budget. Ported values give an NF maximum of
       5.94 dB at tt and 7.72 dB at ss, 85 C, and a search for NF alone
       reached 5.59 dB with S21 at 1.9 dB.
     - high
     - The study keeps an NF budget per contributor (Ls1 and Ld1 losses,
       M1, M2, Rd2) at ss, 85 C.
     - The sizing report, then the noise bench. Not built yet
       (``unbuilt:bench:noise``).
   * - 8
     - A fault planted in the placement file changes netlist and GDS alike,
       so LVS still matches a dropped finger, and a stray wire is either
       copied into the netlist or refused by the reader. The build did not
       read sizes.toml.
     - high
     - Layout faults are build steps that edit the built GDS with a KLayout
       script under ``tests/faults/``, and ``weave build`` reads sizes.toml
       with the placement file. The block's top cell labels b1, vb1, b2,
       vb2, g1, g2 and the midpoint.
     - Each fault must pass on a clean copy and fail its named check. Built
       for the generator and for metal_spacing_cut, which moves a Metal1
       shape of the built GDS to 0.15 um from its neighbour and must fail
       drc. The other faults are not built yet
       (``unbuilt:fault:cs_quarter_width``, ``unbuilt:fault:body_short``,
       ``unbuilt:fault:m1_finger_dropped``,
       ``unbuilt:fault:isolation_ring_open``).
   * - 9
     - An ideal ibias source hides a bias above the supply. With g1 limited
       to VDD minus 0.1 V and g2 to 0.05 V the stack falls from 1.5 to
       0.17 mA, S21 to -7.1 dB, S11 to -3.9 dB and mu to 0.48.
     - high
     - Every bench feeds ibias from a PMOS mirror on vdd, and the servo's
       input and output ranges are held to the rails.
     - The op bench figures for g1, g2 and the midpoint. Not built yet
       (``unbuilt:study:bias_servo``, ``unbuilt:bench:op``).
   * - 10
     - Inductance in the loop from M1's gate through C1 makes the LNA
       unstable, and Magic extracts only R and C. With 0.32 nH mu is 0.0 at
       15.3 GHz at tt and -0.84 at ff, 0 C, and 0.4 nH gives -1.66.
     - high
     - C1 is split and drawn tight against M1 with a short return. The
       schematic benches sweep 0 to 0.5 nH of gate-loop inductance and need
       mu above 1 over the sweep at every corner.
     - The stability sweep of the sp bench at every corner. Not built yet
       (``unbuilt:bench:sp``). Case R2 widens this finding.
   * - 11
     - A pending copy that holds the locked wildcard ``lna_cgcs:*`` gives
       "covers nothing by itself" and SIGNOFF FAIL.
     - low
     - The project's ``signoff/pending`` lists each open item by name and
       never holds ``lna_cgcs:*``. The wildcard stays in the locked list.
     - ``.ci/run`` prints ``signoff/pending``, and ``signoff lock`` must
       pass. Built.
   * - 12
     - A correct body current (0.001 uA) draws "seems not to be printed in
       uA", because it is far below the 2 uA limit.
     - low
     - The bench lists the figure under ``as_printed``.
     - The iso_ibody row of ``signoff/primitives.toml``, with
       ``as_printed = ["ibody_ua"]`` in the fbb bench. Built for the
       primitives. The block's op bench, which lists ibody_max_ua, is not
       built yet (``unbuilt:bench:op``).
   * - 13
     - Sign-off LVS accepts sizes within 1%, and one finger of a 100-finger
       M1 is exactly 1%, so a dropped finger can pass.
     - high
     - The kit LVS agreement check compares finger counts exactly and is
       named for this fault as well. A fault that its check does not catch
       is a listed miss, and the finger count is never chosen to make the
       fault visible.
     - The m1_finger_dropped fault. Not built yet
       (``unbuilt:fault:m1_finger_dropped``,
       ``unbuilt:check:kit_lvs_agreement``).
   * - 14
     - The block's runs were estimated at 22 to 26 minutes against 25
       planned, with no margin in the CI time.
     - medium
     - The budget is 45 minutes on the 8-core machine, and the time of each
       step is printed.
     - ``.ci/run`` prints the time of each step. Built in part, because the
       block's steps do not exist yet and their times are measured when
       they are added.

Cases from a second reading
---------------------------

A second reading of the plan filed four more cases, with figures estimated
from the plan's values. Each of them holds for the plan as it was written.
R1 was shown by a simulation of prim_isonmos. R2 to R4 concern parts that
are not built yet and were not simulated. The project adds ``miss:case:``
rows only for own test cases that fail, so these cases stay open under the
unbuilt rows named below, whose descriptions in ``signoff/pending`` name the
case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - covered by, and state
   * - R1
     - The junctions of M1's isolated well can be missing from every
       simulation. They become a device only if the isolbox marker is drawn.
       Without it LVS and both primitives rows, which are DC only, still
       pass, and b1 floats at RF behind 10 kOhm. A well of about 300 um2 at
       0.5 fF/um2 puts 150 fF (100 ohm at 10.6 GHz) from b1 to the ring,
       and M1's drain junction loads d1 to ground, so S21 is signed off too
       high at the top of the band. Holds for the plan, and the kit's model
       gives about 1.1 fF/um2 rather than 0.5.
     - high
     - The generator draws no isolbox marker, so neither Magic nor the
       schematic carries an isolbox device. Sign-off's Magic cannot extract
       one, and an isolbox in the schematic would move LVS to the kit deck
       and need an extracted netlist of its own. The benches therefore add
       the junctions as the kit's isolbox model on the b, ring and sub
       ports, sized from the drawn well.
     - Shown on prim_isonmos at tt: the extracted netlist holds 1.7 fF of
       wiring from b to ring, while the kit's junction model of the drawn
       well gives 79 fF. Fixed for the primitives: the fbb bench places the
       kit's isolbox junction model on the cell's b, ring and sub ports, and
       the own row ``iso_well_cap`` (at least 40 fF from b to ring at 1 GHz)
       fails a bench without it. The block's benches are not built yet
       (``unbuilt:bench:sp``).
   * - R2
     - Gate-loop inductance and layout parasitics are never simulated
       together. The 0 to 0.5 nH sweep runs only on the schematic, the
       signed-off mu row runs on the extracted netlist at 0 nH, and C1's
       return lies inside the cell, so a bench on the extracted netlist has
       no place for the inductance. Holds for the plan.
     - high
     - C1's ground plate is brought out as its own pin, which the benches
       join to vss through the swept inductance. The mu sweep runs on the
       extracted netlist at every corner.
     - The mu sweep of the sp bench on the extracted netlist. Not built
       yet. The rule goes into the block's description, and the case stays
       open under ``unbuilt:bench:sp``.
   * - R3
     - The inductor model has no winding capacitance, so the band is signed
       off with coils that cannot be built. 25 fF makes the 8.9 nH coil
       self-resonant at 10.6 GHz, and at d1 25 fF is 600 ohm at 10.6 GHz
       against a CG load near 770 ohm. Holds for the plan.
     - high
     - ``models/inductor.spice`` gets a realistic winding and substrate
       capacitance for each inductance value before the sizing study, and
       the datasheet states it as the largest allowed.
     - Every bench through the inductor model. Not built yet. The rule goes
       into the model's description, and the case stays open under
       ``unbuilt:model:inductor``.
   * - R4
     - The test of the hand-over two-port compares only S21 and NF in dB at
       three frequencies. An ideal 50 ohm two-port with fitted gain and
       noise passes it, while the real circuit has Rin near 116 ohm. Holds
       for the plan.
     - medium
     - The test compares all four complex S-parameters over the band, and
       NF at several source impedances.
     - The two-port's test. Not built yet, and the case stays open under
       ``unbuilt:handover:veriloga_twoport``.
