QA commands
===========

Each QA command judges built slices against the rule table ``rules/plaq_slice.toml``, prints a short table and writes a JSON verdict.

Verdicts
--------

Every command exits with 0 when its target passes, 1 when it has findings and 2 when it could not judge its target.
A missing or unreadable GDS, a GDS without one top cell, a missing layer, an unparsed rule table and a rule table that names a kit that is not under ``$PDK_ROOT`` (such as nokit) give exit 2 and never a pass.
The verdict is written as JSON (by default build/qa/COMMAND.json).

.. list-table::
   :header-rows: 1

   * - field
     - contents
   * - check
     - the command's name
   * - verdict
     - pass, fail or error
   * - target
     - the files judged
   * - rules
     - every rule value used, with its source
   * - findings
     - rule, cell, layer, box (x0, y0, x1, y1 in nm) and message of each finding
   * - counts
     - what was judged, such as pins, wires and junctions
   * - notes
     - what was left out and why
   * - error
     - the reason, when the verdict is error

Hierarchy
---------

A slice may hold child cells at any depth, each placed in any of the eight orientations.
The tiler and every QA command read drawn shapes and pin shapes through the whole hierarchy, each in its placement, and merge them, so a shape drawn in overlapping pieces or spread over several cells is judged as one shape.
The ports of a slice are the labels of its top cell, and its outline is the prBoundary of its top cell, since signoff reads every port label from the top cell.
A label in a child cell names no port, so where its text labels no port of the top cell, plaq-grid and plaq-pins report it (``grid.port`` and ``pins.port``) with the child cell that holds it.

A library cell placed in a slice or an array is judged as a placed cell.
Its labels and pin shapes are the pins of that cell, never ports or pins of the parent, and they are not findings, but its drawn shapes count for the tracks, spacings and wells of the parent.
A library cell is a row cell of the library (``plaq.cells``) or a cell of one of the kit's libraries, that is a cell named LIBRARY__NAME that the kit's ``libs.ref/*/lef/LIBRARY.lef`` defines as a macro (such as sky130_fd_sc_hd__nand2_2).
The verdicts of plaq-grid and plaq-pins list the ports read from each top cell under ``counts.ports``.

The cases in ``tests/cases/*/hierarchy.toml`` are copies of the built slices that tests/test_hierarchy.py makes at test time from build/gds.
In every case each row cell moves all its drawn shapes into a child cell named body and keeps its labels and prBoundary on top.
Where a case passes, each command judges its default cells.
Where it fails, the child of one slice is changed and the command judges that slice, except that plaq-wells judges its own arrays, each of which holds plaq_tap and plaq_end.

.. list-table::
   :header-rows: 1

   * - case
     - commands
     - exit code and finding
   * - the child placed upright
     - all five
     - 0
   * - the child mirrored (m90), drawn so that the slice is unchanged
     - all five
     - 0
   * - a child in a child, placed m0 and r180
     - plaq-grid, plaq-pins, plaq-wells
     - 0
   * - every shape of li1, li1 pin, met1 or met1 pin in the child cut into two pieces that overlap by 10 nm
     - all five
     - 0
   * - the label A of plaq_buf_x1 moved into its child
     - plaq-grid, plaq-pins
     - 1, ``grid.port`` or ``pins.port`` naming A and body
   * - the VGND strap of plaq_buf_x1 moved 5 nm to the right in the child
     - plaq-grid
     - 1, ``grid.li1`` at x = 465 nm
   * - the PC stub of plaq_buf_x1 cut at 4985 nm in the child
     - plaq-pins
     - 1, ``pins.pc_stub`` on track pc3
   * - the licon of plaq_tap's N-tap, or of plaq_end's, removed from the child
     - plaq-wells
     - 1, ``LU.3``
   * - the li1 of plaq_buf_x1 nearest its left edge drawn on to 20 nm past it
     - plaq-abutment
     - 1, ``outline``
   * - met1 added on the Y latch strap of plaq_and2_x1 in the child, sized from two extractions to put Y/Y_N 0.25 points past the limit
     - plaq-balance
     - 1, ``balance`` with Y the larger
   * - the label Y of plaq_and2_x1 moved into its child
     - plaq-balance
     - 2, an unlabelled net couples to the band

