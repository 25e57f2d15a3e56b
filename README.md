# PLAQ

PLAQ is a library of dual-rail 2N-2N2P charge-recovery slices for SKY130 (sky130A, devices from sky130_fd_pr) and the Python kit that draws, abstracts and checks them. Every slice is 16 tracks (5.44 um) high on the site `plaq_slice` (0.46 um), tiles by abutment, and carries a PC stub across a band of four met2 power-clock tracks, so one layout serves every phase.

## Cells

| cell | function | size (um) | datasheet |
|---|---|---|---|
| plaq_buf_x1 | buffer slice, Y = A | 2.76 by 5.44 | [plaq_buf_x1.md](cells/plaq_buf_x1/plaq_buf_x1.md) |
| plaq_and2_x1 | AND2 slice, Y = A & B | 4.14 by 5.44 | [plaq_and2_x1.md](cells/plaq_and2_x1/plaq_and2_x1.md) |
| plaq_or2_x1 | OR2 slice, Y = A \| B, the AND2 drawing with every rail swapped | 4.14 by 5.44 | [plaq_or2_x1.md](cells/plaq_or2_x1/plaq_or2_x1.md) |
| plaq_xor2_x1 | XOR2 slice, Y = A ^ B | 5.52 by 5.44 | [plaq_xor2_x1.md](cells/plaq_xor2_x1/plaq_xor2_x1.md) |
| plaq_mux2_x1 | MUX2 slice, Y = S ? A1 : A0, the XOR2 network with its shared nodes grounded by S and S_N | 5.52 by 5.44 | [plaq_mux2_x1.md](cells/plaq_mux2_x1/plaq_mux2_x1.md) |
| plaq_buf_x2 | buffer slice of twice the drive, Y = A, the wordline driver of the ROM slice | 2.76 by 5.44 | [plaq_buf_x2.md](cells/plaq_buf_x2/plaq_buf_x2.md) |
| plaq_bitline_x2 | bitline stage of a ROM column, the latch of plaq_buf_x2 with no tree, on inout BL and BL_N | 2.76 by 5.44 | [plaq_bitline_x2.md](cells/plaq_bitline_x2/plaq_bitline_x2.md) |
| plaq_rombit0 | ROM bit, WL pulls BL low | 1.84 by 5.44 | [plaq_rombit0.md](cells/plaq_rombit0/plaq_rombit0.md) |
| plaq_rombit1 | ROM bit, WL pulls BL_N low | 1.84 by 5.44 | [plaq_rombit1.md](cells/plaq_rombit1/plaq_rombit1.md) |
| plaq_tap | well tap | 0.92 by 5.44 | [plaq_tap.md](cells/plaq_tap/plaq_tap.md) |
| plaq_end | row end, a well tap with nothing past its side edges | 0.92 by 5.44 | [plaq_end.md](cells/plaq_end/plaq_end.md) |
| plaq_fill_1 | fill of one site | 0.46 by 5.44 | [plaq_fill_1.md](cells/plaq_fill_1/plaq_fill_1.md) |
| plaq_fill_2 | fill of two sites | 0.92 by 5.44 | [plaq_fill_2.md](cells/plaq_fill_2/plaq_fill_2.md) |

Each datasheet and its layout picture (cells/CELL/CELL.md and CELL.svg) are written by `build/venv/bin/python -m plaq.views.datasheet` from the cell's description, the committed Liberty files and abstracts, the measured setup in build/charz, the layout in build/gds, and reports/spec_values.csv, phase_energy.md and balance.md.

## Commands

On a fresh machine these two commands do all the set-up:

