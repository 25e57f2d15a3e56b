Slice rule table
================

Every PLAQ cell is built from slices placed side by side on one site, ``plaq_slice``.
A slice is one li1 column wide and sixteen tracks tall.
Its geometry is fixed by the rule table ``rules/plaq_slice.toml``, and the layout generators, the LEF writer and the checks all take their numbers from that table through ``plaq.rules``.
All geometry is given in integer nanometres, and every length in the table lies on the 5 nm manufacturing grid.

Slice template
--------------

The site is a rectangle with its origin at the bottom left corner.
Its height is exactly the number of tracks times the track pitch.

Two met1 rails are centred on the bottom and top edges of the site, so each rail is shared with the neighbouring row.
The bottom rail is VGND.
Rows are placed in pairs mirrored about VGND.
Where two pairs meet at their top edges, the nwells of the two rows merge.

Local interconnect is drawn on a grid of li1 points.
Column ``i`` lies at ``x_offset + i * x_pitch`` and row ``j`` at ``y_offset + j * y_pitch``.
Cell pins are placed on the rows ``j = 1`` to ``j = 8`` of that grid.

The upper part of the slice carries the phase band, four horizontal met2 tracks for the power clocks pc0 to pc3.
A met1 PC stub runs vertically from ``pc_stub.bottom`` to ``pc_stub.top`` and crosses all four band tracks.
A cell is joined to its phase by a via where the stub crosses the track of that phase.

Every slice draws nwell from ``wells.nwell_bottom`` up to the top edge of the site.
The nwell edge is therefore at the same height in every slice, and abutted slices form one continuous nwell strip.
The implant changes at the same height, with nsdm below ``wells.implant_split`` and psdm above it.
Both implants stop ``wells.implant_margin`` short of the rails, which is half their spacing rule.
The tap swaps them locally (psdm around its ptap, nsdm around its ntap), and the margin keeps those islands from meeting a mirrored row's implant corner to corner.

The VGND li1 of a slice reaches 85 nm past the bottom edge to land its mcon on the rail.
Every other li1 shape stays ``li1_grid.edge_clearance`` inside the top and bottom edges, so a mirrored neighbour's rail li1 is always a full li1 spacing away.

The transistors are the kit's ``nfet_01v8`` below the split and ``pfet_01v8`` above it.
No device may be drawn shorter or narrower than the minimum in ``[devices]``.

The site outline is drawn on prBoundary (GDS layer 235, datatype 4).
The slices carry no areaid.sc marker, so the kit's standard-cell rule exceptions never apply to them.

Values
------

============================  ==========================  ===================================================
Key                           Value                       Meaning
============================  ==========================  ===================================================
``kit.name``                  ``sky130A``                 kit folder under ``$PDK_ROOT``
``kit.drc_deck``              ``libs.tech/klayout/drc/``  KLayout DRC deck, relative to the kit folder
                              ``sky130A_mr.drc``
``kit.magic_tech``            ``libs.tech/magic/``        Magic tech file, relative to the kit folder
                              ``sky130A.tech``
``kit.manufacturing_grid``    5                           grid of every length (nm)
``site.width``                460                         slice width (nm)
``site.height``               5440                        slice height (nm)
``site.tracks``               16                          horizontal tracks per slice
``site.track_pitch``          340                         track pitch (nm)
``boundary.gds``              235, 4                      prBoundary layer and datatype
``li1_grid.x_offset``         230                         x of li1 column 0 (nm)
``li1_grid.x_pitch``          460                         li1 column pitch (nm)
``li1_grid.y_offset``         170                         y of li1 row 0 (nm)
``li1_grid.y_pitch``          340                         li1 row pitch (nm)
``li1_grid.pin_rows``         1, 8                        first and last li1 row holding pins
``li1_grid.edge_clearance``   255                         least distance of non-rail li1 from the top and bottom edges (nm)
``rails.layer``               met1                        rail layer
``rails.width``               480                         rail width, centred on the site edge (nm)
``band.layer``                met2                        phase band layer
``band.width``                280                         band track width (nm)
``band.centres``              3450, 3910, 4370, 4830      band track centres (nm)
``band.nets``                 pc0, pc1, pc2, pc3          net of each band track
``pc_stub.layer``             met1                        stub layer
``pc_stub.width``             260                         stub width (nm)
``pc_stub.bottom``            3250                        stub bottom edge (nm)
``pc_stub.top``               5030                        stub top edge (nm)
``wells.nwell_bottom``        3060                        bottom edge of the nwell (nm)
``wells.implant_split``       3060                        nsdm and psdm boundary (nm)
``wells.implant_margin``      190                         gap between the implants and the site's top and bottom edges (nm)
``devices.models``            nfet_01v8, pfet_01v8        transistor models
``devices.min_length``        150                         minimum gate length (nm)
``devices.min_width``         420                         minimum gate width (nm)
============================  ==========================  ===================================================

