Design review
=============

This table holds the faults found when the plan was read against the
requirements. Each row gives the fault with the case that fails, its
severity, the fix now in the plan, the test or run that covers it, and where
that test or run lives. A part in the status column is a part of the plan's
order of work (onpitch slice checks: architecture, section Order of work).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - Number
     - Fault and failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 1
     - The level check judged a node against the whole band and not against
       its expected value. The 3T XOR at A = 0, B = 0 reads about 0.45 V,
       which lies inside the band, so the proof row failed and full-swing
       nodes counted as confirmed.
     - high
     - A node expected at 0 is out of band above vol_max times vdd, and a
       node expected at 1 is out of band below voh_min times vdd. A level
       exactly at a bound is good.
     - Unit tests just below, at and just above each bound for both expected
       values, and the same levels with the expected value swapped. The
       xor3t_flagged row.
     - Covered by the level-judgement tests of the sweep bench, and by the
       xor3t_flagged row, which passes at tt and ss.
   * - 2
     - The bench's inverting drivers flipped every vector. A vector written
       at the ramp sources reached the cell inverted, so the 3T XOR's
       (0, 0) was measured as (1, 1), which gives a strong 0.
     - high
     - Vectors, edges and delays are defined at the cell's pins, and the
       ramp at each driver is their complement.
     - A sweep test that reads back the voltages at the cell's pins and
       compares them with the vector.
     - Covered by the sweep test that reads the cell-pin voltages back at
       the end of each period.
   * - 3
     - A level fault that the static rule missed never failed a library
       cell. A feedback restorer in onp_faxxm that does not fire at ss leaves
       about 0.6 V, which is listed as a miss while the cell ships as clean.
     - high
     - For each full-swing cell the binding level row counts out_of_band,
       which is confirmed plus missed, and allows none.
     - The locked level rows. A case with a keeper too weak to restore its
       node.
     - Covered. The level rows of the three full-swing row cells and of
       onp_fa28 pass at tt and ss. The ERC cases keeper_too_weak, whose
       keeper never turns on (0.71 V at tt, 0.60 V at ss), and
       restorer_tt_only, whose restorer fires at tt but not at ss (1.20 V
       and 0.60 V), pass the static rule and are caught out of band by the
       sweep in ``onpitch cases``.
   * - 4
     - A cell moved between a library configuration and a study
       configuration on the ERC's verdict, and the two were judged at
       different corners. A fight seen only at ff was confirmed in one and
       not in the other.
     - medium
     - Every cell is in one configuration at tt and ss. A reduced-swing cell
       states its swing with levels inside the spec's receiver bound, and
       the swing column of every table comes from the ERC.
     - A test that the ERC confirms every cell with stated levels and that
       every stated level lies inside the spec's bound.
     - Covered for onp_xor2pt3_1, onp_xnor2pt3_1 and onp_mux2pt2_1 by the
       stated-levels tests.
   * - 5
     - caught_pct counted clean cases as catches. With 20 clean cases, 10
       faulty cases and 8 catches it read 93 %, and a deck that crashed
       could count as a catch.
     - high
     - caught_pct is the share of faulty cases caught with the expected
       rule. A crash is not a catch, and clean cases give a false-alarm
       figure of their own.
     - Unit tests of the scorer with only clean cases, only faulty cases, a
       crash and a catch by the wrong rule.
     - Covered by those tests in tests/test_cases.py. Under the sign-off
       the bench cases catches all 45 faulty cases with their expected rules
       and raises no false alarm over the 29 clean ones at tt and ss, so the
       cases_caught row passes.
   * - 6
     - The abutment deck failed the clean end-cap, whose closed side has no
       carry and no open well edge. It never read a drawn array either, so
       a tiler that placed slices 5 nm short passed both the deck and the
       kit's DRC.
     - high
     - Each side edge has an open or a closed profile. The deck reads every
       drawn array from its instance origins and its flattened shapes. The
       off-pitch fault moves a slice in the frame, and later in the array
       generator.
     - The slice_off_pitch fault. Cases with a tiler one grid step short and
       with a closed side on the wrong edge.
     - Covered for slices. The slice_off_pitch fault passes under the
       sign-off, with ``onpitch abut`` refusing onp_fa28 drawn 5 nm wide.
       The abutment cases array_slice_left (one slice 5 nm left of its
       place, abut.origin) and array_endcap_unmirrored (a closed side facing
       the slices, abut.profile) are caught, and the clean end-cap passes.
       The array_slice_off_pitch fault, in which the array generator
       places one slice of onp_rca8 5 nm right of its place, passes too
       (abut.origin), as does the case rca8_slice_right.
   * - 7
     - Listing onp_rca8 as a library cell asked for Liberty on about 97
       arcs, some 19,000 points and hours of CI, and for an ERC sweep over
       2^17 vectors, about a day for each corner.
     - high
     - The array's operand bench stands in for logic and arcs. The ERC and
       the sweep run on cells only, and the sweep takes every ordered pair
       of vectors up to three inputs and a fixed-seed sample above that.
     - The CI time in each closing note. The rca8 operand row.
     - Covered. onp_rca8 is a cell of the configuration, with its bench
       operands_onp_rca8 and a reason in place of logic and arcs, and the ERC
       and the sweep run on cells only. The CI time as for number 9.
   * - 8
     - The planted TG XOR fault left the select net floating, so the
       confirmation had no opposite level to start from and could not run.
       A patch of the layout alone failed LVS before the ERC was reached.
     - high
     - The patch edits the generator and the schematic together and ties off
       the TG halves that lost their drive, so each TG passes one polarity.
       A floating flag counts as flagged and is marked as not simulated.
     - The tgxor_no_restoring fault. A case with the select net left
       floating.
     - The tgxor_no_restoring fault passes under the sign-off, and the ERC
       case with the select net left floating flags it.
   * - 9
     - The first plan's CI steps summed to 77 minutes against the 60
       allowed. Characterisation alone took about twice its share, 36
       minutes on 2 cores for 12 cells at 0.93 s a point.
     - high
     - We plan for 45 minutes on 2 cores. Benches run once, under signoff,
       and the tables read its values. The characteriser runs each grid in
       one ngspice process.
     - The CI run timed on 2 cores and recorded in each closing note.
     - CI prints the time of each of its steps. On a clean clone held to two
       cores, ``.ci/run`` with the real block and all studies took between
       11.5 and 13 minutes in the runs that closed parts 1 to 4, 23.5 and
       24.5 minutes in the runs that closed part 5 with the mux, the
       pass-cell Liberty and the select bench, and 36 minutes in the run
       that closed part 6 with onp_fa28 and the end-cap, against the 45
       planned. In that run characterisation took 18 minutes against the 14
       planned for it. The run that closed part 7 with the two layout decks
       took 33 minutes, the one that closed part 8 with onp_rca8 and its
       operand bench 29 minutes, and the runs with the corpus's score and
       with the ERC's evaluation of loops 32 minutes each. The run that
       repaired the layout decks' labels, gave the netlist and the studies
       modules of their own and named the equivalent mutants took 25.4
       minutes with nothing else on the machine.
   * - 10
     - A 2 ns period is shorter than the 8-bit carry ripple at ss, where a
       stand-in chain reached CO after 2.16 ns, so the demonstrator's
       verdict depended on the random draw.
     - medium
     - The array has a period of its own. Directed vectors that ripple a
       carry through all eight slices in both directions run ahead of the
       random operands.
     - The rca8 operand bench with its directed vectors.
     - Covered. The bench runs ten directed vectors ahead of 32 operand
       pairs drawn with seed 1, and four of them ripple a carry from CI to
       CO through all eight slices, rising and falling. The slowest ripple
       of the extracted array is 2.09 ns at tt and 3.50 ns at ss, inside
       the 5 ns period, and no pair differs from the Icarus reference at
       either corner (``onpitch operands onp_rca8`` in build/operands).
   * - 11
     - Blanket pending rows such as slices:* held every later failure open,
       so a regression of a locked proof row passed CI.
     - high
     - The pending list has one row for each check and one for each binding
       row. Signoff fails a row under which nothing fails, so a row goes
       when its item passes and a later regression fails CI.
     - The locked pending list.
     - Part 1, through the locked pending list, which we copy.
   * - 12
     - ngspice runs two threads by default, so a run did not keep to one
       thread and the budget's timings on 2 cores did not hold.
     - medium
     - Our copy of the kit's .spiceinit adds ``set num_threads=1``.
     - A test that reads our copy of the .spiceinit.
     - Covered by the test of the runner's .spiceinit copy.
   * - 13
     - A Liberty header that named its run by date or commit would differ
       from the rebuilt file on every clone, so the rebuilt check would
       fail.
     - medium
     - The header names the generator and the make target only.
     - Signoff's rebuilt check in CI.
     - Covered by the sign-off's rebuilt check of the LEF, Liberty and Verilog
       views and of the generated reports.