plaq-balance judges the copies from netlists that ``signoff extract`` writes for them, except in the last case, which signoff refuses because the port label is not in the top cell.

The kit's sky130_fd_sc_hd__macro_sparecell is read in place from the kit's library GDS:

.. code-block:: text

   plaq-grid $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds --cell sky130_fd_sc_hd__macro_sparecell
   plaq-pins sky130_fd_sc_hd__macro_sparecell --layout $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

The ports that both read are its top-level pins VGND, VNB, VPB, VPWR and LO, and the labels A, B, Y and HI of its placed kit cells are neither ports nor findings.
The test expects findings from both commands, but both stop with exit 2, because the kit's cells carry their outline on layer 236/0 and have no prBoundary (235/4).
The case is a listed miss (plan:qa:hd_sparecell in signoff/pending).

Arrays
------

``plaq.tiler`` abuts slices in rows in any order and mirror and stacks the rows, each row above the last and flipped about the rail they share, as the kit's rows are.
It draws the phase band as four met2 stripes a row at the rule table's band centres (measured from the top edge in a flipped row) and drops one 0.15 um via1 from each slice's PC stub onto the stripe of the phase given to that slice.
The PC stub is the merged met1 pin shape under the PC label of the slice's top cell, at the centre x of that shape.
``plaq-tile`` writes such an array as GDS, and the arrays that plaq-abutment builds pass signoff's DRC (``signoff run signoff/arrays.toml --only drc``).

plaq-grid
---------

``plaq-grid`` judges the top cell of each GDS it is given against the track grid of the rule table.
It reads the layout in integer nanometres (database unit 1 nm) and compares every coordinate exactly.

