Feedback DAC
============

The feedback DAC of the third-order continuous-time modulator has 15 unit elements. Each element holds two unit resistors of 3.2 MOhm. ``rp_k`` runs from vrefp to the inner node ``np_k`` and ``rm_k`` from vrefm to ``nm_k``. Two matched ``pfet_01v8_lvt`` steering pairs connect ``np_k`` to outp and ``nm_k`` to outn when ``d_k`` is 1, and cross them when it is 0. The resistor currents never stop, so a data change only moves a constant current between the two virtual grounds. With ``en_k`` at 0 both steering pairs of the element are off and two dump switches hold its inner nodes at vcm, which removes the element for calibration. The gate drive of each element is a local NAND2 per steering gate, ``gp = nand(d, en)`` and ``gn = nand(not d, en)``, drawn from ``nfet_01v8`` and ``pfet_01v8``.

The block is generated from ``specs/feedback_dac.yaml`` by ``make``, which writes the schematic (``build/cells/feedback_dac.spice``), the Magic script, GDS and LEF under ``build/``.

Ports
-----

=============== ========= ==============================================================
port            direction description
=============== ========= ==============================================================
d_0 to d_14     input     thermometer data, 1 steers the element positive
en_0 to en_14   input     element enable, 0 removes the element for calibration
outp, outn      output    currents into the first integrator's virtual grounds
vrefp, vrefm    input     1.65 V and 0.15 V references
vcm             input     0.9 V, sinks the current of disabled elements
vdd, vss        supply    1.8 V and ground; vss also ties the substrate ring
=============== ========= ==============================================================

The inner nodes ``np_0`` to ``np_14`` and ``nm_0`` to ``nm_14`` are labelled on their channel tracks in the top cell, so a testbench can probe them.

Layout
------

The 60 stripes of the 30 unit resistors (0.69 um ``res_xhigh_po``, two 507 um stripes in series per resistor, 0.90 um pitch) stand in one row. The units follow the common-centroid order of the specification: the left half holds elements 0, 14, 1, 13 and so on down to 7, alternating between rp and rm, and the right half mirrors it with the other resistor of each element, so a linear gradient cancels within every element. One dummy stripe tied to vss closes each end of the row, and a p+ substrate ring with li1 and met1 encloses the array and its channel. Both terminals of every resistor lie at the bottom edge, where they drop to one met2 channel track per net.

Under the array the 15 element columns stand in four bands of four (the last band holds three). Each band has three rows: the steering and dump switches, the p-side of the gate drive and its n-side. Every column of a band holds one element's devices, and the element's local nets are joined across the rows by met3 straps inside its column. The inner nodes rise from the switch row to the channel on met4, at positions that differ for every band, so a drop passes over the bands above it without touching their straps. The shared nets outp, outn, vcm, vdd and vss are joined across the bands by met3 straps on the right of the columns.

.. image:: feedback_dac/layout.png
   :alt: the whole feedback DAC, turned so the stripes run left to right

.. image:: feedback_dac/bands.png
   :alt: the four bands of element columns under the array

Both pictures are written by ``doc/feedback_dac/picture.py`` from the built GDS, which ``make update-views`` runs.

Area
----

The block measures 58.19 um by 661.02 um in the LEF that Magic writes, and signoff reports ``feedback_dac.area_um2 = 38637`` against the ``area`` row of at most 40,000 um^2 (``signoff run signoff/dac.toml --only drc,lvs,lef,pex``, 2026-12-22). The array with its channel and ring takes about 31,000 um^2 of that and the four bands the rest. The area that the generator's own placement predicts (``build/tcl/feedback_dac.area.json``) equals the GDS's bounding box within 0.01 um on each side, which ``tests/test_cells.py`` checks on every build.

Layout check
------------