Second review
-------------

A second reading of the plan found four more cases. Each was simulated at
schematic level on the kit's models by ``onpitch review``, which writes its
figures to the report Second-review cases (results folder). All four hold.
The fixes of cases 1, 3 and 4 are built. Case 2 belongs to the 8T adders of
the second release, so its rule stands in their rows of the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - Number
     - Fault and failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 1
     - A stated-swing output may drive a pass device's gate. The 3T XOR's
       low of 0.40 V on the select of onp_mux2pt2_1 leaves the mux output
       at 0.65 V where 0 is expected at tt, and the next inverter reads 1,
       although each cell alone stays inside its stated swing.
     - high
     - Inputs that reach a pass device are declared full-swing. The ERC
       refuses any block or array net that joins a stated-swing output to
       such an input, and reduced-swing row cells are dont_use.
     - Case 1 of ``onpitch review`` at tt and ss. An ERC case joining the two
       cells must fail.
     - Covered by the ERC's rule across cells, ``onpitch erc --block``, whose
       cases in tests/cases/erc/blocks refuse the 3T XOR's Y on the mux's S
       and pass it through a kit inverter. ``make block`` runs the rule on
       dp8's routed netlist, and our Liberty marks both reduced-swing cells
       dont_use.
   * - 2
     - The 8T adders cannot give a valid carry. In onp_fa8 H falls only to
       0.43 V and CO stays at 0.66 V where 0 is expected at tt, 0.61 V with
       every device four times wider. onp_fa8n's CO reaches only 0.46 V
       where 1 is expected.
     - high
     - The first XOR or XNOR output is restored to full swing before it
       gates the mux, which makes the slice 10 transistors. A schematic sweep
       puts every carry level inside the stated swing before the slice is
       drawn.
     - Case 2 of ``onpitch review`` at tt and ss. The schematic sweep of each
       restored slice, then its sweep bench under signoff.
     - Covered for onp_fa8n, open for onp_fa8 (part 10). onp_fa8n restores
       H by an inverter before HN gates the mux, and the sum XNOR's output
       by another. After extraction its CO reads 0.463 V where 0 is expected
       and 0.749 V where 1 is at tt, and 0.461 V and 0.634 V at ss, into
       10 fF (``onpitch sweep onp_fa8n``, build/sweep/onp_fa8n_tt and
       onp_fa8n_ss). That lies inside its stated swing of 0.47 V and
       vdd - 0.46 V, and the fa8n_flagged row passes at tt and ss with CO,
       H and SN confirmed.
   * - 3
     - Liberty hides the load behind a pass input. With 50 fF on the mux
       output, its data input takes the charge of 27.6 fF against a pin
       capacitance of 1.4 fF, and the path is 26 ps (rising) and 55 ps
       (falling) slower than timing analysis adds up. The case's 170 ps is
       too large, because the pass device shields the load until the driver
       is past its 50% point.
     - medium
     - Unbuffered pass outputs get a small max_capacitance, and each pass
       input publishes its capacitance in the conducting state with that
       load attached.
     - Case 3 of ``onpitch review`` at tt. A characteriser test of the
       published pass-input capacitance.
     - Covered. Both pass outputs carry a max_capacitance of 10 fF, their
       tables run on seven loads up to it, and each pass input publishes its
       charge with 10 fF on the output, 12.7 fF for the mux's data inputs at
       tt. A characteriser test compares D1's
       figure with a hand calculation from the extracted geometry. The
       sign-off's arcs check takes the same charge with 1 fF on the output,
       so its items for these pins stand on the pending list as a tool
       row.
   * - 4
     - A floating gate-feeding node counts as zero. A NAND2 missing one
       pull-up leaves Y floating, and one period later it holds 1.27 V or
       -0.10 V at tt depending on the vector before. As a floating flag is
       not simulated, out_of_band stays 0 for a full-swing cell.
     - high
     - Every gate-feeding node that floats in some vector counts in
       out_of_band, whatever level it holds, and the sweep still reports its
       levels.
     - Case 4 of ``onpitch review`` at tt and ss. An ERC case with this NAND2
       must flag the node, and the sweep's counting must put it in
       out_of_band.
     - Covered by the ERC case of the floating NAND2 output and by the sweep's
       counting test, which holds a floating node with a good level.

