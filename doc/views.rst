Views and their measurement rules
=================================

The layout, the CDL schematic, the LEF abstract, the Liberty tables at tt, ss and ff and the Verilog model of each cell are built, and so is the routed block.
The ROM slice is not built yet and stands in signoff/pending.

Cell descriptions
-----------------

Each generator module under plaq/cells states its cell once, beside the drawing, and plaq.cells collects the descriptions in library order.
The characteriser, the Liberty, Verilog and vectors writers, the stand-in, the chain bench, the four-phase benches and the QA commands read them, and none keeps a list of its own.
A new cell is therefore one generator module, one CDL and its committed views.

.. list-table::
   :header-rows: 1
   :widths: 14 16 50

   * - field
     - held by
     - meaning
   * - name, ports
     - every cell
     - the cell name and its ports in the order of the CDL and the LEF
   * - prefix
     - slices and ROM bits
     - a short name for decks and benches (phase_and2, lanes and2N)
   * - pairs
     - slices
     - the data pairs, each a true rail and its _N rail (A and A_N)
   * - function
     - slices
     - the true output as a Liberty expression of the true rails (``A & B``), evaluated for every datum
   * - outputs
     - slices
     - the true and false outputs, three-state while PC is low
   * - driven, bitlines
     - ROM bits
     - the bitline that WL pulls low, and the pair, both three-state
   * - lef_class
     - taps and fills
     - the LEF class (CORE WELLTAP, CORE SPACER)

The legal inputs are derived from the pairs, one rail of each pair high, and the data from every combination of the true rails.

Register model
--------------

Each logic slice is a dual-rail register clocked by its own PC.
Its outputs take the function and its complement from the inputs present while PC rises, hold them while PC is high (also after the inputs return to 00), and are three-state while PC is low.
In Liberty the slice is an ``ff`` group clocked on PC whose ``next_state`` is the function of the true rails, and Y and Y_N are three-state on ``!PC``.
The Verilog model latches the function in an always block on the PC rise and drives Y and Y_N through ``bufif1`` and ``notif1`` gates enabled by PC.
An opposite datum that arrives while PC is high flips the outputs, because the pull-down tree overpowers the latch pfet, so the four-phase discipline forbids it.
VPWR must reach its level before any PC rises, and no PC may rise above VPWR, because the latch pfets' diffusions on PC would forward-bias into the nwell.

The ROM bits drive one bitline low while WL is high (``bufif1`` of a constant 0) and leave the other bitline undriven.
signoff treats the undriven bitline as a port that carries no signal (``bias = "open"``), because it holds only the drain of the device whose gate is on VGND.

plaq_buf_x2 is the buffer's drawing on n and p strips twice as wide, in the same six sites, so each of its devices is twice as wide as plaq_buf_x1's.

