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

A case that is still open is held by the named row of ``signoff/pending``
until the test that covers it exists.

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
       at the five crossings of its device study, for six candidate stacks.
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
       0.49 V to stay above 0.05 V. The CS stage itself is set in the
       stage and network study (``unbuilt:study:cs_gain``).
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
     - The stage and network study of ``doc/sizing.md`` gives the gain budget per stage
       at 3.1, 6.85 and 10.6 GHz beside equation (5), searches the four
       output networks with the stack current and the CS width, and
       records three attempts on every row it does not meet
       (``doc/sizing.md``, result table and attempts). S21 stays below
       7 dB at every crossing and stays pending (``unbuilt:row:s21``); the
       sp bench is not built yet (``unbuilt:bench:sp``).
   * - 4
     - A replica at 1/50 that keeps the 38.3 ohm source resistor sets M1 to
       0.70 to 0.94 mA at every corner. S21 falls by 2.6 dB and NF rises by
       2.1 dB.
     - high
     - The replica's source resistor is an rppd strip of N times the DC
       resistance of Ls1, and the replica drain is held at M1's drain
       voltage.
     - The study's bias has an rppd replica resistor of N times the DC
       resistance of Ls1 (N is the replica's ratio, 5 in the chosen design)
       and an amplifier that holds the replica's drain at d1. The study's
       result runs hold M1's current within 5% of its target at 28 of the
       29 crossings of the bias table; at ss_fastpassives, 0 C, 0.585 V it
       is 5.1% low, because the rppd resistor follows the bcs corner and
       Ls1 does not (``miss:case:replica_current_error_ss_fastpassives_0_585``).
       The op bench at every corner is not built yet (``unbuilt:bench:op``).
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
     - The study takes NF with the source at 290 K and checks it at
       ss, 85 C against a deck with a noiseless source (within 0.1 dB, see
       finding 16). The benches on the schematic and the extracted netlist
       are not built yet (``unbuilt:bench:noise``,
       ``unbuilt:bench:noise_check``).
   * - 7
     - The plan had no noise budget. Ported values give an NF maximum of
       5.94 dB at tt and 7.72 dB at ss, 85 C, and a search for NF alone
       reached 5.59 dB with S21 at 1.9 dB.
     - high
     - The study keeps an NF budget per contributor (Ls1 and Ld1 losses,
       M1, M2, Rd2) at ss, 85 C.
     - The stage and network study of ``doc/sizing.md`` lists each contributor's share
       of the output noise (M1, M2, the losses of every inductor, Rd2, the
       gate and body feeds, the MIM losses and the bias block) at 3.1, 6.85
       and 10.6 GHz, at tt and at ss, 85 C. NF stays pending
       (``unbuilt:row:nf``), and the noise bench is not built yet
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
       drc, for isolation_ring_open and tie_ring_gap, which cut gaps
       with clean ends into the NWell ring of prim_isonmos and the body ring
       of prim_pmos and must fail the ring check (``checks/rings.py``), and
       for dummy_finger_deleted and contact_narrowed, which must fail the
       dummies-and-cuts check (``checks/dummies.py``). The
       other faults are not built yet (``unbuilt:fault:cs_quarter_width``,
       ``unbuilt:fault:body_short``, ``unbuilt:fault:m1_finger_dropped``).
   * - 9
     - An ideal ibias source hides a bias above the supply. With g1 limited
       to VDD minus 0.1 V and g2 to 0.05 V the stack falls from 1.5 to
       0.17 mA, S21 to -7.1 dB, S11 to -3.9 dB and mu to 0.48.
     - high
     - Every bench feeds ibias from a PMOS mirror on vdd, and the servo's
       input and output ranges are held to the rails.
     - Every run of the study's result feeds ibias from a PMOS mirror on
       vdd into the transistor bias, and each run's gates and bodies are
       checked against the rails, with a test that flags a gate above the
       rail. The op bench is not built yet (``unbuilt:bench:op``).
   * - 10
     - Inductance in the loop from M1's gate through C1 makes the LNA
       unstable, and Magic extracts only R and C. With 0.32 nH mu is 0.0 at
       15.3 GHz at tt and -0.84 at ff, 0 C, and 0.4 nH gives -1.66.
     - high
     - C1 is split and drawn tight against M1 with a short return. The
       schematic benches sweep 0 to 0.5 nH of gate-loop inductance and need
       mu above 1 over the sweep at every corner.
     - The study runs every binding row at 0, 0.25 and 0.5 nH in series
       with C1's return at each locked crossing, and its search costs the
       gate-loop runs at the locked corners (finding 25). The stability
       sweep of the sp bench at every corner is not built yet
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
     - The kit LVS agreement check (``checks/kit_lvs.py``) is built. It
       compares every finger in width and length in whole nanometres and
       counts them exactly, and its test fails a netlist of prim_isonmos with
       19 fingers for the drawn 20. The m1_finger_dropped fault is not built
       yet, because the block does not exist
       (``unbuilt:fault:m1_finger_dropped``).
   * - 14
     - The block's runs were estimated at 22 to 26 minutes against 25
       planned, with no margin in the CI time.
     - medium
     - The budget is 45 minutes on the 8-core machine, and the time of each
       step is printed.
     - ``.ci/run`` prints the time of each step. The limit is the
       specification's, 60 minutes on whatever machine runs CI, and the
       README gives each step's time on 8 cores and pinned to two. Built in
       part, because the block's steps do not exist yet and their times are
       measured when they are added.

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
     - ``models/inductor.spice`` carries a winding and a substrate
       capacitance as parameters, and the study runs every coil with an
       allowance of 2 fF across the winding and 10 fF from each terminal
       to the substrate. A value for each inductance, tied to a drawn coil
       and stated in the datasheet, is not set yet, so the case stays open
       under ``unbuilt:model:inductor``.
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

Findings of the second round
----------------------------

The plan's later changes were read again with ngspice probes on the decks of
the second feasibility search. The four findings below were entered with the
stage and network study of ``doc/sizing.md``, which shows each case with the shortest run
that the study makes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - covered by, and state
   * - 15
     - cap_cmim has no substrate pin, so a study that uses it never sees the
       bottom plate's path to the substrate. In the best design of the
       second search, Cc of 19.2 pF drawn as four cap_rfcmim units with the
       substrate pin on ground took the least S21 at tt from 5.54 to
       -1.17 dB, at 10.6 GHz.
     - high
     - Every MIM of the study is a bank of cap_rfcmim units with the
       substrate pin on vss (``sizing/mim.py``), the bottom plate on the
       side of lower impedance, and the area of each bank counted.
     - Fixed in the study. A test holds the bottom-plate capacitance of one
       unit at 1 GHz to the hand calculation from the kit's cap_rfcmim
       parameters within 5% (46.96 fF against 46.957 fF for a 75 um unit).
       The study puts each coupling capacitor's bottom plate on the side
       of lower impedance, found by a current injection at tt. On the
       chosen design (Cc of 1.9 pF) the least S21 at tt is -3.01 dB with
       ideal capacitors and -2.94 dB with the bottom plates (``make
       sizing``). The second search's design, with its 19.2 pF Cc, was not
       rerun, because the study's search never reached it. The cmim_bank
       primitive and the passives bench are not built yet
       (``unbuilt:primitive:cmim_bank``).
   * - 16
     - ngspice gives the source resistor the circuit temperature, so at 85 C
       a true NF of 6.06 dB reads 5.39 dB, and NF binds at hot rather than
       at slow and cold. A 3 dB resistive tee at 85 C reads 3.00 dB with
       ngspice's own noise figure and 3.49 dB referred to 290 K. A probe of
       this round also showed that ngspice 45 adds the nominal temperature
       to a resistor's instance temperature: ``temp=16.85`` puts the
       source at 317 K, not 290 K, when tnom is 27 C.
     - high
     - The study's cost and report take NF with the source resistor at
       290 K by its instance temperature (``temp=-10.15`` with tnom at
       27 C, written by ``sizing/noise.py``), F being the total output noise
       over the source's part.
     - Fixed in the study. Tests: the tee at 85 C reads 3.48 dB by the
       study's function (hand calculation 3.4814 dB, within 0.01 dB of
       3.49), a noiseless amplifier reads 0 dB at 27 and 85 C, the
       instance-temperature rule reads 317 K for ``temp=16.85``, and the
       NF of the study's design at ss, 85 C agrees with a separate deck
       whose source is noiseless within 0.1 dB. The noise benches are not
       built yet (``unbuilt:bench:noise``, ``unbuilt:bench:noise_check``).
   * - 17
     - Every optimum of the PMOS candidate put M2's well within 15 mV of
       ground. At ff, 85 C, 0.715 V that drew 9.1 uA through Rb2 (10.1 uA
       with the kit's pnpMPA at M2's source area) against the 2 uA row.
     - high
     - Each body generator drives its body with a one-sided current of at
       most 1 uA above a divider floor, and that limit is the clamp, which
       holds at every temperature. The study runs the generator at ff and
       fs, 85 C, 0.715 V and reports both body currents, the pnpMPA
       collector current and an estimate of M1's vertical NPN.
     - Fixed in the study. A test flags a body at 2.01 uA, passes one at
       1.99 uA and picks the worse of two devices in both orders. With both
       body replicas forced off, so that each drive runs into its limit,
       M2's well stays at 0.25 V at ff, 85 C, 0.715 V. The op bench is not
       built yet (``unbuilt:bench:op``).
   * - 18
     - A per-finger netlist without junction values gets unshared areas
       silently. 8 fingers of 2 um give 12.57 fF of drain capacitance with
       the drawn shares and 14.89 fF with none written, because the kit
       computes end-strip areas for any value left out.
     - high
     - Every MOS element carries as, ad, ps and pd, and a zero that is
       meant is written as 1e-20.
     - Fixed in the study: its netlister writes all four values on every
       finger, and ``sizing/spice.py`` refuses to run a deck with a MOS
       instance that lacks one. Tests: the 8-finger case gives 12.57 fF
       within 2% at tt, and a line without any one of the four values
       fails. Fixed in the generator too: weave writes one line per finger
       and dummy with the four values of its drawn share
       (``shares_add_up_to_the_drawn_columns``), and a run refuses such a
       line in an included netlist as well (``benches/tests/
       test_junction.py``: 12.57 fF for prim_nmos as built, 9.75 fF for the
       old one-instance form, 14.89 fF with every value at zero). The
       schematic's drain capacitance is 9.9% below the extracted netlist's
       against 3%, a listed miss
       (``miss:case:drain_cap_schematic_extracted``).