Extraction sees neither the dummies nor the ring's closure nor the order of the units, so ``make check`` runs the project's own check (``python3 -m sielay.layout_check``) on the GDS. It finds every ``res_xhigh_po`` stripe, traces both heads of each through li1 and met1 to a labelled net, joins stripes that an unlabelled strap connects into units, and compares the units' order and the dummies at both ends with the specification. It also requires the p+ ring to be one closed loop on tap, li1 and met1 that encloses every stripe. Its report for this block, from ``make layout-check``, reads:

============== ===== ========
item           found expected
============== ===== ========
stripes found  62    62
stripes traced 62    62
units          30    30
dummies left   1     1
dummies right  1     1
ring closed    yes   yes
ring enclosing yes   yes
order match    yes   yes
============== ===== ========

Three planted faults in ``tests/faults/`` (a missing end dummy, a 0.30 um gap in the ring and two units swapped) must each fail this check, and a fourth (the strap of ``rp_3`` left out) must fail LVS. ``signoff run signoff/dac.toml`` plants each in a copy of the project and reports them caught.

Calibration
-----------

The element errors are found as section 6.2 of Optimization of Power Consumption of a 15 bit Audio Continuous Time Delta-Sigma Modulator describes, from the averaged idle-channel output with one element removed at a time, and ``sielay/calibration.py`` reproduces the procedure on the element values that the elements testbench measures. A discrete-time model of the loop (the NTF of equation 2.1, in error-feedback form) runs 2^14 clock cycles per removal with the measured element values and the measured residual of the disabled element, and averages the digital output through a triangular window. An offset of +4 code steps keeps the codes at 9 and above while elements 0 to 7 are removed, and -4 code steps keep them at 6 and below while elements 7 to 14 are removed. Each average whose window contains a code that would switch the removed element is void, and the measurement fails.

The differences of successive averages give D_k+1 - D_k for k = 0 to 13, their running sums the error of each element relative to element 0, and those are held in 12-bit signed fields of 2^-16 D (+-3.1 %). A larger error saturates and is counted in ``cal_out_of_range``. The table word w(c) is the estimated code level, scaled so that w(15) - w(0) = 30.

An average also carries the code errors of the codes that its window used, and that mix differs from one removal to the next. In the loop model this term alone left 3 of 5,000 element sets at 0.12 % element sigma over the calibrated-error row's 0.125, although the window's averaging error is below 1e-7 D. The codes of every window are therefore counted beside its average, and the averages are corrected three times with the code errors that the previous estimate gives. ``python3 doc/feedback_dac/calibration_study.py`` compares the two on the same 5,000 sets:

=========== ====== ======== ====== ====== ==========
corrections worst  99.9 %   99 %   median over 0.125
=========== ====== ======== ====== ====== ==========
0           0.1597 0.1115   0.0724 0.0140 3
3           0.0237 0.0163   0.0113 0.0036 0
=========== ====== ======== ====== ====== ==========

The table is also solved directly from the element values with ``numpy.linalg.solve`` (equations 6.1 to 6.3 in matrix form), and the element fields of the two must agree word by word within one field step (a rounding), or the measurement fails. A run whose largest code error is under 10 field steps prints no ``cal_ratio``, because the ratio of two rounding residues means nothing there. The calibrated-error row is judged on the Monte Carlo samples, where a missing figure fails.

Results
-------

The figures below are from ``signoff run signoff/dac.toml`` on 2026-12-22 with the elements testbench at the seven corners and 40 mismatch samples each (280 runs, every run on the extracted block with wire resistance). That run was stopped while the settling testbench ran, so signoff printed no verdict for it. The figures were read from its run folders, and the five runs whose calibration was void under an earlier, tighter table comparison were posted again with ``benches/elements.py``. The switch figures are from ``signoff sim signoff/dac.toml switches`` at each corner.