Values read from the kit
------------------------

The nwell width and spacing limits and the latch-up reach belong to the kit, not to the project.
They are never written into the table.
``plaq.rules`` reads them from the kit's own decks each time the table is loaded, so a kit update reaches every check without an edit here.

=================  ======================  ===================================================================
Value              Source                  Where it is read
=================  ======================  ===================================================================
nwell.1            ``sky130A_mr.drc``      argument of ``.width(...)`` on the line that outputs ``"nwell.1"``
nwell.2a           ``sky130A_mr.drc``      argument of ``.space(...)`` on the line that outputs ``"nwell.2a"``
LU.2 reach steps   ``sky130A.tech``        ``grow`` steps of templayer ``ptap_reach``
LU.3 reach steps   ``sky130A.tech``        ``grow`` steps of templayer ``ntap_reach``
LU.2, LU.3 limits  ``sky130A.tech``        message of ``cifmaxwidth ptap_missing`` and ``cifmaxwidth ntap_missing``
wells templayers   ``sky130A.tech``        sources and steps of ``ptap_missing``, ``ntap_missing`` and
                                           ``nwell_missing_tap`` and of every templayer they name
nwell.4            ``sky130A.tech``        message of ``cifmaxwidth nwell_missing_tap``
=================  ======================  ===================================================================

Magic does not check latch-up as a single distance.
It grows each tap in a chain of short steps and cuts the result at every nwell boundary, which keeps the grown area from jumping across an nwell ring.
The reach that Magic enforces is the sum of those steps, and it is smaller than the limit printed in the rule message.
The loader therefore keeps the whole list of steps and checks their sum against the limit.
Each list ends at the next templayer, and a reach templayer may contain only ``grow``, ``and``, ``and-not`` and ``or`` steps.
The wells templayers are kept whole, in order, for plaq-wells to repeat (doc/qa.rst); they may also hold ``bloat-all``, and any other step stops the loader.
The templayer must also lie in a CIF style whose scale factor is given in nanometers.

Values in microns are converted to nanometres with exact decimal arithmetic.
A value that is not a whole number of nanometres on the manufacturing grid is an error.

``plaq-rules`` prints the resolved table, including the values read from the kit.

Checks
------

The loader checks the table against itself and against the kit when it is loaded.

====================================================  =========================================
Condition                                             Reason
====================================================  =========================================
``site.height - wells.nwell_bottom`` >= nwell.1       nwell width of one slice
``2 * wells.nwell_bottom`` >= nwell.2a                nwell gap of two rows mirrored about VGND
sum of ``ptap_reach`` steps <= LU.2 limit             P-tap reach
sum of ``ntap_reach`` steps <= LU.3 limit             N-tap reach
``site.height`` = ``site.tracks * site.track_pitch``  track grid fills the site
every band track lies inside the site                 phase band
``band.nets`` has one net per centre                  phase band
``pc_stub.bottom`` < ``pc_stub.top`` <= site height   PC stub
``wells.implant_split`` = ``wells.nwell_bottom``      shared well and implant edge
pin rows lie in order within the tracks               pin placement
li1 column 0 lies inside the site                     li1 grid
``rails.width`` and every other width > 0             drawable shapes
``devices.min_width`` >= 420                          sky130 minimum for the 1.8 V devices
``devices.min_length`` >= 150                         sky130 minimum for the 1.8 V devices
====================================================  =========================================

Errors
------

Every problem raises ``plaq.rules.RuleError``, a subclass of ``ValueError``, whose message names the file and line or the rule concerned.
Nothing falls back to a default.
Errors include an unset ``$PDK_ROOT``, a missing kit folder or deck, a rule line that is missing or cannot be parsed, a value off the grid and a broken limit.

``plaq-rules`` takes ``--table PATH`` and ``--pdk-root PATH``.
It exits with 0 after printing the table, and with 2 after printing ``plaq-rules: error:`` and the message on standard error.