The bitline stage plaq_bitline_x2 is the latch of plaq_buf_x2 with no pull-down tree, and its bitlines BL and BL_N are inout pins.
Its datum is active low: while PC rises, a bit cell pulls one bitline down and the stage latches the other high.
Its description has one pair of rails, D and D_N, which are no pins: each stands for the gate of a bit-cell device (an nfet_01v8 of the ROM bit's size and junctions) that pulls the other bitline, so the datum 1 leaves BL high.
The characteriser, the stand-in and benches/phase_bitline.sp pull each bitline through such a device with a driven gate and never drive a bitline.
In Liberty the rail's constraints stand on the bitline that it pulls with every edge swapped: setup_rising fall_constraint is the latest pull-down, hold_rising rise_constraint the earliest release and hold_rising fall_constraint the whole time that PC is high, because a new pull-down then flips the latch.
The pins' capacitance is that of the stage alone, measured with the latch pfet off.
The Verilog model samples the pulled bitline at the PC rise and drives both bitlines only once it has sampled them, so a simulator never races the stage's own drive against the sample.
signoff logic drives input pins only, so benches/phase_bitline.sp, which reads a column of sixteen extracted ROM bits through the stage, stands in for signoff logic and arcs on the stage (its entry in signoff/plaq.toml gives the reason).

signoff logic judges each slice through its own vectors (signoff/vectors.toml, written by ``python -m plaq.views.vectors``).
A datum arrives while PC is low, PC rises, the inputs return to 00 while PC is high and PC falls.
The data follow a de Bruijn order, so every datum comes to a PC rise after each datum, and the steps with PC low are marked ``?`` and not judged.

Timing arcs
-----------

.. list-table::
   :header-rows: 1

   * - arc
     - Liberty
     - measured from
   * - Z to 1
     - ``three_state_enable`` cell_rise and rise_transition from PC
     - the recovered opposite state, so the rising output starts at 0 V, with the datum arrived 2 ns into a 10 ns wait (a wait as long as the PC ramp, where that is longer)
   * - Z to 0
     - ``three_state_enable`` cell_fall and fall_transition from PC
     - the residual of the old high rail, with the datum at its published setup limit, its rails rising with a 1 ns (20% to 80%) edge
   * - 1 to Z and 0 to Z
     - ``three_state_disable`` from the PC fall, one table for both edges
     - the old high rail, falling with PC, reaching its residual plus 5% of the supply, the residual read one quarter after PC reaches 0 V
   * - setup
     - ``setup_rising`` of every data pin
     - the recovered opposite state at the largest load, published as the larger of the measured limit and zero
   * - hold, falling data
     - ``hold_rising`` fall_constraint
     - the earliest return of the datum rail to 00 that still holds the datum, at 30 fF a rail, judged at mid-hold with one rail at 90% of the supply or above and the other at 10% or below
   * - hold, rising data
     - ``hold_rising`` rise_constraint
     - the whole time that PC is high, from the 50% point of its rise to the 20% point of its fall

Rise events are taken at 50% of the supply and fall events at 20%, with rising slews from 20% to 80% and falling slews from 30% to 10%.
A Z to 0 output starts at the residual of the old high rail, near 38% of the supply at every corner, so it never crosses 50%.
A disable arc's transition is that of the falling PC, which the released rail follows until it floats.
A ROM bit's arc from WL starts from a bitline at the supply on the table's load.
The transistors take a datum up to a few nanoseconds after the PC midpoint, but the Verilog model samples at the PC rise, so a negative setup is published as zero and the datasheet gives the measured limit.
A rail that rises while PC is high flips the slice, so its hold covers the whole high time, and OpenSTA then rejects a slice that feeds one of its own phase or of the phase before.

Stand-in for signoff arcs
-------------------------

``python -m plaq.standin`` stands in for signoff arcs, which cannot re-simulate a cell judged through vectors.
It re-simulates one grid point of every delay, slew and constraint table of the slices and ROM bits at tt and ss (PC 2 ns and 10 fF for delays, PC 2 ns and data 1 ns at 30 fF for setup and hold).
Its testbenches are generated apart from the characteriser, and every datum is taken after every opposite datum, so each figure is that of the slowest side state.
A figure must lie within 5% or 2 ps of the stand-in, whichever is larger.
The measured setup is compared with the characterisation, and the published setup must be the larger of that and zero.
The hold rise_constraint and the disable transitions are checked against their formulas.
A hold fall_constraint that the stand-in finds before the PC's 90% point is judged at that point, which the Liberty file publishes in its place.
The command writes reports/standin.md and exits 1 when a figure is outside tolerance and not listed under ``plan:standin`` in signoff/pending, or when such a row lists a figure that is within tolerance.

``python -m plaq.charz.recheck`` re-simulates the three_state_enable tables of every slice at the four corners of the table (PC 0.1 and 10 ns, 1 and 30 fF) and at PC 2 ns and 3 fF, at tt, ss and ff.
It runs the characteriser's own enable stimulus (plaq/charz/jobs.py) on the extracted netlists and on every side state, with a largest time step half the characteriser's, and its Z to 0 runs bring the data at the published setups of the same Liberty file.
Each entry of cell_rise, rise_transition, cell_fall and fall_transition must lie within 5% or 2 ps of the slowest side state.
The command writes reports/enable_recheck.md and exits 1 when an entry is outside tolerance and not listed under ``plan:recheck`` in signoff/pending, or when such a row lists an entry that is within tolerance.
``make proofs`` runs it against the committed Liberty files after the stand-in; its ngspice jobs took 827 s, 417 s of wall time under ``taskset -c 0,1`` (reports/ci_times.md).

Phase timing
------------

OpenSTA reads a three_state_disable arc's cell_rise table for the 0 to Z edge and its cell_fall table for the 1 to Z edge, and it times 0 to Z as a rising arrival and 1 to Z as a falling one (an OpenSTA run on tests/cases/sta/disable_edges.lib).
A logic slice's disable arc is measured on the old high rail (1 to Z) and a ROM bit's on the bitline that it pulled low (0 to Z), so each arc carries that edge's tables alone.
A 0 to Z table on a slice would make OpenSTA time a rising arrival at every PC fall, and the next slice's hold would then fail on a rail that does not rise.
``python -m plaq.sta`` times a four-phase chain and two faulty links (sta/phases.tcl) at tt and ss, checks that each disable measurement stands in the table that OpenSTA reads for its edge, and writes reports/phase_timing.md.
Each PC is a clock of 40 ns whose rise is taken at its 50% point and whose fall 23 ns later at its 20% point, with transitions of 6 ns rising and 2 ns falling.

The ROM path (sta/rom.v: the address register, predecoder and decoder, two plaq_buf_x2 wordline drivers on pc3, a plaq_rombit0 and a plaq_rombit1 on one bitline pair and a plaq_bitline_x2 on pc0) must pass, and the same netlist with the stage on pc3 must fail hold.
A slice on pc1 that reads the stage's bitlines fails hold, because every load of a bitline sees a bit cell's 0 to Z release as a rising arrival, and the case is reported apart from the verdict (plan:sta:rom_reader in signoff/pending).

Four-phase chain
----------------

``python -m plaq.chain`` simulates plaq_buf_x1 on pc0, plaq_and2_x1 on pc1, plaq_xor2_x1 on pc2 and plaq_buf_x1 on pc3 twice from one stimulus, as the Verilog models in iverilog and as the extracted netlists in ngspice, at T = 40 ns over 32 cycles of seeded random data.
The inputs of each stage rise while its PC is low and return to 00 while it is high.
In the middle of every hold both simulations must give the function of the inputs, with one rail at 90% of the supply or above and the other at 10% or below, and any disagreement or undecided level fails.
A second run brings the first datum 2 ns after the PC midpoint, inside the measured setup.
The extracted slice takes it and the model, which samples at the PC rise, does not, as the published setup of zero says.
reports/four_phase_chain.md gives the run.
Icarus Verilog does not run the models' ``$setup`` and ``$hold`` checks, so a late datum raises no violation in that simulation.

Four-phase benches
------------------

Each logic slice has a bench of its own under signoff spec (benches/phase_buf.sp, phase_and2.sp and phase_xor2.sp), which ``python -m plaq.phase`` writes from the slice's pairs and function.
The slice sits on one power clock of T = 40 ns with 3 fF on each output rail, and its dual-rail inputs follow the clock a quarter ahead and return to 00, as in benches/residual.sp.
The data run through a de Bruijn sequence, so every datum reaches a PC rise after every datum exactly once (4 transitions of the buffer, 16 of a two-input slice) after one settling cycle.
signoff runs each bench on the netlists of ``signoff extract`` at tt, ss and ff, and the AND2 also in 30 mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 14 50 12

   * - figure
     - measured
     - unit
   * - errors
     - rails on the wrong side of vdd/2 for their datum at the middle of hold, two a pair at most in a cycle
     - count
   * - high_min
     - lowest high rail at the middle of hold
     - share of vdd
   * - low_max
     - highest low rail at the middle of hold
     - share of vdd
   * - residual_max
     - highest rail that the previous datum left high, taken as PC reaches 10% of vdd in its next rise
     - share of vdd
   * - energy_fj
     - mean over the judged cycles of the integral of v(PC) i(PC) over a whole cycle
     - fJ
   * - energy_toggle_fj, energy_repeat_fj
     - the same mean over the cycles whose output changed, and over those whose output repeated (no spec row)
     - fJ

A bench exits 1 when the transient stops short, a probed waveform is missing, or any cycle leaves a figure uncomputed, so a broken deck never prints a figure.
The residual is the lower of the two readings of the buffer's residual, because the bench takes it 6 ns later in wait than benches/residual.sp does.
tests/test_phase.py checks each kind of figure once against a second method at tt: residual_max against reports/residual.md within 10%, the net charge of a toggling cycle against the charge left on the new high rail (its extracted capacitance and load times the residual it keeps), errors against a copy of the bench with one datum forced wrong, and the hold levels against the rails that a conducting pfet and nfet give with no DC load.
reports/spec.md gives signoff's table of every row, and ``python -m plaq.spec_report`` also copies signoff's values into reports/spec_values.csv.
``python -m plaq.phase --report reports/phase_energy.md`` runs the three benches outside signoff at tt, ss and ff and writes every figure, the toggle and repeat energies among them.

Datasheets
----------

``python -m plaq.views.datasheet`` writes one page a cell, cells/CELL/CELL.md, and a picture of its layout, cells/CELL/CELL.svg, drawn by gdstk from the built GDS.
A page gives the function of the true rails, the ports, the layout, the four-phase timing, the figures of every corner, the area beside the kit's function-plus-complement pair and the imbalance of every pair, and names the file that each figure was read from.
The figures come from the committed Liberty files, reports/spec_values.csv, reports/phase_energy.md and reports/balance.md, and the measured setup from build/charz/CORNER.json, because the Liberty file publishes the larger of it and zero.
A missing or garbled source stops the writer before it writes any page.
``make library`` writes the pages into build/datasheets, ``make commit-models`` copies them beside the cells, and signoff's check ``rebuilt`` compares them.

Characterisation
----------------

``python -m plaq.charz`` characterises the netlists that ``signoff extract`` writes, at tt, ss and ff, with a pool of ngspice sessions (one a core, one thread a session).
Delay and slew tables are indexed by the PC transition (0.1 to 10 ns) and the output load (1 to 30 fF).
Constraint tables are indexed by the PC transition and the data transition.

A side state is a datum and the previous datum, which gave the other output, so that the rising output starts from 0 V and the falling one from its residual.
A setup or hold of a rail is set only by the side states whose datum needs that rail, which the cell's description reads from its CDL: a rail is needed when, without it, the falling output has no path through the tree to VGND.
The other side states set no constraint on that rail and are listed under ``not_needed`` in the method of the table (in plaq_and2_x1, rail A at A = 1 and B = 0).
Every side state of a delay, transition, energy or release table is simulated at every point of the table, and each entry is that of the slowest side state at its point for its own figure (for rise_power, the one with the most energy), because the slowest state changes across a table.
A delay, a transition, an energy and a release may therefore come from different side states, as may two entries of one table, and build/charz/CORNER.json names the side state behind every entry.

The worst side state of a constraint changes across its table, so every needed side state of a constraint is searched at both corner points of the table (PC 0.1 ns and data 0.1 ns, PC 10 ns and data 5 ns).
The table is searched at its other points on the side state that is most restrictive at either corner point (of states that tie there, the first).
Then, at each of those points, every other needed side state runs once with its data at the published value of its rail, and a state that loses the datum there is searched at that point.
Each entry is therefore the most restrictive value of every needed side state, at the cost of one transient a point for the states that hold, and CORNER.json names the side state behind each entry.

A constraint search brackets the limit between the restrictive end of its window, where the datum must hold, and the permissive end.
A side state that still holds at the permissive end publishes that end, which is safe, and the table's notes name it.
One that fails at the restrictive end has no limit inside the window, so the characteriser stops with the cell, pin, corner and side state.
A rail whose absence leaves the datum latched sets no setup.

Every evaluation starts from the state that the previous datum leaves: the old high rail at its residual and the internal nodes of the tree as that datum's evaluation and release left them.
The previous datum's rails fall with the previous phase to the buffer's residual, and PC takes the table's ramp on both edges of the previous cycle.
A constraint or enable transient therefore runs the previous datum as a preamble, with its data arriving 2 ns into a 4 ns wait and a hold of the PC ramp or 5 ns, whichever is longer, and then the quarters that decide its figures: for a constraint, the whole wait in which the new datum arrives, the PC rise and half the hold, where the outputs are read, and for an enable run the whole cycle of the new datum.
The preamble's PC edges keep the table's ramp, because the old high rail's residual is set where it stops following the falling PC.

The searches at the two corner points run over the whole window, to a resolution of 10 ps or 1% of the PC ramp.
A search at any other point starts from a window around the side state's limit at the neighbouring point (the previous PC transition at the same data transition, or along the first column the previous data transition).
Where the row holds a point before the neighbour, the seed is extrapolated along the PC ramp by the slope of that side state between the two, and the window spans half the extrapolated change on each side.
Elsewhere it is extrapolated along the sum of the PC ramp and the data ramp by the slope between the two corner points, and the window spans the extrapolated change on each side (a quarter of the change in the ramps at least, or half of it where a corner point gave no slope).
A window that does not bracket the limit widens toward the side where it failed to, doubling each time, and only the ends of the whole window publish an end or stop the characteriser, as above.
A seeded search ends within 2% of its value and never finer than 2 ps, inside the stand-in's tolerance of 5% or 2 ps, and the published value is the passing end of the last bracket, on the safe side of the limit.
A side state that loses the datum at a published value is searched from that value, which is already known to fail.
The characteriser prints how many seeded searches had to widen their first window.

The step limits stay at 0.1 ns for constraint searches and 0.05 ns for the runs of the PC charge and the capacitances, because no looser limit held every figure of a trial within 1% or 1 ps (5% or 2 ps for constraints).
On plaq_xor2_x1 at tt, 0.2 ns moved no constraint and no rising enable figure, but 0.4 ns moved the A_N hold at PC 0.1 ns and data 0.1 ns by 10 ps, and the falling outputs of the enable_fall runs moved by up to 32 ps at 0.1 ns.
At ff, 0.2 ns moved the A_N hold of plaq_xor2_x1 at PC 0.1 ns and data 1 ns by 77 ps (10%, on the unsafe side) and the rise delay of plaq_buf_x1 at PC 10 ns and 1 fF by 16 ps (2%).
An enable run's largest step follows the PC ramp: a twenty-fifth of it and no more than 50 ps in a Z to 1 run, whose rising output follows PC, and a fiftieth and no more than 20 ps in a Z to 0 run, whose old high rail falls in about 0.1 ns on 1 fF at every PC transition.
A twenty-fifth of the ramp stopped ngspice with a time step too small in a Z to 0 run at PC 0.1 ns.
Every entry of the delay, transition and energy tables of the slices' enable arcs at tt, ss and ff, taken with every side state, the preamble and these steps, lies within 5% or 2 ps of a trial with the whole first cycle and a hundredth of the ramp in both runs under the same caps (all but three within 2% or 1 ps), and in a trial at PC 0.1 ns with 1 and 30 fF, PC 10 ns with 1 fF and PC 2 ns with 3 fF, at tt and ff, the slowest state's delay and transition lay within 2% or 1 ps of runs with a four-hundredth of the ramp and no more than 2.5 ps.
A ROM bit's runs take a hundredth of the ramp, because its bitline on 1 fF falls in about 10 ps.

The permissive end of a hold is the PC's 90% point, the end of its rise (0.4 of the full ramp after the PC midpoint, 6.67 ns at a 10 ns PC transition).
A datum that returns before that point leaves the latch to resolve with no tree conducting, from the charge that the datum and the one before it left on the internal nodes.
A nominal run then decides by the small asymmetries of the layout, and mismatch decides against it.
In 30 samples of the kit's ss_mm section in one session (seed 20261221, plaq_xor2_x1 at A = 0 and B = 0 after A = 1 and B = 0, PC 10 ns, data 1 ns, 30 fF a rail), A_N returning at the hold published before this rule (-18.58 ns) lost the datum in 18 samples, returning at the PC midpoint in 16, and returning at the 90% point in none.
tests/test_hold_floor.py runs the last case against the committed ss Liberty file.
A correct four-phase chain keeps its inputs about 9 ns past that point, so it still meets every hold.

Each corner runs one deck a cell and job kind, so that a transient simulates only the lanes that its job measures.
A constraint's screening deck runs the needed side states in batches of at most eight lanes, and its table deck has a lane for each side state chosen at the screening points.
The one transient of the other side states at a constraint's table point runs on the screening deck.
A cell's enable deck runs its side states in batches of at most eight lanes at every point of the enable tables.

The decks include only the kit's continuous FET models of the corner, read at run time from the corner's section of libs.tech/combined/sky130.lib.spice: the switch parameters that the section sets first, its FET, resistor and capacitor parameter files, models_global.spice and models_fet.spice.
The whole section also loads the BJT, diode, resistor, capacitor and legacy discrete models, and a load of it takes about 20 times as long.
tests/test_models.py runs one job of each kind at tt, ss and ff with both includes and requires the same figures within 1e-6, and a netlist that names a device outside the narrow include (sky130_fd_pr__diode_pw2nd_05v5) stops the characteriser with an error that names it.
The stand-in and the chain bench include the models in the same way, and mismatch runs and the benches under signoff keep the whole section.
The pool starts the screening and the long constraint searches first, and a session keeps its deck while that deck has work of the same rank, because each load of the models takes several seconds.

The rise_power of an output is the energy that PC gives, less what it takes back, from the start of the wait in which that output rises from the opposite datum until PC is back at 0 V, its load included.
The characteriser gives the last falling edge of PC the table's transition between 10% and 30% of the supply, a ramp three times as long as the rise, and the integral runs to the end of that ramp.
An integral that stopped at the end of the 40 ns cycle missed the energy that PC takes back in the rest of the fall, 3.13 fJ at tt, 6 ns and 3 fF, which was the gap to the residual bench.
The energy_toggle of benches/residual.sp and the energy_fj of the four-phase benches are whole 40 ns cycles in a run of data with 10 ns ramps on both edges, so PC is at 0 V at both ends of each cycle.
Every figure counts the charge that PC drives through the latch pfet and the input nfet into VGND while it rises, and the charge left on the old high rail at its residual, which goes to VGND in the next wait.
An input rail at the residual draws no charge from PC in plaq_buf_x1, because the nfet that it gates ties a rail that is already at 0 V.

Input-pin capacitance is the charge over the swing with PC held low.
The capacitance of a three-state output comes from an AC analysis at the held state with the latch pfet off, because a charge over the full swing with PC low is mostly current into PC through that pfet.
The PC pin's capacitance is the charge of one unloaded rising edge at the worst side state, at a PC transition of 2 ns, with the datum arrived 2 ns into the wait, divided by the swing.
The ROM bits' pins are measured with WL low.

``python -m plaq.views.liberty`` writes lib/plaq_CORNER.lib from the characterisation, and ``python -m plaq.views.verilog`` writes cells/CELL/CELL.v from the tt Liberty file.
A specify delay is the table entry at the PC transition of the four-phase clock at T = 40 ns (6 ns) and 10 fF, and a setup or hold the entry at a PC transition of 2 ns and a data transition of 1 ns.
A negative release time is written into the Verilog model as zero.

ROM bitline stage
-----------------

The bitline pair of each column is evaluated on phase 0 of the next cycle by a bitline stage of its own, not by a plaq_buf_x2 with its inputs on VGND.
Its views have BL and BL_N as bidirectional pins that are sampled at the PC rise, so its function and that of the ROM slice can be stated in them, and its setup and hold are characterised on BL and BL_N.
A wordline that discharges its bitline too late for the PC rise then fails timing.

Routed block
------------

The block (block/plaq_block.v) is a four-phase datapath of fourteen slices and a two-word ROM column, and it holds every row cell.
OpenROAD places it on rows of plaq_slice that start and end with plaq_end, with taps at the deck's latch-up reach, and fills every gap with plaq_fill_1 and plaq_fill_2.
The phase band, the strap vias and four met4 spines are special wiring of the nets pc0 to pc3, drawn through odb from the rule table's values.
The router asks for one access point a pin, and block/access.py rejects the block if any mcon on a slice pin misses a li1 crossing of rows 1 to 8.
The ROM column's bitlines are read by the A and A_N inputs of a slice on the next phase and are not precharged, so the column is there for routing and LVS and does not read a word.

The router treats the two nets of a pair as unrelated, and their wiring capacitances lie 0.8% to 27.6% apart (reports/routed_block.md) against the 2% that plaq-balance holds the slices to.
Routing each pair as matched parallel wires, and judging the extracted block with plaq-balance, are not built yet and stand in signoff/pending (plan:review:19).