Review of the changed plan
--------------------------

A third reading took the plan after it gained the restored 8T adders, the
ERC's rule across cells, the Liberty of pass cells, the end-cap's bench and
the order of work from part 5 on. Its cases were worked at schematic level
with the kit's models, for a 2T mux with 0.5 um devices.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - Number
     - Fault and failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 14
     - The stated swing was measured into one kit inverter and 1 fF, while
       Liberty lets a pass output carry 10 fF. At ss a 2T mux's high reads
       0.616 V into 1 fF and 0.576 V into 10 fF, below the bound of
       0.616 V, so its receiver leaves the full-swing band while every check
       passes.
     - high
     - The sweep loads every unbuffered pass output with the
       specification's pass_max_capacitance_ff, and the pass cells are sized
       for it.
     - The mux's stated levels from that sweep at tt and ss, and the
       mux2pt2_flagged row.
     - Covered. The sweep loads onp_mux2pt2_1's Y and onp_xor2pt3_1's Y
       with 10 fF and a kit inverter. The mux has a 1.5 um NMOS and a 2.0 um
       PMOS, and reads 0.455 V and 0.755 V at tt and 0.438 V and 0.649 V at
       ss (``onpitch sweep onp_mux2pt2_1`` in build/sweep), so its stated
       swing of 0.46 V and vdd - 0.45 V lies inside the bound at both
       corners. The 3T XOR's low rose from 0.44 V to 0.47 V under the larger
       load. The mux2pt2_flagged row passes at tt and ss.
   * - 15
     - One stated swing serves both corners, rounded outward, against a
       bound that scales with vdd. The mux's 0.619 V at ss rounds to
       0.61 V, outside the bound at both corners, and a level of 0.61 V at
       tt would pass although a kit inverter reads it as 0.53 V.
     - medium
     - A stated level may be written relative to vdd. It lies inside the
       bound at every corner after rounding, and a cell whose rounding
       crosses the bound is resized.
     - The stated-levels tests, for levels written both ways.
     - Covered by the stated-levels tests, which read levels in volts and
       relative to vdd, round them outward over both corners in both orders,
       and judge a relative high just inside and just outside the bound at
       ss. A test runs the sweep at both corners and requires the stated
       swing to equal the measurement rounded outward.
   * - 16
     - The end-cap's leakage row could not fail. With no device its
       extraction holds only capacitors, the operating point gives exactly
       0 A, and an end-cap whose ntap1 sits on VSS passed its LVS, the tap
       deck and the row.
     - medium
     - The end-cap holds a decoupling capacitor, and its bench gives its
       capacitance and its DC current. The tap deck checks that each ntap1
       is on VDD and each ptap1 on VSS.
     - The onp_endcap_decap and onp_endcap_leakage rows. A tap-deck case
       with an ntap1 on VSS.
     - Covered. The end-cap holds a 1.8 um NMOS with its gate on VDD, and
       both rows pass at tt and ss under the sign-off (3.19 fF and 50.6 pA at
       tt, 3.07 fF and 9.5 pA at ss, bench decap_onp_endcap). The tap deck
       reports the case endcap_supplies_swapped, whose ntap1 lands on the
       rail labelled VSS, as taps.ntap1_net.
   * - 17
     - The abutment profiles failed clean cells. The end-cap's closed side
       left its carry as a stub that slice 0's CI touches, and every bus
       had to touch both edges while S leaves at the bottom only.
     - medium
     - The end-cap carries the carry from its outer to its inner edge as
       one polygon. Each bus has its own set of edges.
     - The clean onp_fa28 and onp_rca8 cases of the abutment deck.
     - Covered for onp_fa28. The end-cap draws its carry as one Metal3
       polygon from edge to edge, and the template gives S its own top.
       ``make decks`` passes onp_fa28, the end-cap and their eight-slice
       array, which are also the clean abutment cases clean_fa28,
       clean_endcap and clean_array. The end-cap with its carry cut in two
       is caught, and clean_rca8, the array as its generator draws it,
       passes.
   * - 18
     - A pass cell's select arc is timed with ideal data sources. The
       output's charge flows through the selected data driver, so with kit
       sg13g2_inv_1 data drivers the mux's S to Y delay into 10 fF is 38 to
       45 % longer at tt, and timing analysis of dp8 is optimistic on every
       path through a select.
     - medium
     - A bench measures each pass cell's select delay with the weakest kit
       data driver of dp8 against ideal sources, and dp8's SDC derates
       those cells by the worst ratio.
     - That bench, with a test against a hand calculation of the driver's
       added RC.
     - Covered by ``make select`` (report Select delay of the pass cells with
       real data drivers, results folder) and tests/test_select.py. The
       worst ratio is 2.21, for the mux's S to Y falling at ss with
       sg13g2_nand2_1 driving D1, and dp8's SDC sources the derate. After
       routing, ``make block`` checks that no data input of a pass cell in
       dp8 has a weaker driver. The hand calculation gives 81 ps of added
       delay against 56 ps measured.

