Views of a request
==================

Every request, from ``specs/`` or from any other path, gets five views from one command::

    sielay-build --magic --build FOLDER REQUEST.yaml ...
    make request REQUEST=path/to/request.yaml        # into build/requests/NAME

=========================== ======================================================================================
file under FOLDER           view
=========================== ======================================================================================
``cells/CELL.spice``        schematic netlist, one ``.subckt`` of the kit's devices
``tcl/CELL.tcl``            Magic script that places Magic's own device generators and draws the wiring
``gds/CELL.gds``            layout, written by Magic in batch from the script (``--magic``)
``lef/CELL.lef``            abstract with the labelled pins, written by Magic (``--magic``)
``benches/CELL.sp``         the request's own bench deck (primitives and blocks)
``benches/CELL_model.sp``   the Verilog-A view against the cell at one point (primitives)
``veriloga/CELL.va``        behavioural Verilog-A view, compiled with OpenVAF
=========================== ======================================================================================

``sielay-build`` is the console entry of ``pyproject.toml``; ``python3 -m sielay.build`` is the same command. It reads and draws every request and renders every view before it writes a file, so a request that the generator refuses, a value that the kit's library does not give, or a rendered view value that is not a finite number ends it with one ``error:`` line and no file written. ``--templates FOLDER`` renders from a copy of ``sielay/templates`` in place of the installed one. For the requests under ``specs/``, ``make`` builds the same files under ``build/`` and ``make update-views`` copies the netlists, LEF views, Verilog-A views and decks to ``cells/``, ``lef/``, ``veriloga/`` and ``benches/views/``, which ``signoff run`` compares with a fresh build.

Verilog-A views
---------------

The views come from the jinja2 templates in ``sielay/templates/veriloga``, one for each primitive kind and each block. No template holds a device value: each is a parameter whose value is taken, when the view is written, from the request and from the kit's typical section (``.lib tt`` of ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` and the files it includes, read by ``sielay/kitmodel.py`` with every random function at its mean).

============== ========================================================== ===========================================================
kind           parameters                                                 taken from
============== ========================================================== ===========================================================
resistor array ``body_UNIT``, ``heads_UNIT`` per unit; ``head_tc1``,      res_xhigh_po's ``rbody`` (sheet resistance over the effective
               ``head_tc2``, ``head_tnom``                                length and width) and two ``rhead`` per stripe, at the
                                                                          request's width and stripe length; the reshead model's
                                                                          temperature coefficients
MiM array      ``c_GROUP`` per group; ``cw_NET_NET`` per pair of ports    cap_mim_m3_1's ``carea``, the area coefficient times each side
                                                                          grown by the kit's dw, times the group's units; the drawn
                                                                          wiring between the two ports (below)
switch pair    ``rsw``                                                    one finger's on-resistance at tt, 1.8 V, 27 C, source at
                                                                          0.9 V, 1 mV across, over the finger count
pnp tile       ``unit_count``, ``group_count``, and ``is`` to ``tnf2``    the tile's device counts (the saturation-current ratio) and
                                                                          the Gummel-Poon DC entries of the device's model card
dac_element,   the resistor array's and the switch pair's, ``rdump``      the same, at the block's resistor and switch sizes
feedback_dac
attenuator     the resistor array's per segment and side, ``finger`` and  the same at each segment's own stripe length; one tap
               ``base``                                                   switch finger's on-resistance and the base finger count
============== ========================================================== ===========================================================