Findings of the fourth round
----------------------------

Two faults of this round were found by measurement. Finding 25 came from a
60-sample mismatch run of the study's chosen design (probe mismatch-4).
Finding 26 came from random fault draw 3 (seed 20261225, 66 draws on the
eleven primitive cells), which scored the checks against the built cells,
and is the draw that sign-off passed where it should not. The plan change
that follows from finding 25 was then read again, and some of its cases
were checked with ngspice runs of the chosen design. That reading filed
findings 27 to 31. Findings 25 and 27 to 31 concern the study's margin under
mismatch and gate-loop inductance.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - covered by, and state
   * - 25
     - The chosen design has no margin at ss, 0 C, 0.585 V once C1's return
       carries gate-loop inductance. With 0.5 nH the nominal S11 is
       -7.68 dB, and the study printed only mu at that inductance. M1's
       current replica is one finger, which spreads M1's current by 10% at
       1 sigma. Over the 60 samples of probe mismatch-4 mu fell below 1 in
       26 and S11 missed its limit in 36, and every sample with M1 2.9%
       above nominal was unstable. A ten-finger replica cuts the spread to
       3.6% and leaves one sample with mu below 1, at 0.26 mA more supply
       current, but S11 still misses at nominal.
     - high
     - Every binding row is held at 0, 0.25 and 0.5 nH in C1's return at
       every crossing. M1's current replica has a ratio of its own and is
       made larger until mismatch breaks no row. The network is retuned with
       the gate-loop runs in the search's cost, and a 60-sample run of the
       chosen design at three crossings is kept outside CI.
     - ``make sizing`` runs every binding row at 0, 0.25 and 0.5 nH in C1's
       return at each locked crossing (``doc/sizing.md``, Result table and
       Stability). The replica's ratio is sized by a forced threshold offset
       of the replica against 3 sigma of M1's current error (Replica margin,
       see finding 28), and the network search costs the gate-loop runs at
       the locked corners. ``make sizing-mismatch`` runs 60 seeds at three
       crossings (Mismatch samples). The block's sp bench at the three
       inductances is not built yet, so the case stays open under
       ``unbuilt:bench:sp`` within the locked ``lna_cgcs:*``.
   * - 26
     - Draw 47 moves the right Metal3 bar of prim_mirror_p's source frame
       (x 18.42 to 19.02 um, y 2.58 to 7.02 um) up by 0.245 um. The GDS
       then holds 0.6 x 0.245 um (0.147 um2) of Metal3 under no PIN or OBS
       of the cell's LEF, and sign-off's lef check reports "0 pieces of
       metal under no PIN or OBS" for prim_mirror_p, so a LEF that does not
       cover its layout passes.
     - high
     - The case stands in ``signoff/pending`` as
       ``miss:case:lef_metal_uncovered``, whose reason starts with 'tool:'.
       The own LEF cover check (``checks/lef_cover.py``) stands in: every
       metal shape of a built GDS must lie under a PIN or OBS rect of the
       same layer in its LEF, on every cell.
     - The fault lef_metal_uncovered of ``signoff/primitives.toml`` plants
       draw 47 in a copy (``tests/faults/metal3_bar_moved.py``), and the
       check must report the 0.147 um2 piece at (18.420, 7.020; 19.020,
       7.265) um. The check runs in ``make checks`` on every cell and has
       its tests in ``checks/tests/test_lef_cover.py``. Sign-off's own lef
       check is not mended here. Its pass was reproduced on a copy with the
       fault planted: ``signoff run signoff/primitives.toml --only lef``
       printed "prim_mirror_p/cover: 0 pieces of metal under no PIN or OBS"
       (2026-12-25).
   * - 27
     - The margin was measured at crossings that no locked corner has. The
       study and probe mismatch-4 ran ss and ff with typical passives, while
       every locked ss and ff corner takes the wcs or bcs res and cap
       sections. With the kit's passive corners and 0.5 nH the nominal
       design has mu 0.980 at ss with bcs passives, 0 C, 0.585 V and 0.985
       at ff with bcs passives, 0 C, 0.715 V, both locked crossings, and
       S11 between -7.14 and -7.68 dB at all six crossings of that run. Wcs
       passives raise M1's current by about 2.6% through the replica's rppd
       source resistor, yet leave mu at 1.043.
     - high
     - The study's tables, gate-loop runs and mismatch runs take the locked
       corners, each with its own res and cap library sections.
     - Fixed in the study. ``sizing/corners.py`` reads the corners of
       ``signoff/lna_cgcs.limits.toml`` with their res and cap sections, and
       the tables and gate-loop runs of ``make sizing`` and the runs of
       ``make sizing-mismatch`` take them.
   * - 28
     - No break in 60 samples is a criterion that a lucky draw meets. With a
       ten-finger replica about 1.3% of parts break mu (mu breaks with M1
       8.2% high, at a sigma of 3.6%), and 60 samples then all pass with a
       probability near one half. Every new replica size draws the samples
       anew.
     - high
     - A forced offset of the replica finds the error of M1's current at
       which each row breaks, and that error must exceed 3 sigma on both
       sides. The samples only confirm it.
     - The Replica margin table of ``make sizing`` gives, for each row, the
       forced offset and the error of M1's current at which it breaks, high
       and low, against 3 sigma of M1's error. The 60 samples of
       ``make sizing-mismatch`` only confirm the table. No ratio meets the
       margin: at the chosen 1/5 the rails row breaks at +7.6% of M1's
       error at ss_fastpassives, 0 C, 0.585 V against +7.7%, which stays
       open as ``miss:case:replica_margin``. The samples of
       ``make sizing-mismatch`` of 2026-12-25 do not confirm the table: at
       ss_fastpassives, 0 C, 0.585 V with 0.5 nH, 4 of 60 hold a gate within
       0.05 V of a rail (g1 in three, g2 in one) while M1's error is only
       -0.7 to +3.5%. The body generator's spread moves b1 by 41.6 mV and g1
       by 6.8 mV at 1 sigma there, a path that the forced offset of the
       replica does not take. Each of the four is a ``miss:case:`` row named
       by its case.
   * - 29
     - After layout nothing holds mu or S11 under mismatch. The locked rows
       s21_mc and idd_mc run at the typical corner, where mu is least at
       0.1 GHz. Ten replica gates on g1 moved mu at 8.7 GHz by 0.04 against
       a margin of 0.015, so the strap and routes of the extracted block can
       use up the margin while CI stays green.
     - high
     - Own CI rows for mu, S11 and the rails at the worst locked crossing
       with 0.5 nH in C1's return, over 20 fixed seeds or over plus and
       minus 3 sigma of replica offset.
     - The rows belong to ``signoff/lna_cgcs.toml``, which is written with
       the block's layout. Until then the case stays open under
       ``unbuilt:cell:lna_cgcs`` within the locked ``lna_cgcs:*``. Meanwhile
       ``make sizing-check``, which runs in CI, simulates the chosen
       design's tables again at every locked crossing and all three
       inductances.
   * - 30
     - A seed names a part only for one exact netlist. The kit's mismatch
       sections draw per instance in netlist order. A ten-finger replica
       adds instances, and weave orders its netlist by the placement file,
       so seed 60 of one netlist is another part in the next, and a miss
       listed by its seed points at nothing.
     - high
     - Every sample's drawn values are written out. A sample that breaks a
       row is kept as a case with explicit values, and its miss names the
       case.
     - ``make sizing-mismatch`` writes each sample with its drawn values
       (delvto, factuo, w and l of every MOS instance, and the drawn value
       of every resistor and MIM). A breaking sample is kept in
       ``tests/cases/mismatch/`` with explicit values, and its listed miss
       is a ``miss:case:`` row of ``signoff/pending`` that names the case,
       not the seed. Its run of 2026-12-25 kept four cases, and
       ``sizing/tests/test_mismatch.py`` runs the first again from its
       drawn values and holds every breaking case to a listed miss.
   * - 31
     - A false operating point was read as a second state, and one ramp was
       taken as proof that there is none. With mismatch seed 60 vb1 sat at
       -0.69 V, where its 500 kOhm floor divider pushes 1.94 uA in and no
       path can carry it out, so that op is a solver failure. A single
       10 us ramp cannot show that no second state exists.
     - high
     - An op that fails or leaves the rails is solved again from the end of
       a start-up transient, and both are printed. One that stays unresolved
       is a failure. A second state is looked for with slow vdd ramps up and
       down, and with ibias applied after vdd, at two corners.
     - ``sizing/startup.py`` solves such an op again from the end of a
       start-up transient and prints both, and an unresolved one fails the
       bench. Slow vdd ramps of 5 and 10 ms up and down, with ibias after
       vdd, at ss with wcs and with bcs passives, 0 C, 0.585 V and at ff,
       85 C, 0.715 V look for a second state (``doc/sizing.md``, Start-up
       and second states). They find one at both ss crossings, between
       0.5265 and 0.5645 V of vdd, below the supply range. A start-up path
       in lna_bias, run by the study as an attempt, removes it with wcs
       passives and leaves 17.6 uA of M1 below 0.541 V with bcs passives,
       and is not in the chosen design. Both stay open as the listed misses
       ``miss:case:bias_second_state`` and ``miss:case:bias_start_path``.
       The replica's mismatch spread does not yet solve its failed samples
       again (``miss:case:replica_margin``).
   * - 32
     - No document named 10 uA into ibias or an ideal vdd at the pin; S22
       and S12 read unmeasured; nf_lowest gave its least crossing.
     - medium
     - State both conditions, in the datasheet too; both rows missed; take
       the greatest.
     - ``tests/docs/test_block_rows.py``.
