Design review
=============

This table records the design review of the architecture (rows 1 to 16), three later cases (rows 17 to 19) that held for the architecture as written and changed it, the template changes that the first drawn slices forced (rows 20 and 21), rows 22 to 27 of the review of the register model and the routed block, the pin redraw that the block forced (row 28), the disable arcs that phase timing in OpenSTA changed (row 29), the balance redraw and band model that plaq-balance brought (rows 30 and 31), the characteriser's side states and decks (rows 32 and 33, from the review of the remaining cells), the constraint tables, searches, model includes, pools and hierarchy of the review of characterisation on two cores and QA through the hierarchy (rows 38 to 46), the sweep of tied side states that plaq_mux2_x1 changed (row 47), the size of the characteriser's and the stand-in's decks (row 48), the bitline stage (row 34 of the review of the remaining cells, and rows 49 and 50), the ROM slice (rows 35 and 37 of that review, and row 51), and the enable tables (row 52). Each row gives the fix now in the architecture and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 14

   * - no.
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 1
     - An output that was high floats near \|Vtp\| through wait (1.06 V at tt, 0.93 V at ss, 1.16 V at ff for a buffer with 3 fF a rail at T = 40 ns), which is above vdd/2. A model with both outputs low in wait fails signoff logic, and the slice draws 5.6 fJ a cycle when its data toggles against 0.78 fJ when it repeats.
     - serious
     - Outputs are three-state in the models while PC is low, and every datasheet states the residual. The charge study measures the leak. A variant that clears both rails needs more clocks and belongs to a later release.
     - signoff logic on every logic slice at tt and ss, the residual bench at each corner, the charge study
     - the residual bench (python -m plaq.benches residual, with its tt run also in pytest) measured 0.70 V at tt, 0.62 V at ss and 0.74 V at ff on the extracted plaq_buf_x1 (reports/residual.md), below the plan's figures; the four-phase benches hold the residual of the buffer, AND2 and XOR2 under 0.5 of vdd at tt, ss and ff as signoff spec rows (reports/spec.md); the charge study is not built yet, listed in signoff/pending
   * - 2
     - In a four-phase chain at T = 40 ns the inputs of a slice return to 00 while its own PC is still high. A combinational model then hands 00 to the next stage, while the transistors keep the datum.
     - serious
     - Each slice is modelled as a dual-rail register clocked by its PC (PC-edge always blocks in Verilog, an ff or statetable group in Liberty), with setup and hold to the PC rise and 00 legal while PC is high.
     - the four-phase chain bench, with at least four slices run in Verilog and as extracted netlists in ngspice, whose outputs must agree
     - python -m plaq.chain runs buf, and2, xor2 and buf on pc0 to pc3 for 32 cycles of seed 1, and the Verilog models and the extracted netlists agree at all 128 holds at tt and ss (reports/four_phase_chain.md)
   * - 3
     - A stand-alone bitline sense cell has PC as its only input and equal loads on BL and BL_N, so no function can name the rail that rises and signoff logic cannot pass it.
     - serious
     - The stand-alone sense cell is dropped, the column is sensed by a plaq_buf_x2 with its inputs on VGND, and the ROM slice is signed off whole. Row 18 gives the bitline stage its own cell again, with the bitlines as pins.
     - signoff logic and lvs on the ROM slice
     - not built yet, listed in signoff/pending
   * - 4
     - The four met2 tracks of the phase band lie over the pfet region in every placement, and a bare slice does not show them. A 0.14 um met1 strap on Y under the band gains about 21 aF at 133.86 aF/um², more than 2% of an output below 1 fF.
     - serious
     - plaq-balance adds the band coupling of each net from its overlap with the band and the kit's coefficients, and the ROM slice is extracted whole.
     - a plaq-balance case with wiring under the band on one rail only, which must fail
     - the case fails (tests/cases/balance); the ROM slice is not built yet, listed in signoff/pending
   * - 5
     - A pin whose only access point is on li1 track j = 10 (y = 3.57 um) passes on a lone slice. In a row the band forbids its via1 and the neighbour's PC stub cuts its met1 track.
     - serious
     - Pins must cover a track crossing with j from 1 to 8, and plaq-pins judges each slice with the band and its neighbours' stubs in place.
     - a plaq-pins case whose only access point is on track j = 10, which must fail
     - plaq-pins fails the case (tests/test_pins.py), because row 10 lies outside the pin rows; it judges each slice between every neighbour and under the band, but does not follow a met1 path through the neighbour, so the cut by the neighbour's PC stub is not what fails it
   * - 6
     - A route cannot cross a band on vertical met3, because the kit's technology LEF makes met3 horizontal and met4 vertical.
     - minor
     - Band crossings are routed on met4.
     - the routed block
     - signoff routed passes on the routed block in CI. The band stripes block the router's met2, so vertical routes over a band use met4 (reports/routed_block.md)
   * - 7
     - A lone logic slice has no tap, so plaq-wells rejects every correct slice, whether it reports an error or a finding. A defect whose check ends in an error could also be scored as caught.
     - serious
     - Wells are judged on arrays that the kit builds, a well with no contacted tap is a finding, and only exit 1 with the expected rule counts as a catch.
     - plaq-wells on the kit's arrays, and the defect-set score, which prints errors apart from catches
     - plaq-wells built: its arrays of the five slices with diffusion pass, and a tap cell with no contacted tap gives nwell.4, LU.2 and LU.3 findings (tests/test_wells.py). The defect set is not built yet, listed in signoff/pending
   * - 8
     - The deck grows the latch-up reach (LU.2, LU.3) from each contacted tap's licon in square steps clipped to the well. A plain distance to the tap passes a pdiff 14.95 um from a tap whose licon is 0.12 um inside it, which the deck fails, and errs the other way on a diagonal.
     - serious
     - plaq-wells repeats the deck's construction and reads the steps from the deck.
     - plaq-wells limit cases at 14.91 and 14.92 um from the licon edge, straight and diagonal
     - done: the cases in tests/cases/wells pass and fail as the deck does, and Magic's drc(full) reports the same rules at the same places on each (tests/test_wells.py)
   * - 9
     - The unprogrammed ROM device had a floating source that kept charge from the last read of its word, so a repeated read drew less. The coupling from BL_N of one column to BL of the next also depended on the word.
     - serious
     - The unprogrammed device has its gate and source on VGND, and a grounded met3 shield runs between neighbouring bitline pairs.
     - the ROM slice's charge per read over all 16 words, repeated and changed (benches/rom_charge)
     - plaq_rombit0 and plaq_rombit1 are drawn with the unprogrammed gate on VGND and pass signoff drc, lvs and abutment; the shield and the charge per read wait for the ROM slice, listed in signoff/pending
   * - 10
     - Rule values compared as floating-point micrometres misjudge exact edges (0.23 + 0.46 × 4 + 0.085 gives 2.1550000000000002).
     - minor
     - All geometry is held in integer nanometres.
     - the rule table loader's limit tests (tests/test_rules.py), and later each check's limit cases
     - covered by tests/test_rules.py for the rule table. plaq-grid and plaq-abutment read layouts in 1 nm units and compare integers; their limit cases one 5 nm grid step apart pass and fail in tests/test_grid.py and tests/test_abutment.py
   * - 11
     - plaq-grid judged pins by centre line, so a pin from x = 0.145 to 0.485 um was rejected although it covers the crossing at 0.23 um.
     - minor
     - Pins are judged by whether they cover a track crossing.
     - a legal off-centre plaq-grid case, which must pass
     - tests/test_grid.py passes the pin from 0.145 to 0.485 um and fails the same pin from 0.150 um
   * - 12
     - A balance fault drawn with a fixed patch drifts past or inside the limit as the base cell's own imbalance changes.
     - minor
     - The fault's build step sizes the added met1 from the base cell's extraction.
     - the balance_past fault and its inside case
     - done: balance_past is caught by signoff's faults check and the inside case passes (tests/test_balance.py)
   * - 13
     - With one characterisation session per corner on 2 cores, the third corner waits a whole session. The 8-core budget also had only 2 minutes of slack.
     - serious
     - Characterisation runs a pool of ngspice sessions, one a core, each loading its corner once. The budget keeps 15% slack within 60 minutes and gains a measured 2-core column, and CI prints the time of each step.
     - CI's printed step times (reports/ci_times.md), here and on a 2-core run
     - covered by CI's printed step times (reports/ci_times.md) for the budget. The session pool and the 2-core column are not built yet, listed in signoff/pending
   * - 14
     - The kit draws mismatch when the netlist is read, so 100 samples taken by alterparam and reset in one session are identical, and reading the netlist again costs 8 s a sample.
     - serious
     - The Monte Carlo deck holds N copies of each cell with their own sources in one session with a fixed seed.
     - the Monte Carlo test that the spread across copies is not zero
     - not built yet, listed in signoff/pending
   * - 15
     - A series stack whose midpoint can be cut off on both sides keeps the previous cycle's charge (XOR2 at A = B = 1), so no tree with such a stack discharges every internal node in every evaluation.
     - serious
     - Pull-down networks are fully connected, and XOR2 shares its B-gated devices between the two trees, with A and A_N grounding the shared nodes.
     - the charge study of plaq_and2_x1 and plaq_xor2_x1, which reports the history dependence that remains
     - plaq_and2_x1 and plaq_xor2_x1 are drawn with fully connected networks and pass signoff lvs; the charge study is not built yet, listed in signoff/pending
   * - 16
     - The PC pin's capacitance had no definition, and the charge on that pin includes the rising output.
     - minor
     - It is the charge of one unloaded rising edge at the worst side state, divided by the swing.
     - signoff arcs, which compares pin capacitance within a factor of 1.35
     - not built yet, listed in signoff/pending
   * - 17
     - At tt a slice that last held Y = 1 keeps Y at 1.06 V, so the pfet of Y_N needs PC near 2.1 V while the pfet of Y is already on, and the old 1 is latched again unless Y and its load are discharged first. Setup measured with both outputs at 0 V misses this, comes out too short and ignores the load.
     - serious
     - Setup and hold are measured starting from the opposite datum's recovered state (the old high rail at its residual) at the largest output load. Clock-to-output delay keeps the 0 V start.
     - the setup bench on the extracted buffer (benches/setup_residual.sp), then signoff arcs on the setup and hold tables
     - the setup bench on the extracted buffer shows the case at tt, where the old high rail sits at 0.70 V rather than 1.06 V (reports/residual.md). python -m plaq.charz measures every setup and hold from the recovered opposite state at 30 fF. signoff arcs cannot re-simulate constraints of cells judged through vectors, which stands in signoff/pending as a tool row
   * - 18
     - The bitline stage is a plaq_buf_x2 with its inputs on VGND, so its models give fixed outputs whatever the word holds, and the ROM's logic view cannot read a 1. Its setup and hold lie on the constant A and A_N, so a wordline that discharges a bitline too late for pc0 still meets timing.
     - serious
     - The bitline stage gets its own cell and views, with BL and BL_N as bidirectional pins sampled at the PC rise and with setup and hold characterised on them. This agrees with row 3, which dropped a sense cell whose only input was PC, because the new cell has BL and BL_N as pins and its function can be stated in them.
     - signoff liberty on plaq_bitline_x2, benches/phase_bitline.sp standing in for signoff logic and arcs (row 49), the stand-in's re-simulation of its tables, and signoff logic on the ROM slice
     - plaq_bitline_x2 is built and its bench reads sixteen words with no error at tt, ss and ff; the ROM slice is not built yet (plan:slice:rom16)
   * - 19
     - The router treats Y and Y_N as unrelated nets, so 40 um of wire against 50 um gives about 20% imbalance, ten times the 2% limit, and no proof run looks at the routed block. Routing imbalance is the main leak of a measured masked dual-rail chip (Masked Dual-Rail Precharge Logic Encounters State-of-the-Art Power Analysis Methods, section IV).
     - serious
     - Each pair is routed as matched parallel wires, and plaq-balance runs on the extracted routed block against the same 2% limit.
     - plaq-balance on the extracted routed block
     - the routed block's pairs are 1.4% to 42% apart (reports/routed_block.md); matched routing is not built and plaq-balance judges the slices only, listed in signoff/pending
   * - 20
     - The first drawing of the slices ran nsdm and psdm to the rails, and the tap swapped them. In a mirrored array a tap's psdm met a neighbour row's psdm corner to corner, and signoff abutment and drc failed nsdm.1, nsdm.2, psdm.1 and psdm.2.
     - serious
     - Every implant stops ``wells.implant_margin`` (half the implant spacing) short of the rails, and the tap's swapped implants are islands across its full width.
     - signoff drc and abutment on every slice, and the template test ``test_implants_clear_of_rails``
     - covered by signoff drc and abutment in CI
   * - 21
     - The VGND li1 of every slice reaches 85 nm past the bottom edge to land its mcon. A li1 route of another net 0.15 um from the edge (the m node of plaq_and2_x1) then failed li.3 against a mirrored neighbour's VGND li1.
     - serious
     - li1 of any net but the rails stays ``li1_grid.edge_clearance`` inside the top and bottom edges.
     - signoff abutment, and the template test ``test_li1_clear_of_edges``
     - covered by signoff abutment in CI
   * - 22
     - The transistors latch a datum that arrives up to 3.24 ns after the PC midpoint (tt, 10 ns ramp, 30 fF), so a measured setup_rising would be negative. A datum 2 ns after the midpoint then passes STA and the transistors, but the Verilog model has already sampled 00 at the PC rise.
     - serious
     - The published setup is the larger of the measured limit and zero, and the datasheet gives the measured limit.
     - the Liberty writer's test ``test_setup_is_published_as_at_least_zero``, and a late-datum run of the four-phase chain bench, Verilog against ngspice
     - lib/plaq_CORNER.lib publishes the larger of each measured setup and zero. In the chain's late-datum run a datum 2 ns after the PC midpoint is taken by the extracted slices and not by the models, at 16 holds at tt and ss (reports/four_phase_chain.md), as the published setup of zero says
   * - 23
     - With one hold limit for both data edges, a rail that rises while PC is high (which flips the slice) meets the short return-to-00 limit. OpenSTA on a trial Liberty passed a pc1 slice feeding a pc0 slice (slack 10.3 ns) and a pc1 slice feeding a pc1 slice (0.3 ns).
     - serious
     - hold_rising has a fall_constraint equal to the earliest return to 00 and a rise_constraint equal to the whole time that PC is high. Each disable table is checked for the edge that OpenSTA reads from it.
     - an OpenSTA run that passes a correct chain and fails a same-phase and a backward link
     - python -m plaq.sta passes the correct chain (worst hold 5.64 ns at tt, 5.67 ns at ss) and fails the same-phase link (-24.3 ns) and the backward link (-14.3 ns); OpenSTA reads cell_fall for 1 to Z and cell_rise for 0 to Z, and each disable arc now carries only its measured edge (reports/phase_timing.md)
   * - 24
     - A Z to 0 enable arc measured as signoff's convention starts it, from the full rail with PC at 0 V, is set by the testbench (at ss with 30 fF the old rail crosses 50% through its latch pfet 0.24 ns into the run). A real old rail sits at its residual (0.62 to 0.74 V), below that threshold.
     - serious
     - The arc starts from the residual with the datum at its setup limit, fall events are taken at 20% of the supply, and the Liberty file states both.
     - the project's stand-in for signoff arcs, which uses the same start
     - the characterisation starts the Z to 0 arc from the residual of plaq_buf_x1 (0.689 V tt, 0.610 V ss, 0.732 V ff) with the datum at its published setup, and the Liberty header states the 20% fall threshold; the stand-in for signoff arcs is not built yet, listed in signoff/pending
   * - 25
     - The capacitance of a three-state output measured as charge over the full swing with PC low is mostly current into PC through the latch pfet, and gives 2.0, 9.8 and 88 fF for ramps of 0.1, 1 and 10 ns.
     - serious
     - It is measured by an AC analysis at the held state with the latch pfet off.
     - a second simulation of one output's capacitance
     - the characterisation takes the output capacitance from an AC analysis (3.01 fF for Y of plaq_buf_x1 at tt), and benches/models_check.sp, a charge step with every device off, gives 2.64 fF (reports/models_check.md)
   * - 26
     - The routed block needs fill slices, which the plan first built with the remaining cells. A one-site gap leaves two nwells 0.46 um apart, below nwell.2a (1.27 um), so the block fails DRC, and the pfet bodies of the slices beside the gap lose VPWR.
     - serious
     - plaq_fill_1 and plaq_fill_2 (rails, wells and implants, no device) are built with the routed block, and the flow fills every gap with them.
     - signoff routed on the block, and the flow's own check that no row gap is left unfilled
     - the flow fills every gap and stops on an unfilled one (tests/test_block.py), and signoff routed passes on the block in CI
   * - 27
     - The block's netlist names the phase nets pc0 to pc3 and the band named them PC0 to PC3. odb names are case-sensitive, so the strap vias and the pins would sit on other nets.
     - minor
     - The phase nets are pc0 to pc3 in the netlist, the band of the rule table and the block's pins.
     - the routed block's LVS in signoff routed
     - signoff routed passes the block's LVS in CI with the phase nets pc0 to pc3
   * - 28
     - The only access points of A and A_N of plaq_buf_x1 (0.69 and 2.07 um, row 4) and plaq_and2_x1 (1.61 and 2.99 um, row 4) lay where the mcon's met1 pad touches a latch strap, and no crossing of Y or Y_N of either slice left room for a pad, so detailed routing stopped with DRT-0073 and reached Y only off track.
     - serious
     - Each of these pins runs along its row to the next li1 column clear of the straps (plaq_buf_x1: columns 0 and 5; plaq_and2_x1: columns 2 and 7), mirrored so that both rails of a pair gain the same length. The AND2 was later redrawn as mirror images (row 30), and its input pins now lie on their own gates in rows 5 and 6.
     - the template test ``test_signal_pins_have_an_access_point``, which fails on the slices as they were, and the routed block
     - the template test passes on every slice, and block/access.py finds every mcon of the routed block on a li1 crossing of rows 1 to 8
   * - 29
     - OpenSTA reads a three_state_disable arc's cell_rise table for the 0 to Z edge and times it as a rising arrival. With both tables on a slice's disable arc, every PC fall launched a rising edge into the next slice, which met its hold rise_constraint (the whole PC-high time) while that slice's PC was high, and the correct four-phase chain failed hold by 12.0 ns at tt and 11.1 ns at ss.
     - serious
     - Each disable arc carries only the edge that was measured: cell_fall and fall_transition for a slice's old high rail (1 to Z), cell_rise and rise_transition for the bitline that a ROM bit pulled low (0 to Z).
     - python -m plaq.sta on the correct chain and the two faulty links at tt and ss, and the check of each disable table against the edge OpenSTA reads from it
     - the correct chain passes and both faulty links fail at tt and ss (reports/phase_timing.md)
   * - 30
     - plaq_and2_x1 as drawn put B and B_N 37% apart, A and A_N 6% and Y and Y_N 4%, and plaq_buf_x1's A and A_N 3%, on plaq-balance. The strip order was not symmetric and the pins of a pair ran to different columns and rows.
     - serious
     - The AND2 strip is drawn as mirror images about its dummy gate, with the latch devices at both ends and A, A_N, B and B_N paired either side, and the Y and Y_N bars of the AND2 and of the buffer run across the slice so that every input gate lies under both.
     - plaq-balance on the library
     - every pair of the library is within 0.54% (reports/balance.md)
   * - 31
     - The band coupling of plaq-balance counts the whole fringe coefficient wherever a rail's edge lies over a net, so it reads 1.1 to 1.6 times Magic's extraction of a slice under the band, and it gives a net and its mirror image the same coupling where Magic finds them up to 16 aF apart.
     - minor
     - None in the model. The AND2's Y_N bar runs 80 nm past its strap so that the pair is within 0.6% by both methods, and reports/balance.md gives every pair again with Magic's coupling in place of the model's.
     - python -m plaq.qa.balance_magic, and the test that the coupling of Y of plaq_and2_x1 lies within 0.8 to 1.6 times Magic's
     - with Magic's coupling every pair of the library is within 0.96% (reports/balance.md)
   * - 32
     - Stopping the characteriser wherever a side state finds no limit stops it on the present core. In plaq_and2_x1 at A = 1 and B = 0 the rail A sets no setup or hold, at tt every side state of the XOR2's A and A_N hold holds at 2 ns and 1 ns, and one side state a datum published the end of its window as the XOR2's A_N hold at ss (-5.25 ns against the 1.16 ns that the slice needs).
     - serious
     - Each slice's description names the rails that each datum needs, read from its CDL as the rails without which the falling output has no path to VGND. A side state whose rail is not needed is skipped and recorded in the method of its table. Every needed side state is screened, the most restrictive one is published, a search that holds at the permissive end of its window publishes that end with a note naming the side state, and a search that fails at its restrictive end stops the characteriser with the cell, pin, corner and side state.
     - the unit tests of the table pick and of the search in tests/test_charz.py, the skipped AND2 rail, and the stand-in at tt and ss
     - the tests pass; the XOR2's A_N hold at ss is now 1.27 ns, on the safe side of the stand-in's 1.16 ns, and rail A of the AND2 at A = 1 and B = 0 is listed as not needed; the stand-in finds the AND2's B_N hold short by 0.18 ns at tt and 0.46 ns at ss on a side state that the screening point did not pick, listed in signoff/pending
   * - 33
     - Screening every side state at every table point, in one deck a corner that holds every cell, multiplies the characterisation time, because each transient simulates every lane of every cell (146 copies of the AND2 took 9.12 s against 0.73 s for 21).
     - serious
     - Each corner runs one deck a cell and job kind. A screening deck holds a lane for every needed side state and runs one table point (the slowest ramp and the largest load, or for constraints the slowest PC and data transitions), and a table deck holds only the side states chosen there, one for each figure on its own (the slowest delay, the largest transition, the most energy, the latest release, the most restrictive constraint).
     - the characterisation time of CI on 8 cores and under two (reports/ci_times.md)
     - the whole core took 615 s on 8 cores against 818 s for the earlier deck a corner, with 3535 s in jobs against 6025 s, and 131 model loads; with the four cells to come it is estimated past the 15-minute share on this machine (reports/ci_times.md, plan:budget:charz in signoff/pending)
   * - 38
     - A search window seeded from the neighbouring table point often misses the limit. The rising hold is the whole PC-high time, about 23 ns at a 10 ns PC transition and 14 ns at 6 ns, so a window of a few nanoseconds around the neighbour's value holds at its permissive end or fails at its restrictive end, and would then publish an end or stop a healthy cell.
     - serious
     - A seed is the side state's limit at the neighbouring point, extrapolated along the PC transition from the point before it in the row, or from the two corner points where the row has none. A window that does not bracket widens toward the side where it failed to, doubling each time, and only the ends of the whole window publish an end with a note or stop the characteriser. A seeded search ends within 2% of the value it finds, and the characteriser prints how many searches widened.
     - the unit tests of the seeded search in tests/test_charz.py (a window that brackets, one that widens once on either side, one that never brackets, the resolution of the value found and not of the seed), and every table against those of the run before seeding (python -m plaq.charz.compare)
     - 337 of the 1288 seeded searches at tt, ss and ff widened; every delay and transition is within 1% or 1 ps and every constraint within 5% or 2 ps of the tables of commit 394a922; a first version took its resolution from the seed and published six setups at ss up to 24 ps too restrictive, which the resolution test now covers
   * - 39
     - Screening the side states of a constraint at one point and sweeping the worst does not make a table safe. In plaq_and2_x1 the hold of B_N at PC 2 ns and data 1 ns comes from the side state that is second at PC 10 ns and data 5 ns, and the published hold was 0.18 ns short at tt and 0.46 ns at ss.
     - serious
     - Every needed side state of a constraint is searched at both corner points of its table (PC 0.1 ns and data 0.1 ns, PC 10 ns and data 5 ns), the table is searched on the states most restrictive at either, and at every other point every other needed state runs once with its data at the published value. A state that loses the datum there is searched at that point, and the most restrictive value is published.
     - the unit tests of the pick in tests/test_charz.py (unequal values in both orders, a tie, a state worst only off the diagonal), and the stand-in's B_N holds of plaq_and2_x1
     - the tests pass; the B_N hold at PC 2 ns and data 1 ns is now 1.479 ns at tt and 2.063 ns at ss, within 1.1% and 1.6% of the stand-in's 1.496 and 2.096 ns, and its two rows left signoff/pending
   * - 40
     - Reading labels through the hierarchy makes child cells' pins into the parent's. The ROM slice would show 40 A labels on 40 nets and 44 PC stubs over four phases, and sky130_fd_sc_hd__macro_sparecell, whose LEF pins are VGND, VNB, VPB, VPWR and LO, would gain A, B, Y and HI. Reading pin shapes from the top cell alone stopped plaq-pins, plaq-abutment and plaq-wells with exit 2 on every logic slice whose shapes lay in a child cell.
     - serious
     - Shapes and pin shapes are read through the hierarchy, and port labels and the prBoundary from the top cell only. A port label only in a child cell is a finding (grid.port, pins.port). Library cells placed in a tiled slice or array (row cells of plaq.cells and macros of the kit's libraries) are judged as placed cells, whose labels and pin shapes are their own. plaq-balance connects the flattened slice.
     - tests/test_hierarchy.py on tests/cases/*/hierarchy.toml: the slices with their shapes in a plain, mirrored or doubly nested child, and with every li1, li1 pin, met1 and met1 pin shape split, which must pass; a port label only in a child, li1 off its track, a PC stub cut short, a tap without its N-tap licon, li1 past a side edge and Y widened past the balance limit, which must fail; and the sparecell read in place
     - every case gives its stated exit code except the sparecell, whose top-level ports alone plaq-grid and plaq-pins read before stopping with exit 2, because the kit's cells have no prBoundary (plan:qa:hd_sparecell in signoff/pending); the library passes every command (reports/core_qa.md)
   * - 41
     - The 22-minute share of the characterisation on two cores was set before the cost of the new screening was counted. With N needed side states, P points and k swept states a table takes 2N + k(P - 2) searches, the screening searches have no neighbour to seed from, and enable runs gain nothing from shorter searches.
     - serious
     - Single runs at the published value replace the near-tie sweeps (row 39), searches are seeded (row 38), and the split between screening searches, seeded searches, checks at the published value and enable runs is printed. The share is judged by measuring the present cells under ``taskset -c 0,1`` and projecting the library from them.
     - reports/ci_times.md, by job kind, role and cell, on 8 cores and under ``taskset -c 0,1``, with the projection for the whole library
     - the five present cells took 457 s under ``taskset -c 0,1``, past the 390 s that would leave the library inside its share, and the projection with plaq_or2_x1, plaq_mux2_x1, plaq_buf_x2 and plaq_bitline_x2 is about 30 minutes against 22 (plan:budget:charz in signoff/pending)
   * - 42
     - Including only the kit's continuous FET files leaves out the five switch parameters that the corner section sets before its includes, and ngspice stops with "Undefined parameter [corner_factor]". The kit has no parameter file for tt_mm.
     - minor
     - plaq.models reads the corner's section of sky130.lib.spice at run time and keeps its parameter lines and its FET, resistor and capacitor parameter files, models_global.spice and models_fet.spice. Mismatch runs and the benches under signoff keep the whole section.
     - tests/test_models.py, one job of each kind at tt, ss and ff with both includes, and a netlist with a diode that the narrow include lacks
     - the figures agree within 1e-6 at every corner, and the diode stops the characteriser with an error that names it; the whole core's 246 deck loads took 56 s on 8 cores against 620 s for 130 loads of the whole section (reports/ci_times.md)
   * - 43
     - Under ``taskset -c 2,3`` os.cpu_count() returns the host's count, so a pool sized from it starts a session for every core of the host on two CPUs.
     - minor
     - Every pool of sessions or threads is sized from os.sched_getaffinity (plaq.cpus), and .ci/run prints the count.
     - CI's printed CPU count and step times under ``taskset -c 0,1`` (reports/ci_times.md)
     - the characteriser, the stand-in, the chain bench, the phase and residual benches and the routed block's OpenROAD threads take plaq.cpus.cores()
   * - 44
     - build/charz/CORNER.json kept one side state a table, while a constraint entry may now come from any side state.
     - minor
     - The side state is kept for each entry of each table.
     - the side-state columns of the stand-in's report
     - CORNER.json names the side state of every entry, and the stand-in's report prints the side state of its own search beside it (reports/standin.md)
   * - 45
     - The Views table said every evaluation starts from 0 V while the characteriser starts from the residual that the previous datum leaves, and a search that simulates only the deciding quarters needs that start.
     - minor
     - The manual states the residual start. A constraint transient runs the previous datum as a short preamble (a 4 ns wait and a hold of the PC ramp or 5 ns) at the table's PC ramp, and then the quarters that decide the search.
     - the start level of a constraint search against a whole first cycle and against the residual bench at tt (tests/test_hold_floor.py)
     - the old high rail before the PC of the datum under test rises is 0.7321 V after the preamble and after a whole first cycle alike, and the residual bench gives 0.6965 V with 3 fF a rail against the search's 30 fF
   * - 46
     - A hold search that holds at the permissive end of its window published that end, down to -21 ns at ss. A datum that leaves before PC has risen leaves the latch to resolve with no tree conducting, from the charge on the internal nodes, and mismatch flips it: plaq_xor2_x1 at ss (A = 0 and B = 0 after A = 1 and B = 0, PC 10 ns, data 1 ns) lost the datum in 18 of 30 samples with A_N returning at the published -18.58 ns.
     - serious
     - A falling datum's 20% point is never published earlier than the PC's 90% point, 0.4 of the PC ramp after its midpoint, which is the permissive end of every hold search. The stand-in judges its own hold at the same point, and the datasheets state the rule.
     - the unit test of the pick with a hold held at the window's end, and tests/test_hold_floor.py, 30 samples of ss_mm in one session at seed 20261221 with A_N returning at the published hold
     - no sample loses the datum at the published 6.667 ns; 140 hold entries of the three slices moved, 122 of them to the PC's 90% point, and a correct four-phase chain still passes phase timing
   * - 47
     - Sweeping every side state that ties at a screening point gave the table decks of plaq_mux2_x1 most of its 32 side states, because the states that differ only in the unselected pair tie at both corner points, and its constraint jobs took 4428 s on 8 sessions, 2792 s of them in seeded searches.
     - serious
     - The sweep takes the first state of a tie. Every other needed state runs once at each point with its data at the published value and is searched where it loses the datum, so each point stays safe for every needed state.
     - the unit test of a tie in tests/test_charz.py, whose second state is the more restrictive in the middle of the table and must be published there, and the tables of every other cell against those of the sweep of every tied state
     - the MUX2's jobs took 2682 s, the single runs at the published value and their searches 1076 s of the library's 3594 s, and no figure of the other cells moved past 1% or 1 ps (5% or 2 ps for constraints) (reports/ci_times.md)
   * - 48
     - A deck of every needed side state made each lane pay for the time steps of all the others, because ngspice evaluates every device at every step. One check of plaq_mux2_x1 took 7 s on its 64-lane screening deck, with all 64 lanes or only 8 of them driven, against 0.4 s on a deck of 8, and the stand-in ran every lane of a part, the MUX2's unneeded rails included, in one deck a corner. `bash .ci/run` took 65 min 34 s under `taskset -c 0,1`.
     - serious
     - A constraint's screening deck holds at most eight lanes, and its jobs run the needed side states in batches of that size, so the checks at the published value and the searches of the states that fail there run on a small deck. The stand-in splits each part into decks of one cell and at most eight lanes, run in a pool sized from the CPU affinity, and simulates a setup or hold only on the rails that the datum needs.
     - tests/test_charz.py (the screening decks of plaq_mux2_x1 hold eight lanes), tests/test_standin.py (every lane once in decks of one cell, needed rails only, each deck timed from its own clock), and `python -m plaq.charz.compare` between the library's tables before and after
     - no entry moved past 1% or 1 ps (5% or 2 ps for constraints); the characterisation of the seven cells took 211 s on 8 cores (from 498 s) and 1102 s under `taskset -c 0,1`, and the stand-in 52 s on 8 cores (from 477 s) with the same 296 figures within 1% or 2 ps of the earlier run (reports/ci_times.md)
   * - 34
     - The bitline stage's datum is a bitline pulled low, and its end is the bit cell letting go, which OpenSTA reads as a rising arrival (row 29). Under the slices' hold tables a rising edge is held for the whole time that PC is high, so a correct read would fail hold by about 10 ns at tt, and a bench that drives the rail would drive the node that it measures.
     - serious
     - The datum is active low on the inout pins BL and BL_N, and the description names, for each rail, the bit-cell device that pulls the other bitline. The characteriser, the stand-in and the bench pull each bitline through an nfet_01v8 of the bit's size with a driven gate, and the Liberty mirrors the rail's tables onto the pulled pin: setup_rising fall_constraint is the latest pull-down, hold_rising rise_constraint the earliest release and hold_rising fall_constraint the PC high time.
     - ``python -m plaq.sta`` with the ROM path (pc3 driver, bit cell, pc0 stage) as a chain that must pass and a pc3 stage as a same-phase link that must fail, at tt and ss; tests/test_bitline.py; the stand-in on the stage's tables
     - the ROM read passes with hold slack 5.657 ns at tt and 5.667 ns at ss, and the same-phase ROM link fails hold by 24.2 ns and 23.6 ns; the stand-in's figures of the stage lie within 5% or 2 ps of the Liberty at tt and ss
   * - 49
     - The stage drawn in the four sites of a ROM bit left no track column for an mcon pad, because the met1 straps of BL and BL_N lie one site from each crossing (plaq-pins found no access point for either pin). signoff logic drives input pins only and refused vectors that set a bitline ("write PIN=0 or PIN=1, of PC"), so it cannot read a datum through the stage.
     - moderate
     - The stage keeps the six sites of plaq_buf_x2, so the ROM slice's bitlines reach it on met3 across a column two sites wider than a bit. Its signoff entry names benches/phase_bitline.sp with a written reason, so the bench's rows bitline_errors, bitline_high, bitline_low and bitline_residual stand in for logic and arcs, as signoff provides for such cells.
     - plaq-pins on the library, signoff logic (its note that the bench stands in) and the spec rows bitline_* at tt, ss and ff
     - plaq-pins passes with two access points for each bitline, and the bench reads sixteen words of bit 0 of the PRESENT S-box with no error and a residual of 0.39 of the supply at every corner
   * - 50
     - Every load of a bitline sees each bit cell's 0 to Z release as a rising arrival, so a pc1 slice that reads the stage's outputs fails its whole-high-time hold by about 22 ns, although a release never raises the bitline.
     - serious
     - None yet. The stage's own release hold needs that arrival, so the bits' disable arcs stay, and a false path from the wordline phase to the readers' rising data would waive a check.
     - sta/rom_read.v in ``python -m plaq.sta``, reported apart from the verdict, and its strict expected failure in tests/test_sta.py
     - open (plan:sta:rom_reader in signoff/pending)
   * - 35
     - The residual of the old high rail dominates the ROM slice's charge. By hand at tt the wordline stage draws 30.6 fJ for a changed address against 19.7 fJ for a repeated one, and each bitline pair adds about 14 to 18 fC for each bit in which successive outputs differ, about 30 times what a pair at the 2% balance limit leaks.
     - serious
     - The plain slice leaks address repetition and the Hamming distance of successive outputs, the architecture gives the hand figures, and constant charge waits for the variant that clears both rails in wait.
     - ``python -m plaq.rom_bench --study`` over all 256 successive address pairs at tt with both correlations, and one point within a factor of 2 of the hand figure
     - r = 0.70 with the output Hamming distance and -0.68 with address repetition (reports/rom_charge.md); the point misses, 39.7 fC a bit against 14 to 18 fC, and the fit takes the whole slice's charge (plan:bench:rom_charge)
   * - 37
     - plaq-balance leaves gate capacitance out, so a dummy load drawn to equal four gates and the wire cannot be judged by it: drawn as wiring it reads about 67% apart from the true wordline, and drawn as gates the check never sees them.
     - minor
     - The false wordline runs over the same length as the true one on met1 and drives four plaq_rombit0 of its row whose bitlines are tied to VGND, which are four gates of the bit device's size with drain and source on VGND. plaq-balance judges the wires and the rom_read bench the gates.
     - plaq-balance on the extracted slice, and the rom_read bench
     - the slice's LVS matches the dummies as plaq_rombit0; plaq-balance does not read the slice yet, a sum of its extracted wiring puts the wordline pairs about 9.5% apart, and the rom_read bench does not yet set the true and false wordline loads beside each other (plan:slice:rom16)
   * - 51
     - Reading the ROM slice through its transistors is slow: signoff logic took about 110 s of ngspice time a corner for 18 reads, and a probe of its schematic netlist 36 s for 10 reads at tt, so every word after every word (257 reads) takes about 15 to 28 minutes a corner on one core, against the 9 minutes that the plan gives signoff with the spec benches and the ROM slice on two cores.
     - serious
     - benches/rom_read.sp reads every word once, each after the word before it, through the extracted slice at tt, ss and ff, and its row rom_errors stands in for signoff logic on the slice (its signoff entry gives the reason). Every word after every word is a study outside CI (``python -m plaq.rom_bench --study``), split into parallel runs of one thread each.
     - the spec row rom_errors in CI, the study, and the CI step times
     - signoff logic over each word once passed at tt, ss and ff, but with the clean rerun of the fault and2_rails_swapped_logic it took the signoff step to 827 s and the 2-core CI run of 8a94881 to 58.3 minutes, so the bench stands in; rom_errors is 0 at every corner at about 130 s of ngspice a corner, and the study took 454 s on 4 CPUs at tt (plan:slice:rom16)
   * - 52
     - Enable tables swept on one screened side state, with a 50 ps Z to 0 step, missed slower states.
     - serious
     - Every side state at every point; steps follow the PC ramp.
     - python -m plaq.charz.recheck
     - 840 of 840 within tolerance