| command | what it does |
|---|---|
| `make library` | makes a virtual environment in build/venv, installs the kit with its pinned packages, draws every cell into build/gds, writes the abstracts into build/lef, extracts every cell into build/extracted with `signoff extract`, characterises the extracted netlists at tt, ss and ff into build/charz, writes the Liberty files, the Verilog models and the slices' vectors from them into build/lib, build/verilog and build/vectors, writes the datasheets into build/datasheets, and places and routes the block into build/block |
| `make check` | runs pytest, then the kit's QA commands on the library (plaq-grid, plaq-pins, plaq-abutment, plaq-wells, plaq-balance and signoff's DRC on the arrays that plaq-abutment and plaq-wells write), then the stand-in for signoff arcs, the re-simulation of the enable tables, the four-phase chain bench and phase timing in OpenSTA (`python -m plaq.standin`, `plaq.charz.recheck`, `plaq.chain`, `plaq.sta`, with their reports under build/reports), then the whole `signoff run signoff/plaq.toml`, then prints the open items of signoff/pending |

Each logic slice has a four-phase bench under signoff spec (benches/phase_buf.sp, phase_and2.sp, phase_or2.sp, phase_xor2.sp, phase_mux2.sp, phase_buf2.sp and phase_bitline.sp, written by `build/venv/bin/python -m plaq.phase` from the slices' descriptions). `signoff sim signoff/plaq.toml phase_and2 --corner ss` runs one while designing, and `build/venv/bin/python -m plaq.spec_report` rewrites reports/spec.md and reports/spec_values.csv from the table and the values of the last `signoff run`. `build/venv/bin/python -m plaq.phase --report reports/phase_energy.md` runs the seven benches at tt, ss and ff outside signoff and writes their figures, among them the mean energy of a cycle whose output toggles and of one whose output repeats. The bitline stage's bench reads a column of sixteen extracted ROM bits on a met3 bitline pair with its shields, and it stands in for signoff logic and arcs on plaq_bitline_x2, because signoff logic drives input pins only and the stage's datum arrives on its inout bitlines.

The benches of the buffer slice (the residual of the old high rail at tt, ss and ff, and setup measured from that residual) are run by `build/venv/bin/python -m plaq.benches residual setup`, which rewrites reports/residual.md. pytest runs the residual bench at tt.

The ROM slice plaq_rom16 holds the PRESENT S-box in 16 words of 4 bits. `build/venv/bin/plaq-rom --gds GDS --lef LEF --cdl CDL` tiles it from the cells (any table of sixteen words with `--table`), and `make library` writes it into build/rom. Its floorplan, sign-off and area are in reports/rom.md, and `build/venv/bin/python -m plaq.rom_area` gives the area of the same table synthesised by Yosys to sky130_fd_sc_hd. benches/rom_read.sp, written by `build/venv/bin/python -m plaq.rom_bench`, reads every word once for the spec row rom_errors, and `build/venv/bin/python -m plaq.rom_bench --study --report reports/rom_charge.md` reads all 256 successive address pairs at tt and reports the charge a read and its correlations.

The routed block (block/plaq_block.v) is placed and routed by block/flow.tcl in OpenROAD and merged with the cells' GDS by block/merge.py. `build/venv/bin/python block/report.py` extracts it with Magic and rewrites reports/routed_block.md.

`make` redoes only the stages whose inputs changed in content. Each stage writes into build/stage and copies over only the files that differ, so a change to a Liberty or Verilog writer rewrites the views alone, a change to a QA command redraws nothing, and a generator change that leaves a cell's extraction as it was characterises nothing again. A changed extraction of one cell characterises that cell alone (`python -m plaq.update merge` puts it into build/charz/CORNER.json), and a change to the characteriser, the buffer or anything the cells share characterises all of them.

`make lef` copies the rebuilt abstracts over the committed ones in lef/ after a generator change, and `make commit-models` copies the rebuilt Liberty files, Verilog models and vectors over lib/, cells/CELL/CELL.v and signoff/vectors.toml, then writes the datasheets again from the new Liberty files and copies them over cells/CELL/CELL.md and CELL.svg. The committed views must equal the rebuilt ones, and signoff's check `rebuilt` compares them.

The kit's QA commands (`plaq-grid`, `plaq-pins`, `plaq-abutment`, `plaq-wells`, `plaq-balance`) are described in doc/qa.rst, and `build/venv/bin/python -m plaq.qa.core_report` runs them over the library beside signoff's DRC and rewrites reports/core_qa.md. `build/venv/bin/plaq-balance --report reports/balance.md && build/venv/bin/python -m plaq.qa.balance_magic --cells plaq_buf_x1 plaq_and2_x1 plaq_or2_x1 plaq_xor2_x1 plaq_mux2_x1 plaq_buf_x2 plaq_bitline_x2 --report reports/balance.md` rewrites reports/balance.md. `plaq-tile` abuts slices into rows and writes the array with its phase band.

`build/venv/bin/python -m plaq.charz.recheck` re-simulates the enable tables of every slice at the four corners of the table and at PC 2 ns and 3 fF, at tt, ss and ff, on every side state with half the characteriser's time step, against the committed Liberty files, and rewrites reports/enable_recheck.md.

`build/venv/bin/python -m plaq.views.check` compares one delay, one setup and one output capacitance of the tt models with a second simulation (benches/models_check.sp), and the energy of one arc with the residual bench, and rewrites reports/models_check.md.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off of every cell: DRC (the kit's KLayout deck and Magic's full rules), abutment, LVS, parasitic extraction, LEF, originality, models and the routed block. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending |
| OpenROAD | places and routes the block |
| Magic, Netgen, KLayout, ngspice | run by `signoff` and by the benches |
| Python 3.11 | the kit, with laygo2, gdstk, klayout, numpy, liberty-parser and pytest from PyPI, pinned in pyproject.toml. laygo2 imports PyYAML and matplotlib without declaring them, and liberty-parser declares lark and sympy without a version, so those are pinned too |

The kit's models and decks are read in place from `$PDK_ROOT` (sky130A).

## Layout

The generators build each cell in a laygo2 design: the placement grid is the site, the li1 tracks, the met1 tracks and the phase band are laygo2 grids, and the nfet_01v8 and pfet_01v8 diffusion strips and the tap are laygo2 templates placed into the design. laygo2 falls short in two places, where gdstk does the work: merging the rectangles of each layer (and closing npc gaps below the npc spacing) and writing the GDS.

| path | contents |
|---|---|
| plaq/rules.py | the slice rule table, with nwell.1, nwell.2a, m1.2, LU.2, LU.3 and the templayers of nwell.4, LU.2 and LU.3 read from the kit's decks (`plaq-rules` prints it) |
| plaq/tech.py | the laygo2 technology: layers, grids and the diffusion strip template |
| plaq/layout.py, plaq/cells/ | the slice template and one generator a cell |
| plaq/lef.py | abstracts written from the built layout |
| cells/CELL/ | the hand-written CDL of each cell, its generated Verilog model, datasheet and layout picture |
| plaq/standin.py, plaq/chain.py, plaq/sta.py, sta/ | the stand-in for signoff arcs, the four-phase chain bench and phase timing in OpenSTA |
| plaq/tiler.py, plaq/qa/ | the tiler and the QA commands with their common verdict format |
| plaq/charz/, plaq/views/ | the characteriser and the writers of the Liberty files, Verilog models, vectors and datasheets |
| plaq/models.py, plaq/cpus.py | the kit's FET models of a corner for the project's own decks, and the CPU count that sizes every pool |
| plaq/liberty.py | every reading of a Liberty file, through liberty-parser |
| plaq/update.py | the Makefile's helper that copies build files only where their content changed, writes the cell descriptions it tracks, and merges a partial characterisation |
| plaq/phase.py, plaq/spec_report.py | the writer of the four-phase benches and the report of signoff's spec table |
| lib/ | the committed Liberty files, plaq_tt.lib, plaq_ss.lib and plaq_ff.lib |
| block/ | the routed block's netlist, its OpenROAD flow, the KLayout merge and the report |
| lef/ | committed abstracts and the site |
| rules/ | plaq_slice.toml |
| signoff/ | plaq.toml, plaq.limits.toml, arrays.toml and wells.toml (the QA arrays under the kit's DRC) and the open items in pending |
| doc/ | the reference manual: slice_rules.rst, views.rst, qa.rst and design_review.rst |
| benches/, plaq/benches.py | ngspice testbenches of the project and their runner |
| reports/ | short results, each naming the run that made it |