Review of the second release and the release after it
------------------------------------------------------

A schematic probe of the 3T adders came first. The 8T adder of "A High Speed
8 Transistor Full Adder Design using Novel 3 Transistor XOR Gates" (section
IV) and its dual fail at 1.2 V, restoring H alone still fails, a 14-transistor form
keeps only the stated bound and does not chain, and the 28T adder at the
kit's least width draws the least energy per add. The plan then gained
onp_fa28lp, the restored 3T adders, the chain rule, the adder table, the
slice kinds of the release after, and a 4 by 4 Liberty grid for slices. One
stand-in carry chain was simulated with the kit's models, and the rest was
worked from the plan's and the measured figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - Number
     - Fault and failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 19
     - The adder table's energy came from the levels sweep, which loads an
       unbuffered pass output with 10 fF and a driven output with 1 fF. S
       and CO of onp_faxxm rise 16 times each in 56 transitions, so 9 fF
       more costs 7.4 fJ per add at tt, more than the 0.3 to 1.8 fJ between
       the probe's best adders.
     - high
     - The table's energy and delay are taken with every output at the
       specification's stimulus load. The levels sweep keeps the largest
       pass load for the stated swing only, and the chain bench adds the
       energy per bit in use.
     - The adder table's bench with its load beside each figure, and a test
       that two adders differing only in a pass output get the same load.
     - Covered for the adder table. ``make adders`` takes the energy and
       delay of every adder with every output at the stimulus load, and
       results/adders.md gives the load of each output beside each figure.
       The sweep test that loads a pass output with and without the pass
       load covers the load. The 3T adder study of part 10 takes its energy
       and delays the same way (results/adder3t_study.md). The chain bench
       and the rest of the table stay open (build:deck:erc_chain and
       build:table:adders in the open items).
   * - 20
     - The chain rule judged pairs. A transmission-gate carry reaches the ss
       band 0.87 ns after the edge over two stages but 6.41 ns over eight,
       past the array's 5 ns period, so a pass-carry slice passed its rows
       and the pair bench while its array failed.
     - high
     - The chain bench tiles array_n slices at the array's period with the
       directed ripple vectors. A slice that fails is resized or states its
       longest chain, and every array's operand bench counts its levels out
       of band.
     - The onp_rca8_levels row and the level rows of onp_cmp42x8 and
       onp_csa8, and the chain bench's eight-slice runs in the adder table.
     - Open, parts 11, 13 and 14. The operand bench of onp_rca8 does not
       count levels yet, so its row and the logic item of the bench that
       stands in for the array's logic are open items.
   * - 21
     - The planted chain fault could not exercise the rule. With onp_fa8 in
       one bit of a 28T array no pair joins a pass output to an input that
       reaches a channel, so the fault passed only through the stated-swing
       rule.
     - high
     - onp_fa8 sits in two neighbouring bits, so one's pass CO drives the
       other's CI, and the fault must fail with erc.chain.
     - The rca8 pass-chain fault, which must say erc.chain.
     - Open, part 11 (build:fault:rca8_pass_chain).
   * - 22
     - The budget held 45 minutes on a 2-core run, but the same run took
       1.61 times as long on a busier machine, and five-input slices have
       16 side states an arc, so the release after reached 57 to 73 minutes
       on a fast run.
     - high
     - Hold 37 minutes on a fast run and record both kinds. Group side
       states by their switch-level paths, let studies read the sign-off's
       runs, halve the cost per transient, time one five-input slice before
       the second, and fall back to stand-in benches if still over.
     - The CI time of each closing note, and the timed five-input slice.
     - Open, part 13. The run that closed the repairs before the second
       release, on a clean clone held to two cores with nothing else on
       the machine, took 25.4 minutes, 10.6 of them in characterisation.
       Slices now take their own 4 by 4 grid, and onp_fa28's
       characterisation on two cores fell from 1884 transients in 314 s
       to 696 in 137 s (``onpitch char onp_fa28 --jobs 2`` before and
       after the change).
   * - 23
     - The table's area column read the LEF, which is the bit pitch times
       the row height for every adder slice, so a 14-transistor adder and
       the 28T one showed the same area.
     - medium
     - The table keeps the slice area as the pitch-matched cost and adds
       each adder's least width in sites and its gate area, checked once
       against a hand count.
     - The adder table's columns and the gate-area test.
     - Open, part 12 (build:table:adders).