==================== ===================================== =========== ============ ======================
row                  figure                                limit       worst        at
==================== ===================================== =========== ============ ======================
unit_current         mean element step                     445 to 492  468.97 nA    tt
unit_mismatch        element variance, mean of 40 samples  0.04 %^2    0.0146 %^2   six corners; tt 0.0142
switch_error         drop across the conducting switch     0.1 %       0.0778 %     ss_cold
switch_error_ss_1v89 the same at vdd 1.89 V                0.1 %       0.0900 %     ss_cold
calibrated_error     corrected over uncorrected code error 0.125       0.1017       ss_cold, sample 13
area                 block area                            40,000 um^2 38,637 um^2
settling             element current within 0.1 %          50 ns       not measured
==================== ===================================== =========== ============ ======================

The calibrated-error figure is 0.052 to 0.057 at the other corners. Its worst sample is set by the currents that the disabled elements still give (up to 0.025 nA, about 5e-5 D, of either sign), which enter the measured differences but not the code levels. A likely cause is the resistance of the shared outp and outn wiring, through which one element's current moves the voltage at which the others meet the bus; that cause has not been checked on its own. With the residuals set to zero the same sample calibrates to 0.0096.

.. image:: feedback_dac/element_deviation.png
   :alt: histogram of the element deviations over the 40 samples at tt

.. image:: feedback_dac/code_error.png
   :alt: code error of the sample at tt with the largest one, before and after calibration

``python3 doc/feedback_dac/plots.py`` draws both from the run folders of that run (it needs matplotlib, which CI does not install). The element sigma over the 600 elements at tt is about 0.12 %, as the kit's mismatch coefficient predicts for two 507 um stripes of 0.69 um per resistor.

Settling
--------

``benches/settling.sp`` drives a behavioural first integrator (82 dB, 33.7 MHz, 200 kOhm input resistors, 4 pF per side) from the extracted block, with elements 0 and 7 toggling at 1.536 MHz. A replay instance for each toggled element has that element disabled and its outp and outn copied from the virtual grounds, so the difference of the two instances' currents is the element's own current. Each output is judged against 0.1 % of its own final value (about 0.234 nA at tt, half of the differential 0.47 nA), on both edges of the second period. The figures below are from ``signoff sim signoff/dac.toml settling`` at each corner on 2026-12-22, with the 16-segment schematic comparison of ``python3 doc/settling/compare.py segments CORNER``.

======== ========== ========================= ===========
corner   settle_ns  16 segments less 2 pieces carried, ns
======== ========== ========================= ===========
tt       37.06      +4.39                     41.45
tt_cold  36.19      +5.05                     41.24
tt_hot   37.59      +4.27                     41.86
ss_cold  35.59      +6.78                     42.37
ss_hot   39.10      +7.04                     46.14
ff_cold  35.40      +3.24                     38.64
ff_hot   35.66      +2.79                     38.45
======== ========== ========================= ===========

The extraction lumps each stripe's substrate capacitance at its ends, which hides a tail of about 0.2 nA with a time constant near 30 ns, so the two disagree by more than 5 ns at three corners and the larger figure is carried. The figure is set mostly by the inner-node capacitance, which the on-switch charges while the virtual ground settles. One run costs about 17 min of CPU a corner, so the bench is not yet part of ``signoff/dac.toml`` and the row stays on the pending list.

CI budget
---------

``.ci/run`` was run on a clean clone with an empty HOME under ``taskset -c 0,1`` on 2026-12-22. The tests, builds and the primitives configuration took about 9 min, and in the DAC configuration the spec check (280 elements runs, switches, element and model benches) took 1,859 s. The short-resistor fault then runs the 280 elements runs again, and at the rate of the first 27 min it would have needed about 55 min more, so the whole run on 2 cores comes to roughly 95 min against the budget of 60. That run was released onto all eight cores after 65 min so that it could finish. One elements run costs about 10 s of CPU (about 20 s at ff_cold), of which about 3 s load the extracted netlist and the models and 0.2 s go to each of the 31 operating points. The budget is therefore not met, and the per-run cost is the item to cut.