The switches' on-resistance comes from a characterisation run, not from the model's equations: ``make characterisation`` runs ``python3 -m sielay.characterise specs/*.yaml``, one ngspice run of one finger per switch size of the requests under ``specs/``, and writes ``sielay/data/switch_ron.csv``. A size that the table lacks is simulated in the same way into ``FOLDER/characterise`` when a view is written. ngspice 45 applies the kit's reshead temperature coefficients to the heads but not the resbody coefficients to the body, whose value depends on its own voltage; the resistor views do the same.

What the views leave out: the resistors' voltage coefficients and substrate capacitance, the switches' change of on-resistance with voltage, corner and temperature, the pnp's series resistances and junction capacitances, and every device's mismatch. The gate drive of the blocks is a threshold at half the supply. The attenuator's view leaves out the string beyond the selected tap and the off switches. Given a part's trim table (``sielay-build --trim FILE``), it takes each step's word from the table instead of its trim inputs.

Wiring of a MiM array
---------------------

A MiM array's view carries the capacitance of its own wiring between every pair of ports, so it is written from the GDS: by ``sielay-build --magic`` after Magic, by ``sielay-build --layout GDS REQUEST`` from a GDS built before, and by ``make`` once the array's GDS is built. ``sielay/wiring.py`` reads the layout with KLayout's Python module, joins the conductors through their cuts into nets named by their labels (a via3 cut over the MiM plate joins the plate to metal4, any other via3 joins metal3 to metal4, and the substrate taps' net is the substrate), and applies the nominal cap rules of the extract section of the kit's Magic technology file (``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech``), read when the view is written:

===================== ======================================================================================
term                  capacitance
===================== ======================================================================================
overlap               ``defaultoverlap`` times the area where a shape lies over a shape of another net, less
                      the part that a conductor on a plane between the two covers
sidewall              ``defaultsidewall`` c and offset: c L / (s + offset) between facing edges on the same
                      plane s apart, to the nearest shape within ``sidehalo`` (8 um)
fringe                ``defaultsideoverlap`` k times the edge length times (2/pi)(atan(m d2) - atan(m d1)) for
                      a shape of another plane from d1 to d2 beside the edge, up to the nearest shape on the
                      edge's own plane, with m = 0.02 times the pair's overlap coefficient
substrate             ``defaultareacap`` over the area that no lower conductor covers, and ``defaultperimeter``
                      times each edge's length less the share of its fringe that a neighbour takes
===================== ======================================================================================

These are the rules that Magic's extraction applies, and on the built ``mim_array`` the computation gives every pair of nets that Magic's flat extraction gives, within 0.002 % (run V3):

=========== ============ ============== ============== ==================
nets        computed fF  extracted fF   plate term fF  in the view fF
=========== ============ ============== ============== ==================
ta, ba      45.8280      45.8276        37.9492        7.8788
ta, tb      9.8793       9.87926                       9.8793
ta, bb      2.2827       2.28262                       2.2827
ta, vss     12.2312      12.231                        12.2312
ba, bb      13.6893      13.6893                       13.6893
ba, vss     21.8967      21.8965                       21.8967
=========== ============ ============== ============== ==================

The pairs of group b are those of group a. Magic's plane of the MiM plate (cap1) is ordered after metal5, so its rules see nothing between a unit's metal4 top plate and its metal3 bottom plate, and they add the metal4 over the bottom plate, across the unit's own plate, to the device, whose model already holds the capacitance between the plates. The view leaves that plate term out. It is computed on one generator cell drawn alone, 9.487 fF for a 10 um x 10 um unit: the 9.61 um metal4 plate over its bottom plate (7.760 fF), its fringe onto the 0.395 um of bottom plate beyond three of its edges and the 1.355 um towards the contact strip (1.258 fF), and the sidewall to that strip (0.469 fF), by hand within 0.1 % in ``tests/test_wiring.py``. Each unit of the array adds it to its own pair of plates, four units 37.95 fF on ta and ba.

Bench decks
-----------

The decks come from ``sielay/templates/benches`` with the supply as ``{vdd}``, which signoff sets from each corner.

============== =================================================================== ===========================
kind           deck                                                                prints
============== =================================================================== ===========================
resistor array each port but the last 0.75 V above the last, in its own copy,      ``r_PORT_ohm``,
               the other ports open; the expected ratio from the units' network    ``ratio_error_pct``
MiM array      each group's top plate driven at 1 MHz in its own copy, the other   ``c_GROUP_ff``,
               ports grounded                                                      ``ratio_error_pct``
switch pair    both switches on, source 0.9 V, 1 mV across each                    ``ron1_ohm``, ``ron2_ohm``,
                                                                                   ``ron_mismatch_pct``
pnp tile       1 uA into each emitter, base and collector at 0 V                   ``dvbe_mv``, ``ptat_error_pct``
dac_element    data high and enabled, outputs at 0.9 V, against the view           ``model_error_pct``
feedback_dac   code 9 of 15, every element enabled, against the view               ``model_error_pct``
attenuator     step 5, trim word 3, 0.6 V differential at the inputs, outputs at   ``model_error_pct``
               0.9 V, against the view
============== =================================================================== ===========================

Each primitive's ``_model`` deck puts the cell and its compiled view side by side at the bench's own point and prints ``model_error_pct``. ``signoff/primitives.toml`` runs the four primitive decks at the seven corners and the four ``_model`` decks at tt; ``signoff/dac.toml`` runs the two block decks at tt, and ``signoff/attenuator.toml`` the attenuator's.

Agreement with the extracted cells
----------------------------------

Each row compares the compiled view with the extracted cell at tt (run V1 for the primitives, run V2 for the blocks), against 1 %.

========================== ============================================================ ========== ======
row                        point                                                        figure     result
========================== ============================================================ ========== ======
resistor_model_agreement   ta 0.75 V above mid, tb open                                 0.0111 %   met
switch_model_agreement     source 0.9 V, 1 mV across, gate at 0 V                       0.00031 %  met
capacitor_model_agreement  1 MHz at ta, every other port grounded                       4.24 %     unmet
pnp_model_agreement        1 uA into each emitter                                       0.0165 %   met
element_model_agreement    data high and enabled, outputs at 0.9 V                      0.0429 %   met
model_agreement            code 9, every element enabled                                0.0413 %   met
========================== ============================================================ ========== ======

The MiM row is open in ``signoff/pending`` with a reason that starts with 'tool:'. The extraction gives the ta plate 894.40 fF where the view gives 856.45 fF, the kit's 824.18 fF of the four units and 32.27 fF of drawn wiring. The 37.95 fF between them is the plate term of the four units, which the kit's extraction adds (run V3). ``make capacitor-check`` (``python3 -m sielay.capacitor_check``) stands in for the row, after ``signoff run signoff/primitives.toml``: it reads ``dut_ff`` and ``model_ff`` from the run log of the capacitor_model deck at tt, computes the plate term on the driven port from the GDS, and holds the view to the extraction less that term within 1 %.

========================== ============================================================ ========== ======
check                      point                                                        figure     result
========================== ============================================================ ========== ======
``make capacitor-check``   1 MHz at ta, every other port grounded, less the plate term   0.00014 %  met
========================== ============================================================ ========== ======

Tests
-----

``tests/test_views.py`` copies the three-unit ladder (``tests/cases/ladder.yaml``) and the six-unit MiM request (``tests/cases/mim_six.yaml``) to a folder outside the project and builds both with ``--magic``: all views are written, the layout check passes on both GDS files, both views compile with OpenVAF, and each deck runs once in ngspice on the schematic netlist, with the ladder's resistances within 0.5 % of the kit's stripe value times the units and the MiM groups within 1 % of the area coefficient by hand. Every deck of the requests under ``specs/`` runs once on its schematic netlist in the same way. The kit values are compared with a second source: one stripe of res_xhigh_po at 1.41 um by 20 um in ngspice at 27 C and 85 C (29,590.7 Ohm and 29,580.9 Ohm) and by hand from the sheet and head resistance, a 10 um MiM unit by hand (206.045 fF), and the table's 7 um switch finger against a fresh characterisation run. Without ``--magic`` the MiM request's view is not written, and ``--layout`` writes it alone from the GDS that ``--magic`` built, equal to the one ``--magic`` wrote. The decks of the MiM requests on their schematic netlists show the view's wiring as the only difference between the view and the schematic (within 0.01 %). A width off the kit's list, a garbled or non-finite or unknown template value, a kit library without ``rhead`` or without the MiM area coefficient, a garbled or missing switch table, and a layout of another cell or of a resistor request given to ``--layout`` each fail with one message and write nothing.

``tests/test_wiring.py`` reads the kit's cap rules, refuses a copy of the technology file with a garbled or missing rule, works the plate term of one unit and the coupling of two parallel metal4 lines by hand, compares every pair of nets of the built array with a Magic extraction of a flattened copy made in the test (within 2 %, the same pairs on both sides) and the view's parameters with the computation, and refuses a layout with an unlabelled conductor, with poly, or with taps on a net other than the substrate's. ``tests/test_capacitor_check.py`` passes the recorded run log, fails a view 1.01 % above or below the extraction less the plate term and passes one at 0.99 %, and fails a missing log, a garbled, non-finite or negative figure, a missing or repeated figure and a missing layout.

Runs
----

=== ========== ======= =====================================================================================
run date       commit  what was run
=== ========== ======= =====================================================================================
V1  2026-12-23 da09821 ``HOME=$(mktemp -d) bash .ci/run`` on a clean clone under ``taskset -c 0,1``, whose
                       ``signoff run signoff/primitives.toml`` gave the primitives' rows
V2  2026-12-23 da09821 the same run's ``signoff run signoff/dac.toml``, which gave the blocks' rows
V3  2026-12-24 b6f3a85 ``make views``, ``signoff run signoff/primitives.toml``, ``make capacitor-check`` and
                       ``python3 -m sielay.wiring build/gds/mim_array.gds`` in the work tree, compared with
                       signoff's extraction ``build/signoff/primitives/netlists/mim_array.spice``
=== ========== ======= =====================================================================================

The rows of runs V1 and V2 other than capacitor_model_agreement were not run again for this table; run V3 gave the MiM row and the check that stands in for it.