Found in use
------------

A cell tried as a new user would try it, and the kit's library tried as a library maintainer would try it, found two more faults. Drawing onp_fa8n found a third, sweeping it on a slow die at 25 C a fourth, and simulating its arcs at the corners of their grids a fifth.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - Number
     - Fault and failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 24
     - The ERC's static rule stopped with an error on ordinary full-swing
       circuits with cross-coupled feedback, such as a CPL XOR with
       cross-coupled PMOS restorers or a DCVSL gate. It took every input
       vector, A = A_N too, where both pull-down trees conduct or neither
       does, and the pair's states then came round again without end. A
       cell the ERC cannot judge cannot ship.
     - high
     - Where the states come round again, each node that changes within
       the round is unknown from then on, so the evaluation always ends. An
       unknown gate-feeding node is flagged unless it settles once the
       devices that flagged nodes gate are settled either way. A cell may
       state its legal vectors with the sign-off's legal key, and the ERC
       and the sweep take only those. A vector that joins VDD to VSS
       through conducting channels is a finding of its own, erc.short.
     - ERC cases of a CPL XOR and a DCVSL AND2 with and without their legal
       vectors, a latch, and a NAND2 with a PMOS on the wrong rail. Unit
       tests of an enabled ring of three, of a node unknown through a
       floating gate, and of legal statements that cannot serve.
     - Covered by tests/cases/erc and tests/test_erc.py. Without legal
       vectors the CPL XOR and the DCVSL AND2 get a verdict on all 16
       vectors, and with them both are clean under the rule and in the
       sweep at tt and ss. Row 25 gives the latch's verdict now, and the
       NAND2 shorts the supplies at A = B = 0. On four onp_fa28 side
       by side, 12 inputs and 4096 vectors, the rule takes 3.4 s
       (``make deck-times``).
   * - 25
     - The ERC refused or flagged most of a production library. Run on
       each of the kit's 84 standard cells from the kit's CDL, it gave 49
       the verdict that their schematics call for. Every latch, flip-flop
       and clock gate had its storage nodes unknown in the vectors that
       hold state, every three-state output was flagged floating while
       disabled, both tie cells had every node unknown, and 11 cells
       stopped with exit 2, for want of a MOS device, for diodes, or for a
       gate length other than 0.13 um.
     - high
     - Where a storage loop leaves nodes undecided, the ERC tries each
       consistent state of the loop. A node that every consistent state
       drives full swing is held and reported as such, and a node that
       some state leaves weak, fought or floating is flagged with that
       state. A diode-connected device conducts towards its gate end only
       and never at full swing. A declared three-state output may float
       while its enable is off. Diodes and capacitors are read and
       ignored, a cell with no device is clean, and MOS devices of any
       length are judged. The one gate length of our cells is a test of
       every generator.
     - tests/test_kit_library.py holds every kit cell to its verdict in
       tests/cases/erc/kit_library.toml, which was read from the cell's
       schematic. ERC cases of latches with good and weak feedback, an SR
       latch, a bus keeper, a ring oscillator, a tie cell, three-state
       outputs declared right, with the wrong sense and weak while enabled,
       a filler, an antenna cell and long gates. ``make held`` sweeps the
       kit's latch at tt and ss.
     - Covered. All 84 kit cells get their verdict, and only the tie cells
       are flagged, each on the node that its diode holds weak. The whole
       library takes 0.8 s, the setup of tests/test_kit_library.py as
       ``pytest --durations`` reports it. Our latch case is now clean, with M and Q held
       while CLK is low. results/held_states.md reads every held node of
       sg13g2_dlhq_1 in band at tt and ss.
   * - 26
     - The characteriser could not give onp_fa8n a Liberty. It refused a
       cell whose pass output sits beside a driven output, because a cell's
       tables shared one grid. It took every input that shares a channel
       group with a pass output for a pass input, so it asked for a state
       that holds a channel on from B, which reaches CO only through A.
       And it refused A, whose own edge moves the mux's select through HN,
       so that no state holds its channel to CO on at both of its levels.
     - high
     - A pass output beside a driven one takes tables of its own on the
       pass loads, under a template of its own, and the driven output keeps
       the cell's grid. A pass input is one that channels join to a pass
       output with no other input between, and it carries the pass load in
       every state in which its channel to that output is on at either of
       its levels.
     - Tests of each output's grid, of a pin's own template and of the
       Verilog model's load on each output, with cases of a pin on a
       template the library lacks, a table off its pin's template, a pass
       input that no state turns on and a pass input whose edge switches its
       own channel.
     - Covered by tests/test_char.py, tests/test_liberty.py and
       tests/test_verilog.py. onp_fa8n's Liberty (``make views``) gives CO
       tables on loads from 1 fF to 10 fF beside S's on the slice grid, and
       the Liberty of every other cell is unchanged.
   * - 27
     - onp_fa8n added wrongly at ss, 1.08 V and 25 C, where its inverters
       read H's and SN's weak highs too late.
     - high
     - Series NMOS pairs pull HN and S down in those vectors.
     - The row onp_fa8n_crossings.
     - Covered, it passes.
   * - 28
     - onp_fa8n's Liberty took every point from the side state slowest at
       one point, up to 39% fast elsewhere.
     - high
     - Every side state runs the whole grid, and each point takes the
       slowest there.
     - tests/test_side_states.py.
     - Covered, the test passes.
