# ROM slice

plaq_rom16 holds 16 words of 4 bits, programmed with the PRESENT S-box (C 5 6 B 9 0 A D 3 E F 8 4 7 1 2), and is tiled from the core cells by `python -m plaq.rom` (the console script `plaq-rom`) with no routing tool. Its CDL (cells/plaq_rom16/plaq_rom16.cdl) is written from the table by the same module, never from the layout. These figures come from the tree of the commit that added the slice.

## Floorplan

The slice's LEF is 39.10 by 103.36 um (4041.4 um2), and signoff's figure plaq_rom16.area_um2 is 4069.9 um2, because the layout's bounding box reaches 0.365 um past the LEF's bottom and top edges. It has 19 rows of the 5.44 um slice height with odd rows flipped, and every row starts and ends with plaq_end.

| row | contents |
|---|---|
| 0 | four plaq_bitline_x2 on pc0, one under each column, with a spacer and a plaq_tap |
| 1 to 16 | word 0 to 15: the plaq_and2_x1 wordline decoder on pc2, a plaq_tap, the plaq_buf_x2 driver on pc3, then each column's data bit (plaq_rombit1 where the word's bit is 1) beside a dummy plaq_rombit0 |
| 17 | the low predecoder (four plaq_and2_x1 on pc1, on A1 and A0) and the address register (four plaq_buf_x1 on pc0) |
| 18 | the high predecoder (four plaq_and2_x1 on pc1, on A3 and A2) |

The true wordline runs on met1 at 2.21 um over the row and the false one at 2.89 um over the same length, so the false wordline carries a replica of the true one's wire. The false wordline drives the four dummy plaq_rombit0 of its row, whose bitlines are tied to VGND, so it carries four gates of the bit device's size with drain and source on VGND. The bitline pairs run upright on met3 over their columns with a grounded met3 shield on each side of every pair. The predecode bus and the phase spines run on met4. A plaq_tap in every row keeps each diffusion within the deck's latch-up reach, and the wells are tied in every row, so VPB and VNB are no ports of the slice.

## Sign-off

`signoff run signoff/plaq.toml` judges the slice as a cell of its own (row = false): drc, lvs (608 devices and 22 ports), pex, lef, original and rebuilt (its CDL, LEF and Verilog model) pass. signoff logic over each word once, each after the word before it, passed at tt, ss and ff against the Verilog model, which plaq.views.verilog writes from the table, but it took about 110 s of ngspice a corner, and with the clean rerun of the logic fault it took the signoff step of a 2-core CI run to 827 s. benches/rom_read.sp, which reads the same words through the extracted slice, therefore stands in for logic on the slice, and its spec row rom_errors finds no wrong bit at tt, ss and ff. Reading every word after every word through the transistors would take about 25 minutes a corner on one core, so it is a study outside CI.

## Area beside static CMOS

`python -m plaq.rom_area` synthesises the same table with Yosys to sky130_fd_sc_hd (single-rail static CMOS, tt library, the kit's power-gating cells left out) and prints the command with each area. It is a reference only, since the kit's cells hide no data.

| design | area (um2) | ratio to the table alone |
|---|---|---|
| plaq_rom16 (signoff's area) | 4069.9 | 37.8 |
| the table in sky130_fd_sc_hd | 107.6 | 1.0 |
| the table between an address register and an output register (8 dfxtp_1) | 267.8 | 2.5 |

## Reads and charge

benches/rom_read.sp (written by `python -m plaq.rom_bench`) reads every word once through the extracted slice at T = 40 ns, and signoff's spec row rom_errors finds no wrong bit at tt, ss and ff. `python -m plaq.rom_bench --study` reads all 256 successive address pairs at tt and writes reports/rom_charge.md with the charge a read, its NED and NSD and its correlation with the Hamming distance of successive outputs and with address repetition.

## Not judged yet

plaq-grid, plaq-pins, plaq-abutment, plaq-wells and plaq-balance do not judge the slice yet (plaq-grid stops with exit 2 on it, since it has no prBoundary), and a sum of its extracted wiring capacitance puts its wordline pairs about 9.5% apart, the decoder's select pair about 41% and some predecode and address pairs 12 to 19%, against the 2% limit.