.. code-block:: text

   plaq-grid build/gds/*.gds
   plaq-grid --cells LIST [--cell NAME] [--table TABLE] [--out build/qa/plaq-grid.json]

``--cells`` names a text file with one GDS path a line, relative to the current folder.
``--cell`` judges the cell NAME of each GDS in place of its one top cell, so that a cell can be read from a library's GDS.
Blank lines and lines starting with ``#`` are skipped.

Outline
~~~~~~~

The prBoundary (235/4) must be one rectangle with its lower left corner at (0, 0), a whole number of sites wide (``site.width``, 460 nm) and ``site.height`` (5440 nm) high.
A cell with more than one prBoundary shape is a finding.
A cell with none cannot be judged, because the crossings are placed from its outline.

Signal pins
~~~~~~~~~~~

Every li1 pin shape (67/16) is named by the li1 label (67/5) that lies on it.
A signal pin shape must cover at least one li1 crossing at x = ``li1_x(i)``, y = ``li1_y(j)`` with j in ``pin_rows`` (1 to 8).
A crossing is covered when the whole 170 nm mcon square around it lies inside the merged pin shape, edges included.
A pin from x = 145 to 485 nm over the crossing at x = 230 nm therefore passes, and the same pin starting at x = 150 nm fails.
Pins labelled VGND, VPWR, VPB or VNB are not signal pins and are not judged.
A pin shape with no label, or with the labels of two pins, is a finding.

Tracks
~~~~~~

Every other li1, met1 and met2 shape is judged by its centre line.
Each merged shape is cut into its maximal rectangles, and a rectangle is kept when some of its area belongs to no other maximal rectangle, so the arms of an L or a T are judged one by one and the overlap of two pads is not.
A kept rectangle that is longer than it is wide is a wire, and its centre line must lie exactly on one of the tracks below.

.. list-table::
   :header-rows: 1

   * - layer
     - vertical wires, centre x
     - horizontal wires, centre y
   * - li1
     - a li1 column, 230 + 460 i, or a contact column, 460 + 460 i
     - a li1 row, 170 + 340 j, a contact row, or with the lower edge at 255 or the upper edge at 5185
   * - met1
     - a li1 column or a contact column
     - a met1 track, 170 + 340 k, or a contact row
   * - met2
     - a li1 column
     - a met1 track or a band track (3450, 3910, 4370 or 4830)

The values are those of the committed table, and ``plaq-grid`` takes them from the table in use.
The contact columns lie midway between the li1 columns.
The gates sit on the li1 columns, so every diffusion strip places its source and drain contacts on the contact columns, and the straps from those contacts run there.
A contact row is the centre line of the licon1 cuts on a diffusion strip of the cell, along which met1 joins the contacts of one net.
Below the n strip of the logic slices no li1 row keeps the li1 spacing to the strip's contact pads, so li1 that passes under the strip runs along the edge clearance (``li1_grid.edge_clearance``).
The met1 tracks lie every ``site.track_pitch`` with an offset of half a pitch, on the li1 rows.

The following shapes are not wires and are not judged by centre line:

* squares,
* contact pads, which are rectangles no longer than 340 nm (two cuts) that hold a licon1, mcon or via cut, including the li1 of the diffusion strips,
* the rails, which are the met1 pin shapes labelled VGND and VPWR,
* the PC stub, which is the met1 pin shape labelled PC,
* the li1 pin shapes, which are judged as pins.

A cell with no li1 at all (plaq_fill_1 and plaq_fill_2) is judged for its outline and metal only, and the verdict notes it.

Findings
~~~~~~~~

============================  ==================================================================
rule                          finding
============================  ==================================================================
``grid.outline``              a prBoundary that breaks the outline rule, or more than one
``grid.pin``                  a signal pin shape covers no crossing of the pin rows
``grid.pin_label``            a pin shape with no label or with two
``grid.port``                 a label in a child cell whose text labels no port of the top cell
``grid.li1``                  a li1 wire off its tracks
``grid.met1``                 a met1 wire off its tracks
``grid.met2``                 a met2 wire off its tracks
============================  ==================================================================

The box of a wire finding is the wire's centre line, and its message gives the distance to the nearest track.

Verdict
~~~~~~~

The verdict is written to ``build/qa/plaq-grid.json`` unless ``--out`` names another file.

=============  ===================================================================================
field          content
=============  ===================================================================================
check          ``plaq-grid``
verdict        ``pass``, ``fail`` or ``error``
target         the GDS files judged
rules          the rules applied, with the values of the table in use
findings       one entry per finding: rule, cell, layer, box (x0, y0, x1, y1 in nm) and message
counts         cells, pins and wires judged, and pads and squares skipped
notes          the shapes that were not judged, and why
error          the reason the check could not run, only with ``error``
=============  ===================================================================================

Exit codes
~~~~~~~~~~

====  ==============================================================================================
code  meaning
====  ==============================================================================================
0     every cell passes
1     at least one finding
2     the check could not run: a GDS that is missing or unreadable, or has no single top cell, a
      cell with no prBoundary, li1 labels without li1, a pin label with no pin shape under it, or a
      rule table that cannot be read (an unparsed line, a kit that is not installed)
====  ==============================================================================================

An error is never a pass.

plaq-abutment
-------------

``plaq-abutment`` builds arrays of the row cells with the tiler and judges every junction between two slices by edge analysis, in integer nanometres.

.. code-block:: text

   plaq-abutment [CELL ...] [--gds build/gds] [--table TABLE] [--out build/qa/plaq-abutment.json] [--arrays build/arrays]

The cells default to the row cells of the library.
Each cell is taken with and without a mirror about its vertical centre line, which gives 16 slices for the library.
``plaq_abut_side`` is one row in which every ordered pair of these slices abuts once (a de Bruijn order).
The arrays ``plaq_abut_stack0`` to ``plaq_abut_stack3`` hold three rows, so that every slice sits above every slice across a shared VPWR (rows 0 and 1) and across a shared VGND (rows 1 and 2).
Each column of a stack is evened out with plaq_fill_2 and plaq_fill_1, and a slice with a PC pin takes the phases 0 to 3 in turn.
Every row starts with plaq_end and ends with it mirrored, as the block's rows do.
A plaq_tap is placed at least every LU.2 (or LU.3) reach along each row, so that the arrays pass the latch-up rules.
A tap splits no pair, because it goes in as "previous slice, tap, previous slice".
Every junction in the arrays is judged, including those at the taps, the row ends and the fill.
The library gives 3665 side and 3008 vertical junctions (run ``plaq-abutment`` on the row cells as built from the current generators).

The arrays are written to ``--arrays`` and signed off as cells by ``signoff run signoff/arrays.toml --only drc``, which runs the kit's KLayout deck and Magic's full rules on them.

Rules
~~~~~

At a side junction, the VGND and VPWR met1 of both slices must reach the shared edge over the whole rail width, and the nwell of both must reach it from ``wells.nwell_bottom`` to the top edge.
At a vertical junction, the met1 of both slices must cover the shared rail along the junction, and across VPWR the nwell of both rows must reach the edge.

For each layer below, a shape of either slice that lies closer to the shared edge than half the layer's minimum spacing must merge with a shape of the neighbour on the same layer.
A shape at exactly half the spacing passes.
A shape that reaches past a side edge without merging is reported under ``outline``.
Two kinds of shape are judged against the neighbour's own shapes with the full spacing instead:

* li1 and mcon that land on a shared rail and reach past the row's edge,
* the implant islands of plaq_tap, which meet the other implant of the neighbour at a side edge.

At a vertical junction, li1 that does not reach the edge must also keep ``li1_grid.edge_clearance`` (255 nm) from it, because a rail li1 of the other row reaches 85 nm past the edge.

The spacings are read at run time from the output lines of the kit's KLayout deck (``kit.drc_deck`` of the rule table), and each verdict lists them with the deck line.
A rule that is output on more than one line is read only if every line gives the same space.

======  ===========
layer   deck rule
======  ===========
nwell   nwell.2a
diff    difftap.3
tap     difftap.3
poly    poly.2
licon1  licon.2
li1     li.3
mcon    ct.2
met1    m1.2
via     via.2
met2    m2.2
nsdm    nsdm.1
psdm    psdm.1
npc     npc.2
======  ===========

The kit's values are not repeated here, since ``plaq-abutment`` prints each space and its half.
The command also prints, for each layer, the least distance to the edge of a shape that does not merge with the neighbour, where one lies within the full spacing.

Findings and exit codes
~~~~~~~~~~~~~~~~~~~~~~~

A finding names the rule (the deck rule, ``rail``, ``nwell``, ``outline`` or ``li1_grid.edge_clearance``), the two slices with their mirrors (``A | B`` for a side junction, ``B over A`` for a vertical one), the layer, the box in nm in the frame of the array, and a message that gives the distance, the array and the junction.

====  ==============================================================================================
code  meaning
====  ==============================================================================================
0     every junction passes
1     at least one finding
2     the check could not run: a GDS that is missing, unreadable or without the cell, a slice with no
      rails or no prBoundary of the slice height, a deck rule that cannot be read, or a rule table
      that cannot be read (an unparsed line, a kit that is not installed)
====  ==============================================================================================

The planted fault ``abutment_overlap`` (tests/faults/abutment_overlap.patch) stretches the li1 of pin A_N of plaq_buf_x1 0.1 um past its left edge, and ``plaq-abutment`` fails on it with an ``outline`` finding.

plaq-pins
---------

``plaq-pins`` judges whether a router can reach every signal pin of a slice once the slice stands in a row.
Each slice is placed by ``plaq.tiler`` in four contexts, unmirrored and mirrored, in an upright and in a flipped row.
In each context every row cell of the library, in both mirrors, stands once on its left and once on its right, and the met1 of all of them is taken together, so the metal of whichever slice abuts is an obstruction.
The band's met2 stripes and the strap vias that the tiler draws are the met2 and via1 obstructions.
All geometry is judged in the slice's own frame in integer nanometres.

.. code-block:: text

   plaq-pins [CELL ...] [--gds build/gds] [--layout GDS] [--table TABLE] [--out build/qa/plaq-pins.json]

The cells default to plaq_buf_x1, plaq_and2_x1, plaq_or2_x1, plaq_xor2_x1, plaq_mux2_x1, plaq_buf_x2, plaq_rombit0 and plaq_rombit1, the row cells with signal pins.
``--layout`` reads the named cells from one GDS, such as a library's, in place of their CELL.gds, and the neighbours still come from ``--gds``.

Access points
~~~~~~~~~~~~~

A signal pin is the merged li1 pin shape (67/16) under a li1 label (67/5) other than VGND, VPWR, VPB and VNB.
A candidate is a li1 track crossing (x = ``li1_x(i)``, y = ``li1_y(j)``) whose whole 170 nm mcon square lies inside the pin shape.
A candidate is an access point when all of the following hold:

* j lies in ``pin_rows`` (1 to 8),
* the mcon's met1 pad (170 + 2 x 30 by 170 + 2 x 60 nm, in either turn) keeps m1.2 to every other met1 shape of the slice and its neighbours, including met1 of the pin's own net, because the abstract shows that metal as an obstruction,
* from the pad either a met1 wire of m1.1 width reaches a side edge of the slice keeping m1.2 to every obstruction, or a via1 stacked on the mcon fits, with its met1 pad (via.4a and via.5a) keeping m1.2, its met2 pad (m2.4 and m2.5) outside the band and m2.2 from the stripes, and the cut via.2 from the strap vias.

Pads and vias are judged with the Euclidean distance, as the deck does.
The wire is searched on the obstructions grown by a square of m1.2 plus half of m1.1, which is never looser than the Euclidean rule, so a wire that passes a corner diagonally at exactly the spacing is not found.
Every kit value is read from the kit's KLayout deck (``kit.drc_deck`` of the rule table) and listed in the verdict with its line.
The values of via.5a and m2.5 stand only in the message of their output line, and are read from there.

A pin with no access point in one of the four contexts is a ``pins.access`` finding.
Its message names the contexts and, for the first crossings, why each was refused.
A crossing outside the pin rows is reported with the ways out it would have, so the j = 10 case of the design review (y = 3570 nm) is shown with its via1 refused by the band.

PC stub
~~~~~~~

A slice takes its phase where it is placed, from one via1 that the tiler or the router drops from its PC stub onto one of the four band tracks, so the stub must be able to take that via on every track.
The stub is the met1 shape under the met1 label PC, and the via lies at the centre x of its met1 pin shape, as the tiler places it.
On each band track the stub must hold the via1's met1 pad, 150 nm plus via.4a on two opposite sides and via.5a on the other two, in either turn.
With the 260 nm stub of the rule table the pad onto pc3 (centre 4830 nm) reaches 4990 nm and the pad onto pc0 (3450 nm) starts at 3290 nm.
A track whose pad does not fit is a ``pins.pc_stub`` finding naming the track and its phase, and a slice whose description has a PC port but which has no met1 pin labelled PC is one too.
The cases in tests/cases/pins/stubs.toml cut the stub of plaq_buf_x1 one grid step short of the pc3 pad (fails), exactly at it (passes), above the pc0 track (fails), and remove the PC pin (fails).

Verdict and exit codes
~~~~~~~~~~~~~~~~~~~~~~

``counts.pc_stubs`` is the number of stubs judged, and ``counts.access`` lists, for every cell and pin, the access points common to the four contexts with their pad turn, clearance and ways out, their number in each context, and the best point.
The best point has the most ways out, then the widest pad clearance, then the lowest y and x.

====  ==============================================================================================
code  meaning
====  ==============================================================================================
0     every signal pin has an access point in every context, and every PC stub holds a via on every track
1     at least one pin without one, a PC stub that misses a track, or a label that lies only in a
      child cell (``pins.port``)
2     the check could not run: a GDS that is missing, unreadable or without the cell, a slice with no
      prBoundary of the slice height from (0, 0), a missing met1 layer, a li1 label with no pin shape
      under it, a tiler error, a deck rule that cannot be read, or a rule table that cannot be read
      (an unparsed line, a kit that is not installed)
====  ==============================================================================================

The slices plaq_buf_x1 and plaq_and2_x1 as drawn before the routed block (design review row 28) fail on A, A_N, Y and Y_N, and the test builds them from their own generators at that commit.
The planted fault ``pin_half_track`` (tests/faults/pin_half_track.patch) draws the pin of B_N of plaq_and2_x1 0.23 um above its poly contact, so that it covers no crossing, and ``plaq-pins`` fails on it.

plaq-wells
----------

``plaq-wells`` judges whether every well is tied and every diffusion lies inside the latch-up reach, the way the kit's Magic deck judges it.
A logic slice holds no tap, so the slices are judged in arrays that the tiler builds (design review row 7).

.. code-block:: text

   plaq-wells [GDS ...] [--cells CELL ...] [--tap plaq_tap] [--end plaq_end] [--gds build/gds] [--arrays build/arrays]
              [--table TABLE] [--pdk-root ROOT] [--out build/qa/plaq-wells.json]

Without GDS files it builds one array for each of plaq_buf_x1, plaq_and2_x1, plaq_or2_x1, plaq_xor2_x1, plaq_mux2_x1, plaq_buf_x2, plaq_rombit0 and plaq_rombit1 (or ``--cells``) and writes it to ``--arrays`` as ``plaq_wells_CELL.gds``.
An array holds three rows that share VPWR (rows 0 and 1) and VGND (rows 1 and 2).
Each row is: plaq_end, the slice upright and mirrored in turn, filled out with plaq_fill_2 and plaq_fill_1 to a tap whose origin lies two pitches from the end's, the same again for one pitch, and plaq_end mirrored.
The pitch is the deck's reach (the sum of the grow steps of LU.2 and LU.3, the lesser of the two) rounded down to the site grid: 14720 nm, 32 sites, with the kit on this machine.
Two pitches is how far the block's tapcell places the first tap of an inner row from its end and each further tap from the last, so every slice between the end and the tap lies up to one pitch from the nearer of the two.
The tap of plaq_end counts as any other, and a user tiling by hand keeps every slice within one pitch of the origin of a plaq_tap or plaq_end in its row.
With GDS files, each file's one top cell is judged as it is; the arrays that plaq-abutment writes are judged this way in reports/core_qa.md.
The arrays of plaq-wells are signed off as cells by the kit's DRC with ``signoff run signoff/wells.toml --only drc``.

The deck's construction
~~~~~~~~~~~~~~~~~~~~~~~

``plaq.rules`` reads from ``sky130A.tech`` (style drc) the templayers behind three checks of the full style: ``ptap_missing`` (LU.2), ``ntap_missing`` (LU.3) and ``nwell_missing_tap`` (nwell.4), with every templayer that they name (``ptap_reach``, ``ntap_reach``, ``pwell_in_dnwell``, ``nwell_with_tap``), each as its source layers and its steps in order.
A step other than ``grow``, ``and``, ``and-not``, ``or`` and ``bloat-all``, or one that cannot be parsed, stops the loader.
``plaq-wells`` repeats those steps on the array's shapes in integer nanometres (design review row 8):

* ``grow`` is a square step, the Minkowski sum with a square of that half-width, as Magic grows each tile on all four sides,
* ``and``, ``and-not`` and ``or`` are the boolean operations with the union of the named layers,
* ``bloat-all A B`` adds A and every merged shape of B that touches A.

So the reach of LU.2 is grown from each contacted P-tap's licon in 17 steps of 840 nm and one of 635 nm, with nwell taken away after each step, and that of LU.3 from each contacted N-tap's licon in 11 steps of 1270 nm and one of 945 nm, kept inside nwell after each step.
Any n-diffusion outside the first or p-diffusion outside the second, and any nwell that no contacted N-tap touches, is a finding.

The Magic layers that the steps start from are drawn from GDS as the kit's cifinput style reads them:

==================  ==================================================================================
Magic layer         drawn from
==================  ==================================================================================
nwell, pnp          nwell outside and inside pnp (82/44)
dnwell              dnwell (64/18)
psc, mvpsc          licon1 on li1 and on diff or tap, inside psdm and outside nwell; mv with hvi
nsc, mvnsc          licon1 on li1 and on diff or tap, inside nsdm and nwell; mv with hvi
\*ndiff, \*mvndiff  diff in nsdm, outside poly, nwell and psdm; mv with hvi
\*pdiff, \*mvpdiff  diff in psdm and nwell, outside poly and nsdm; mv with hvi
==================  ==================================================================================

Magic also closes gaps of less than 170 nm between contacts before it grows them; ``plaq-wells`` does not, which can change the reach only inside a tap.
An array that holds dnwell gives exit 2, since the deep-nwell rule LU.2.1 is not judged.

Findings and exit codes
~~~~~~~~~~~~~~~~~~~~~~~

Each finding is one merged shape: rule ``nwell.4`` on layer nwell, ``LU.2`` on ndiff or ``LU.3`` on pdiff, with its box in the array's frame and the slice under the box's centre.
The counts give the arrays judged and their contacted P-taps and N-taps, nwells, and n- and p-diffusion shapes.

====  ==============================================================================================
code  meaning
====  ==============================================================================================
0     every nwell tied and every diffusion inside the reach
1     at least one finding, including an array whose tap cell or row end has no contacted tap (``--tap plaq_fill_2``
      or ``--end plaq_fill_2``) and a tap without licon
2     the check could not run: a GDS that is missing, unreadable or without one top cell, a missing nwell
      or diff layer, an array with no n- or p-diffusion or with dnwell, a tiler error, a deck templayer that
      cannot be read or that names a layer plaq-wells does not draw, or a rule table that cannot be read
      (an unparsed line, a kit that is not installed, such as nokit)
====  ==============================================================================================

The limit cases are in tests/cases/wells/cases.toml and are drawn at test time: the far side of a diffusion 14910 nm from the licon's edge passes and 14920 nm fails, straight and diagonal, for LU.2 and LU.3.
The case of design review row 8 (a p-diffusion whose far side is 14950 nm from a tap whose licon sits 120 nm inside it) fails LU.3, and a p-diffusion 4710 nm from an N-tap but in another nwell fails nwell.4 and LU.3.
Each case is also run through Magic's DRC (``drc(full)`` with the kit's startup file) by ``plaq.qa.wells_magic``, and the test requires the same rules from Magic, each box of one method inside a box of the other.
The planted fault ``nwell_tie_removed`` (tests/faults/nwell_tie_removed.patch) draws plaq_tap without its ntap, and ``plaq-wells`` fails on it with LU.3 findings.
The row ends still tie the nwell, so nwell.4 is not among them.

plaq-balance
------------

``plaq-balance`` judges the capacitance of every true and false pair of a slice, which the dual-rail hiding rests on.
The pairs are the rail pairs of the cell's description in plaq/cells (the data pairs and the outputs of a slice, BL and BL_N of a ROM bit), which must be nets of its schematic, and the internal pairs that ``balance.internal_pairs`` of the rule table names (p and q of plaq_xor2_x1). A cell with no description pairs every net X with a net X_N of its schematic.

.. code-block:: text

   plaq-balance [CELL ...] [--gds build/gds] [--extracted build/extracted] [--schematics cells]
                [--table TABLE] [--pdk-root ROOT] [--out build/qa/plaq-balance.json] [--report FILE]

The cells default to the library's row cells, and a cell without a pair is noted and passes.

Capacitance of a net
~~~~~~~~~~~~~~~~~~~~

The capacitance of a net is the sum of every capacitor on it in the netlist that ``signoff extract`` writes (build/extracted/CELL.spice), to every other net and to substrate (VNB and VPB), plus its coupling to the four band rails.
A capacitor between the two nets of a pair counts on both sides.
Device junction and gate capacitance are not in the netlist's capacitors and not in the figure.

The band is not in the extracted slice, so its coupling is added from the net's shapes, which are found by connecting poly, diffusion outside the gates, tap, licon1, li1, mcon, met1 and via in the GDS and naming each net by the li1 and met1 labels of the top cell.
The shapes are connected on the flattened slice, so a net drawn wholly inside a child cell is a net of the slice, and without a label of its own it is an unlabelled net.
The rails are the rule table's band stripes, run on 2 um past both side edges as they do in a row.
For each of met1, li1, poly and diffusion, the part of the net that no layer between it and met2 covers (met1 shields li1, li1 and met1 shield poly, and poly, li1 and met1 shield diffusion) adds:

* its area under the rails times the kit's ``defaultoverlap`` of allm2 over the layer,
* the length of the rails' edges over it times the ``defaultsideoverlap`` of allm2 over the layer,
* the length of its own edges under the rails times the ``defaultsideoverlap`` of the layer under allm2.

The coefficients are those of the nominal ngspice extract style of ``sky130A.tech``, read by ``plaq.rules`` (133.86 aF/um2, 67.05 and 48.19 aF/um for met1 with the kit on this machine).
Both fringe terms take the whole coefficient wherever the edge lies over the net, whereas Magic shares the fringe of two rails 180 nm apart and lets neighbouring wires shield it.
The model therefore reads high (1.1 to 1.6 times Magic's extraction of the slices under a band), and it gives a net and its mirror image the same coupling where Magic finds them up to 16 aF apart. With Magic's coupling in place of the model's, every pair of the library stays within 1% (reports/balance.md).

The imbalance is \|C_true - C_false\| / max(C_true, C_false), summed in exact decimals, and a pair past ``balance.limit_percent`` (the specification's 2%) is a ``balance`` finding on the cell.

Verdict and exit codes
~~~~~~~~~~~~~~~~~~~~~~

``counts.balance`` lists, for every cell and pair, each side's net, total, wiring and band coupling, the band coupling by layer (area, rail edges, own edges) and the imbalance.
``--report`` writes the same table as Markdown (reports/balance.md).

====  ==============================================================================================
code  meaning
====  ==============================================================================================
0     every pair within the limit
1     at least one pair past it
2     the check could not run: a GDS, schematic or netlist that is missing, unreadable or without the
      cell, a capacitor line that cannot be parsed, a net of a pair missing from the netlist or with no
      capacitor, two labels on one net, an unlabelled net under the band where a pair net has no label,
      a kit coefficient that cannot be read, or a rule table that cannot be read (an unparsed line, a
      limit outside 0 to 100%, a kit that is not installed, such as nokit)
====  ==============================================================================================

The cases are in tests/cases/balance/cases.toml: a pair 2.01% apart fails and 1.99% passes, in both orders, as does 2.00% exactly, and the case of design review row 4 (a met1 strap under the band on Y only, with equal wiring in the netlist) fails.
``python -m plaq.qa.balance_magic`` extracts a slice under a band that the tiler draws with Magic and compares its coupling to the rails with the band coupling above.
The planted fault ``balance_past`` (tests/faults/balance_past.patch) widens the met1 of the Y latch strap of plaq_and2_x1 on its outer side, below the band.
Its build step first runs ``plaq-balance`` on the base cell, and the patched generator sizes the widening from those totals and the kit's met1 coefficients to put Y/Y_N 0.25 percentage points past the limit, so the fault stays just past the limit as the base cell changes.
The build step then rebuilds and extracts the patched cell with ``signoff extract``, and ``plaq-balance`` fails on it.
Its partner tests/faults/balance_inside.patch sizes the same widening 0.25 points inside the limit, and tests/test_balance.py requires a pass on it.
