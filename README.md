# onpitch slice checks

We build QA decks for pitch-matched adder slices on IHP SG13G2 and prove them on our own XOR and full-adder cells. The aim is the least energy per add at 1.2 V with no hidden level fault. Every cell is drawn by a generator of ours on our own KLayout PCells, extracted, checked and signed off on the kit as installed under `PDK_ROOT`.

## Commands

| command | what it does |
|---|---|
| `make` | installs the package into `.venv`, draws, extracts and characterises every cell, runs the layout decks, writes its views, routes the real block, runs the studies and signs off the library, then prints the open items |
| `make test` | runs the tests |
| `make decks` | runs the abutment deck and the tap and well deck on every cell and array |

The characteriser, the sweep, the operand bench and `onpitch cases` show on standard error what runs, how much of it is done and the time so far, at most every five seconds, and close with a line that gives the total time. Their figures and reports stay on standard output and in their files.

`make update-views` copies freshly built views and reports over the committed ones after a change that moves them. The sign-off compares the two on every run.

## Tools

The project needs the kit ihp-sg13g2 under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME`, Python 3.11, GNU Make, ngspice, Magic, Netgen, KLayout, OpenROAD with OpenSTA, Yosys and Icarus Verilog, and the machine's sign-off command `signoff`. `signoff` runs the kit's DRC, LVS and extraction and judges the views, the benches and the routed block. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is on the list of open items in `signoff/pending`, and no release is cut while that list holds a row.

The extraction that every bench and characterisation simulates is the one `signoff extract` writes with Magic. KLayout-PEX, the extractor named for the project, is served only for Python 3.12, so we do not use it.

## Cells

| cell | circuit | width (sites) | swing |
|---|---|---|---|
| onp_xnor2_1 | static CMOS XNOR2, a NAND2 driving an OAI21 | 8 | full |
| onp_xor2_1 | static CMOS XOR2, a NOR2 driving an AOI21 | 8 | full |
| onp_xor2tg_1 | transmission-gate XOR2 with select, data and output inverters | 10 | full |
| onp_xor2pt3_1 | three-transistor XOR2, an inverter on A sourced from B and a PMOS passing A | 5 | stated at tt and ss (below the table), 0.47 V and 0.77 V |
| onp_xnor2pt3_1 | three-transistor XNOR2, an inverter on A sourced from B and an NMOS passing A | 4 | stated at tt and ss (below the table), 0.12 V and vdd - 0.45 V |
| onp_mux2pt2_1 | 2T carry mux, an NMOS passing D1 while S is high and a PMOS passing D0 while S is low | 4 | stated at tt and ss (below the table), 0.46 V and vdd - 0.45 V |
| onp_fa28 | 28T complementary full-adder slice, the mirror adder with inverters on S and CO | 22 | full |
| onp_fa8n | 16T full-adder slice from two 3T XNORs, H restored to HN and the sum restored to S by inverters, each with a series NMOS pair that pulls its output down where its input's high is weak, and CO from a 2T mux that HN selects | 22 | stated on CO at tt and ss (below the table), 0.47 V and vdd - 0.46 V, full on S |
| onp_endcap | end-cap and tap slice with a 1.8 um NMOS decoupling capacitor, closed on its outer side | 4 | no logic |
| onp_rca8 | 8-bit ripple-carry adder, eight onp_fa28 between two end-caps | 184 | full |

The swing of a reduced-swing cell is stated in `signoff/slices.toml` and comes from the sweep bench, which also gives each cell's energy per transition. The sweep loads an unbuffered pass output with the largest load that our Liberty allows it (spec/spec.toml [liberty]), so the stated swing holds wherever timing analysis lets the cell be used. The stated swings are measured at the two sign-off corners, tt at 25 C and ss at 125 C, and on a slow die at 1.08 V and 25 C they are not met. There a kit inverter that reads onp_xor2pt3_1, onp_xnor2pt3_1, onp_mux2pt2_1 or onp_fa8n's CO does not restore full swing, and a sg13g2_nor3_1 that reads onp_xor2pt3_1's Y on its input C fails, reading some lows as highs. A level may be written relative to the corner's supply, as the mux's high level is. Every input that reaches a pass device's gate or channel needs full swing, and each generator declares these inputs in FULL_SWING_INPUTS. The ERC's rule across cells (`onpitch erc --block NETLIST`) reads a block's Verilog or an array's CDL and refuses every net that joins a stated-swing output to an input that needs full swing, and `make block` runs it on dp8's routed netlist. Reduced-swing cells are dont_use in our Liberty, so synthesis never makes such a net. A select edge of a pass cell moves its output's charge through the driver of a data input, which Liberty does not see, so `make select` measures that delay with the weakest kit driver of dp8 against ideal sources, and dp8's SDC derates the pass cells by the worst ratio. The real block in `blocks/dp8/` places and routes every row cell beside the kit's cells.

Row cells sit on the kit's CoreSite (0.48 um by 3.78 um), share its rails, wells and tap strips, and have their pins on Metal1. Slices are blocks one row high, drawn on the slice frame (the SliceFrame PCell): their operand buses run on Metal2 and their carry on Metal3, each at its place in the template, and each side edge is open or closed. `make adders` sweeps every adder slice of the library beside the kit's composed adder at tt and ss, with every output at the stimulus load, and results/adders.md gives each one's energy per add and its held share, the part drawn by current that still flows once the circuit has settled, such as a 3T gate's fight current. A schematic form stands in for each adder slice that is not drawn yet. `make fa8-study` sweeps the 8T adder of "A High Speed 8 Transistor Full Adder Design using Novel 3 Transistor XOR Gates" (section IV), its dual from 3T XNORs and the restored forms of each from their schematics at tt and ss, before any of them is drawn, and results/adder3t_study.md picks the forms that onp_fa8 and onp_fa8n are to be drawn from. The plain adders are faulty cases in tests/cases/erc, and the restored and swapped forms live beside the study in onpitch/studies/adder3t_forms. The end-cap closes NWell and pSD on an array's outer side and carries the carry through to the array's edge, and its decoupling bench stands in for logic and arcs. The template's numbers are in `spec/template.toml`, and the specification is `spec/spec.toml`.

onp_fa8n is the study's pick from 3T XNORs, fa8n_s_restored, drawn on the slice frame and sized again after extraction, with two pull-down pairs added. In every period in which A is low and B high, the first XNOR's PMOS fights its pass NMOS, and so does the sum XNOR's while CI is low and HN high. That standing current is most of the adder's energy, so both PMOS take the kit's least width, 0.15 um, on dogbone Activ whose wide ends hold the contacts. While A and B are high, H rises through NMOS devices alone to vdd less a threshold, and so does SN while CI and HN are high. On a slow die at 25 C that threshold is high enough that the inverters read these levels too late for a 2 ns period. Each inverter therefore has a series pair of NMOS beside it that pulls its output down in that vector, A and B on HN and CI and HN on S. The inverters and both pairs are 0.3 um wide, and with them the slice adds right at the end of every period at tt and ss, at 1.08 V and 1.2 V and at 25 C and 125 C, which the sign-off's row onp_fa8n_crossings holds. Its bench is the sweep with `--untimed`, which measures levels and energy alone and counts as wrong_levels every S read outside the full-swing band and every CO read on the wrong side of half vdd at the end of its period. Away from the sign-off corners CO's stated swing does not hold, so there the bench judges CO by the side on which its receiver reads it. A and B reach the pair on HN along Metal3 under the carry. The mux takes 1.7 um and 2.15 um, as wide as the device rows allow beside its select pad, to hold CO's levels into the pass load. The mux sits at the left, by CI, and CO runs on Metal3 along the carry track to the right edge. CO is the slice's one stated-swing output, and all three inputs need full swing, so one onp_fa8n's CO must not drive the next one's CI directly, which the ERC case fa8n_carry_into_fa8n in tests/cases/erc/blocks holds to.

An arc whose `when` allows several side states, as each arc of a full adder does, has tables that hold at each point the state whose delay is the longest there, with that state's slew, so a minimum-delay (hold) figure taken from them can be several times too long for the other states. The characteriser runs every side state over the arc's whole grid, because the slowest state of an adder's arc changes across it. The arc's energy comes from the states that are slowest at the middle of its grid. Our Liberty gives a pass output beside a driven one, as onp_fa8n's CO beside its S, tables of its own on the pass loads, under their own template, while the driven output keeps the slice grid and its last load. A pass input charges the pass output's load in every state of the other inputs in which its channel to the output is on at either of its own levels, so onp_fa8n's A, whose edge moves the mux's select, publishes its capacitance with that load in every state. A reduced-swing output's slew runs from 20% to 80% of its own swing, between its start and end levels, not of the supply.

## Array

onp_rca8 is the demonstrator. The array generator (`CellBuilder.tile`, used by cells/onp_rca8/layout.py) places the end-cap, eight onp_fa28 at the bit pitch and the end-cap mirrored, with their origins taken from the template, and keeps each slice a cell of its own. The array's pins A[7:0], B[7:0] and S[7:0] lie on the slices' Metal2 buses, CI and CO on the end-caps' Metal3 carry at the outer edges, and the rail pins over the end-caps. Its schematic is eight onp_fa28 instances and the two end-caps. The sign-off judges it as a cell, which is how slices count as abutting, and its LEF macro is a block.

The array has too many inputs to characterise, so its operand bench stands in for logic and arcs. `onpitch operands onp_rca8` simulates the extracted array at the specification's array period. It first applies directed vectors that ripple a carry through all eight slices in both directions, then the specification's random operand pairs with its seed. It reads S and CO at the end of each period and compares them with Icarus Verilog running rtl/rca8_ref.v on the same operands, and it prints the worst carry ripple from CI to CO. The sign-off runs it at both corners. To draw other operands, give another seed, as in `onpitch operands onp_rca8 --corner tt --seed 7`. Such a run is a score and gates nothing. Yosys proves the array's structural Verilog (rtl/onp_rca8.v, made of the slice's model) equal to the reference, in tests/test_rca8_proof.py.

## Layout decks

Two decks read the drawn GDS. The abutment deck (`onpitch abut`) holds each slice to the template. It checks the boundary, the rails, each bus and the carry over their whole length, the pins and their labels, and every shape at the side edges, so that nothing but the template's rails, carry, tap strips, NWell and pSD crosses an open side. Each pin's label must lie at the pin's template place on its layer's text purpose, the only purpose from which the kit's LVS reads labels. A second label of the same name on the pin itself is legal, since LVS reads it as the same net, but one away from the pin is a finding, and so is a label on a pin that names another net. A closed side ends NWell and pSD inside the slice by the template's inset. The deck then tiles the slice eight times at the bit pitch between two end-caps and checks the array. Each rail must be one polygon from end to end, each CO must touch the next slice's CI and nothing else, and no bus may touch another. An array read from a GDS file is checked from its instance origins too.

The tap and well deck (`onpitch taps`) finds each ntap1 (Activ in NWell outside pSD with a Cont) and each ptap1 (Activ under pSD outside NWell with a Cont). Every NWell region must hold an ntap1, each ntap1 must land on Metal1 labelled VDD and each ptap1 on Metal1 labelled VSS, on Metal1's text purpose, and every N+ Activ outside NWell must lie within the specification's reach of a ptap1 and every P+ Activ inside NWell within reach of an ntap1 (spec/spec.toml [taps]). Each cell is checked alone, as if its neighbours had no taps, and each array whole.

| command | checks | reports |
|---|---|---|
| `onpitch abut [CELLS]` | each slice, and the array of each slice with two open sides | build/reports/abut/NAME.json and NAME.lyrdb |
| `onpitch taps [CELLS]` | each cell, row cells included, and the same arrays | build/reports/taps/NAME.json and NAME.lyrdb |

Both exit with 0 when clean and 1 with findings. Each finding names its rule, its cell, its place in um and what is wrong. A label that is absent, on the wrong layer or purpose, or away from its pin is a fault of the layout like any other, so the deck reports it and goes on with its other checks. The abutment deck reports it as abut.label at the label's place, or at the pin's template place where the pin has no label there. The tap and well deck reports a tap whose Metal1 carries no VDD or VSS label as taps.label at the tap's box, beside the tap's net finding. Where a label of the right name lies on the wrong layer or purpose, the message says so. Given onp_fa28 with its S label on Metal2's drawing purpose (the case label_s_drawing_purpose), the abutment deck prints

    abut.label onp_fa28 (7.92, 0.945; 7.92, 0.945): label S is on the wrong purpose, Metal2.drawing, at (7.92, 0.945) um, not on Metal2.text at its template place (7.92, 0.945) um

and given onp_xor2_1 with its VDD label on Metal1's drawing purpose (the case vdd_label_wrong_purpose), the tap and well deck prints

    taps.label onp_xor2_1 (0, 3.63; 3.84, 3.93): ntap1 (0, 3.63; 3.84, 3.93) um lands on Metal1 with no VDD or VSS label on Metal1.text, only a VDD label on the wrong purpose, Metal1.drawing, at (1.92, 3.78) um
    taps.ntap1_net onp_xor2_1 (0, 3.63; 3.84, 3.93): ntap1 (0, 3.63; 3.84, 3.93) um is on no labelled Metal1, not on VDD alone

A deck exits with 2 only when it can't read its input at all, such as a missing or unreadable file, a missing top cell, a layer that the deck needs and the file lacks, a layer that the kit does not name, or a missing template key, and the run stops at the input it could not read.

To step through the findings, open the GDS in KLayout, then the .lyrdb in the marker browser (Tools, Marker Browser, File, Open). `--gds FILE` checks one file alone, and `make decks` runs both decks on the whole library. `make deck-times` times both decks on one slice and on arrays of 8 to 64 slices. The decks' cases are in tests/cases/abut and tests/cases/taps, each a transform of a clean cell or array with the verdict it must get, and tests/cases/misses.toml lists any case a deck does not decide yet.

## First release

The first release is the three decks, the cells that prove them, and onp_rca8. Each deck prints one line a finding, with its rule, its cell, its place in um where it has one, and what is wrong, and ends with a summary line. It writes the same findings to a JSON report, and a layout deck also to a KLayout marker database.

The ERC (`onpitch erc CELL`) reads the extracted netlist and flags every gate-feeding node that some input vector leaves weak, fighting or floating, with the vectors that do it. For the 3T XOR it prints

    erc.fight Y: Y is fight in 1 of 4 vectors (10)
    erc.weak Y: Y is weak in 1 of 4 vectors (00)
    onp_xor2pt3_1: 1 of 1 gate-feeding nodes flagged, report build/reports/erc/onp_xor2pt3_1.json

and its stated swing is what the sign-off then holds it to. A vector in which conducting channels join VDD to VSS is a finding of its own, erc.short. A cell whose pins are complementary in use, such as a CPL or DCVSL gate with A and A_N, states its legal vectors with the sign-off's `legal` key in its [[cell]] entry, and the ERC and the sweep then take only those.

The ERC reads any library's netlists, not only ours. Where a storage loop leaves nodes undecided, as a latch's do while its clock is off, it tries each consistent state of the loop. It cuts a loop node, assumes it at 0 and at 1 for the devices it gates, settles the rest, and keeps the states in which the cut node settles back to its assumed level. A node that every consistent state drives full swing is held. It is listed as held in the report and the sweep reads it in band when it lies in either band. A node that some consistent state leaves weak, fought or floating is flagged, with that state in the message. A loop with no consistent state, such as an enabled ring oscillator, leaves its nodes unknown. A device whose gate joins its own channel at a node that no input or rail fixes, as in a tie cell, conducts as a diode, only towards its gate end and never at full swing, so a node that it alone holds is weak. A three-state output may float in the vectors in which its enable is off. A cell declares it with its enable, the condition that drives the pin in Liberty's syntax, by THREE_STATE in its generator, by a line such as `* three_state Z !TE_B` in the netlist, or by the three_state attribute of a Liberty file given with `--liberty`. It is still flagged when it is weak or fought, or when it floats while enabled. Diodes and capacitors conduct nothing at switch level and are read, ignored and noted, and a cell with no device is clean with no gate-feeding node. A device of another kind, a line the ERC can't read and a missing file end the run with exit 2. The ERC judges MOS devices of any length. Our own cells' rule of one gate length is a test of every generator instead.

tests/cases/erc/kit_library.toml gives the verdict that each of the kit's 84 standard cells must get, read from its schematic. tests/test_kit_library.py runs the ERC on every cell of the kit's CDL and holds each to its verdict, and `onpitch cases` counts those cells with its other cases. The tie cells are the only ones flagged, each on the node that its diode-connected device holds weak by design. `make held` sweeps the kit's latch sg13g2_dlhq_1 from its extracted netlist at tt and ss and shows in results/held_states.md that the nodes the ERC calls held are in band.

The abutment deck, given onp_fa28's eight-slice array with its fifth slice placed 5 nm left of its place (the case array_slice_left), prints

    abut.origin onp_fa28_x8 (44.155, 0; 54.715, 3.78): onp_fa28 #5 starts at (44.155, 0) um, the template's place is (44.16, 0) um
    abut.array_rail onp_fa28_x8 (54.715, 3.56; 54.72, 4): VDD rail is not one polygon from end to end: (54.715, 3.56; 54.72, 4) um is undrawn

and two lines more for the VSS rail and the carry. Slices are numbered from the left end of the array, the end-cap being #0. The tap and well deck, given the end-cap with its VDD and VSS labels swapped (the case endcap_supplies_swapped), prints

    taps.ntap1_net onp_endcap (0.55, 3.63; 1.92, 3.93): ntap1 (0.55, 3.63; 1.92, 3.93) um is on VSS, not on VDD alone
    taps.ptap1_net onp_endcap (0.185, -0.15; 1.92, 0.15): ptap1 (0.185, -0.15; 1.92, 0.15) um is on VDD, not on VSS alone

To see a layout deck's findings on the layout, open the GDS file in KLayout and load the deck's .lyrdb from build/reports/abut or build/reports/taps in the marker browser (Tools, Marker Browser, then File, Open). The browser lists the findings by rule and by cell, and a click on one zooms to its place. A finding of an array's slice is listed under the slice's own cell, in that cell's coordinates.

`onpitch cases` runs every case of tests/cases through its deck and prints every miss and every false alarm, then caught_pct and false_alarm_pct. The sign-off runs it as the bench `cases`, whose caught_pct the row cases_caught bounds. `onpitch mutate --seed N` mutates the library's cells at random and prints which mutations the decks catch. A deleted device that leaves a twin of its model in parallel, on the same gate and the same two channel nets, is an equivalent mutation, and a shape moved without reaching a side edge, a pin or a tap is left to DRC and LVS. Each mutation of these two kinds is printed with its reason and counted on a line of its own, and the score leaves them out. It is a score for reviews and gates nothing. `make plots` draws each cell's sweep at tt and ss into build/plots, so that a degraded level can be seen against its band.

## Layout of the repository

| path | holds |
|---|---|
| `onpitch/` | the Python package and its command line `onpitch` |
| `cells/NAME/` | each cell's generator `layout.py` and its schematic `NAME.cdl` |
| `spec/` | the specification and the template |
| `signoff/` | the sign-off configuration, its locked limits and the open items |
| `lef/`, `lib/`, `verilog/`, `results/` | committed views and reports, each naming the command that writes it |
| `blocks/dp8/` | the real block's flow configuration, constraints and RTL |
| `rtl/` | the adders' Verilog references, the array's structural Verilog, and the Icarus and Yosys scripts that use them |
| `doc/` | the design-review table |
| `tests/` | the tests, `cases/` for inputs we write and `fixtures/` for files from elsewhere |

The package is built in layers. A module imports only from its own layer and the layers below it, so the readers at the bottom load without any deck or bench, and tests/test_layers.py holds every module to this order.

| layer, lowest first | modules | holds |
|---|---|---|
| readers | `kit`, `spec`, `tokens`, `logic`, `libparse`, `report`, `corners`, `progress`, `spice/` | the kit, the specification and its template, the corners, the Liberty reader, the SPICE and CDL netlist reader, ngspice with its measurements, the progress lines of long runs, and the pieces of the studies' reports |
| cells | `cells`, `pcells/`, `generator` | the library's cells, our PCells and the generator that draws a cell with them |
| decks | `decks/` | the abutment deck, the tap and well deck, the ERC and its rule across cells |
| benches | `bench/` | the sweep, decoupling, operand and select benches, and the drive of cells read from Liberty |
| views | `views/` | the LEF writer, the characteriser with its Liberty writer, and the Verilog models |
| studies | `studies/` | the studies that write results/ |
| tools | `cases`, `mutate`, `plots`, `cli` | the decks' corpus, the mutation score, the sweep plots and the command line |
