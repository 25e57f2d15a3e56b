Views and their measurement rules
=================================

The layout, the CDL schematic and the LEF abstract of each slice are built now.
The routed block is built. The Verilog and Liberty views and the ROM slice are not built yet, and each stands in signoff/pending.
The rules below are part of their description, so that they are built to them.

Register model
--------------

Each logic slice is a dual-rail register clocked by its own PC.
Its outputs take the function and its complement from the inputs present while PC rises, hold them while PC is high (also after the inputs return to 00), and are three-state while PC is low.
The Verilog model is an always block on the PC edges with three-state outputs, and the Liberty model is an ff or statetable group with both outputs three-state while PC is low.

Characterisation
----------------

Delays, slews and energies are measured on the netlist that ``signoff extract`` writes, at tt, ss and ff, indexed by the PC transition (0.1 to 10 ns) and the output load.

Clock-to-output delay starts every evaluation from both outputs at 0 V.

Setup and hold of the data pins against the PC rise must not start from 0 V.
They start from the recovered state of the opposite datum, with the old high rail at its residual and the other rail at 0 V, at the largest output load of the table.
From 0 V even a weak, late pull-down decides the result, so a setup time measured there is too short and ignores the load, and a block could meet timing while latching stale data whenever its data toggles.

Input-pin capacitance is measured with PC held low.
The PC pin's capacitance is the charge of one unloaded rising edge at the worst side state, divided by the swing.

ROM bitline stage
-----------------

The bitline pair of each column is evaluated on phase 0 of the next cycle by a bitline stage of its own, not by a plaq_buf_x2 with its inputs on VGND.
Its views have BL and BL_N as bidirectional pins that are sampled at the PC rise, so its function and that of the ROM slice can be stated in them, and its setup and hold are characterised on BL and BL_N.
A wordline that discharges its bitline too late for the PC rise then fails timing.

Routed block
------------

The block (block/plaq_block.v) is a four-phase datapath of fourteen slices and a two-word ROM column, and it holds every row cell.
OpenROAD places it on rows of plaq_slice with taps at the deck's latch-up reach and fills every gap with plaq_fill_1 and plaq_fill_2.
The phase band, the strap vias and four met4 spines are special wiring of the nets pc0 to pc3, drawn through odb from the rule table's values.
The router asks for one access point a pin, and block/access.py rejects the block if any mcon on a slice pin misses a li1 crossing of rows 1 to 8.
The ROM column's bitlines are read by the A and A_N inputs of a slice on the next phase and are not precharged, so the column is there for routing and LVS and does not read a word.

Each complementary pair (Y and Y_N of every slice) is routed as matched parallel wires on the same layers.
plaq-balance runs on the extracted routed block against the same limit as on the slices, 2% of the larger of the two net capacitances.
