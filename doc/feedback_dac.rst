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

The figures below are from ``signoff run signoff/dac.toml`` in the clean-clone CI run of commit b363866 (2026-12-23, under CI budget), which ended in SIGNOFF PASS: the elements testbench at the seven corners with 40 mismatch samples each (280 runs, every run on the extracted block with wire resistance), the switch testbench at each corner and the settling testbench at the seven corners.

==================== ===================================== =========== ============ ======================
row                  figure                                limit       worst        at
==================== ===================================== =========== ============ ======================
unit_current         mean element step                     445 to 492  468.97 nA    tt
unit_mismatch        element variance, mean of 40 samples  0.04 %^2    0.0146 %^2   every corner
switch_error         drop across the conducting switch     0.1 %       0.0778 %     ss_cold
switch_error_ss_1v89 the same at vdd 1.89 V                0.1 %       0.0900 %     ss_cold
calibrated_error     corrected over uncorrected code error 0.125       0.1015       ss_cold, sample 13
calibrated_error_tt  the same, typical samples only        0.125       0.0566       tt, sample 13
area                 block area                            40,000 um^2 38,637 um^2
settling             element current within 0.1 %          50 ns       39.04 ns     ss_hot (46.1 ns carried)
==================== ===================================== =========== ============ ======================

Row calibrated_error_tt is the project's own: its samples are those of calibrated_error at tt, and it exists so that the short-resistor fault is judged on 40 runs rather than 280. The settling figure is the one measured on the extracted block with each net's pieces joined; the figure carried after the 16-segment comparison is under Settling.

The calibrated-error figure is 0.051 to 0.057 at the other corners. Its worst sample is set by the currents that the disabled elements still give (up to 0.025 nA, about 5e-5 D, of either sign), which enter the measured differences but not the code levels; with the residuals set to zero the same sample calibrates to 0.0096. Scratch runs of the elements testbench of commit b363866 on copies of two samples' run folders (2026-12-23), with the pieces of the named nets joined as ``benches/settling_run.py`` joins them, show where the residual comes from:

=========== ============================ ================= =========
sample      nets joined                  largest residual  cal_ratio
=========== ============================ ================= =========
tt, 13      none, as signed off          0.0094 nA         0.0566
tt, 13      outp, outn                   0.0020 nA         0.0170
tt, 13      outp, outn, vrefp, vrefm     0.0020 nA         0.0096
tt, 13      every net                    0.0020 nA         0.0055
ss_cold, 13 none, as signed off          0.0247 nA         0.1015
ss_cold, 13 outp, outn                   0.0144 nA         0.0412
ss_cold, 13 every net                    0.0143 nA         0.0457
=========== ============================ ================= =========

The wiring of the shared outp and outn buses, up to 231 Ohm from the pin to a switch (under Settling), gives most of the residual at tt and 0.010 nA of it at ss_cold: through it one element's current moves the voltage at which the others meet the bus. The 0.014 nA that stays at ss_cold with every wire resistance removed comes from the devices, which these runs do not separate.

.. image:: feedback_dac/element_deviation.png
   :alt: histogram of the element deviations over the 40 samples at tt

.. image:: feedback_dac/code_error.png
   :alt: code error of the sample at tt with the largest one, before and after calibration

``python3 doc/feedback_dac/plots.py`` draws both from the run folders of that run (it needs matplotlib, which CI does not install). The element sigma over the 600 elements at tt is about 0.12 %, as the kit's mismatch coefficient predicts for two 507 um stripes of 0.69 um per resistor.

Settling
--------

``benches/settling.sp`` drives a behavioural first integrator (82 dB, 33.7 MHz, 200 kOhm input resistors from a 0.9 V common mode, 4 pF per side) from the extracted block, with elements 0 and 7 toggling in phase at 1.536 MHz with 1 ns edges while elements 1 to 6 hold on and 8 to 14 off. A replay instance for each toggled element has that element disabled (en = 0) and its outp and outn driven by voltage-controlled sources that copy the virtual grounds, so the difference of the two instances' currents is the element's own current. The run starts from the operating point with the integrator at rest and lasts two periods; the first brings the toggling into its periodic state, and ``benches/settling.py`` judges the rising and the falling edge of the second. ``settle_ns`` is the time from the 50 % point of the data edge to the last instant at which the own current lies outside 0.1 % of its final value, the mean over the last 20 ns before the next edge. Each output is judged against 0.1 % of its own final value (about 0.234 nA at tt), which is as strict as 0.1 % of the differential 469 nA where the two outputs' tails are opposite and stricter where they are alike. The final values after like edges of the two periods must agree within a tenth of the band, or the run is not in its periodic state and prints no figure.

signoff runs the deck through the command bench ``benches/settling_run.py``. With the wire resistance of the extracted netlist kept, three instances of the block took 10 to 20 min of CPU a corner, and some corners took longer still. The command therefore joins the pieces of every net, which keeps every extracted capacitance and drops the wire resistance, as a capacitance-only extraction gives the block; a corner then takes about 90 s. Single wire resistors of the extraction reach 42 MOhm on outn and 384 kOhm on the gate nets, as branches of Magic's resistance network, but reduced to the resistance from a pin to each device terminal (a scratch calculation with numpy on the extraction of 2026-12-23) a net measures at most 231 Ohm on outp and outn, 37 Ohm on vrefp and vrefm, 146 Ohm on vcm, 338 Ohm on vss and 716 Ohm on vdd, against 1.6 MOhm for a resistor and about 1 kOhm for a conducting switch. The joined block reads between 0.06 ns shorter and 0.16 ns longer than the block with its wire resistance, and a run of the deck of commit 5710793 with the wire resistance kept at ss_hot (a scratch folder with signoff's header and cells of that corner, 2026-12-23, 926 s of CPU) read 38.98 ns, 0.06 ns under the joined block's 39.04 ns. The row is judged on the joined block. ngspice's KLU solver, which would make the run with wire resistance cheaper, failed it (ss_hot, 2026-12-23): the operating point needed source stepping and the transient stopped at its first time point with a time step too small at a gate net, and with a 1 kOhm load on each copied output it stopped 0.1 ps after the start, at a replay branch. The deck keeps the default solver.

The 16-segment comparison of ``python3 doc/settling/compare.py segments CORNER`` runs the schematic twice in the same deck, with each resistor stripe as one kit device (whose model puts the stripe's substrate capacitance at its two ends, as extraction does) and as 16 kit segments in series. Its difference is added to the extracted figure, and the sum is the figure the design must meet.

======== ============ ======== =========================== =========
corner   wire R kept  joined   16 segments less 2 pieces   carried
======== ============ ======== =========================== =========
tt       37.06        37.19    +4.39                       41.58
tt_cold  36.19        36.35    +5.05                       41.40
tt_hot   37.59        37.73    +4.27                       42.00
ss_cold  35.59        35.72    +6.78                       42.50
ss_hot   39.10        39.04    +7.04                       46.08
ff_cold  35.40        35.51    +3.24                       38.75
ff_hot   35.66        35.80    +2.79                       38.59
======== ============ ======== =========================== =========

All figures are in ns. "wire R kept" is ``signoff sim signoff/dac.toml settling`` of 2026-12-22, with the two-period deck of that day run on the extracted netlist as it stands; "joined" is row settling of the clean-clone CI run of commit b363866 (under CI budget), which equals the column as it stood from an earlier run; the segment differences are from ``compare.py segments`` on 2026-12-23. The extraction lumps each stripe's substrate capacitance at its ends, which hides a tail of about 0.2 nA with a time constant near 30 ns, so the split stripes settle later; the sum is carried at every corner, and the worst, 46.1 ns at ss_hot, meets the 50 ns of the row. The figure is set mostly by the inner-node capacitance, which the on-switch charges while the virtual ground settles.

The first period of the run is not judged. The run starts with the integrator forced to rest, so the virtual grounds start equal, and their difference comes within 4 % of the offset that the held code gives it (478 uV at ss_hot) only about 40 ns after the start (the virtual grounds of the four-period run below); the first data edge, 10 ns after the start, falls into that transient. A one-period deck judged on that edge (``compare.py segments`` and ``signoff sim``, 2026-12-23) read up to 13.69 ns more with 16 segments than with 2 pieces at ss_hot, and 39.23 ns on the extracted block. That figure belongs to the bench's start and not to the block: with the first edge moved to 400 ns after the start, so that the element has held its state for 400 ns with settled virtual grounds, a scratch copy of the deck (one period, 2026-12-23, each edge judged alone with the functions of ``benches/settling.py``) gives the 16-segment differences below, within 0.39 ns of the periodic ones, and 39.23 ns on the extracted block at ss_hot (its falling edge; the rising edge after the hold takes 32.93 ns). The carried figure for an edge after a hold is 39.23 + 7.43 = 46.7 ns at ss_hot, within the 50 ns of the row; the extracted block was run with the hold at ss_hot only.

======== ============================= ==============================
corner   16 segments less 2, periodic  16 segments less 2, after hold
======== ============================= ==============================
tt       +4.39                         +4.46
tt_cold  +5.05                         +5.08
tt_hot   +4.27                         +4.33
ss_cold  +6.78                         +6.79
ss_hot   +7.04                         +7.43
ff_cold  +3.24                         +3.26
ff_hot   +2.79                         +2.82
======== ============================= ==============================

A four-period run of ``compare.py segments ss_hot`` from the start (2026-12-23) shows the same: only the first edge differs, and the second period, which the row judges, is within 0.12 ns of the fourth on every edge and output.

.. image:: feedback_dac/settling.png
   :alt: own current of elements 0 and 7 around the rising and the falling edge of the second period at ss_hot, with the 0.1 % band

``python3 doc/feedback_dac/plots.py settling`` draws the own currents around both edges of the judged period at the corner with the longest settling, ss_hot, from the run folders of ``signoff sim signoff/dac.toml settling`` (2026-12-23, the deck of the table).

The hand comparison of ``python3 doc/settling/compare.py hand`` (2026-12-23) replaces the block by ideal elements (3.2 MOhm resistors and ideal switches) in the same bench at 0.01 ns steps. Each virtual ground answers a current step with tau = (C + 15 Cn) / (C wt + 1/Rin), and the own current carries dV (1/R - Cn/tau) exp(-t/tau):

============================ ============ ========= ==========
inner-node capacitance       by hand, ns  bench, ns difference
============================ ============ ========= ==========
0                            1.80         1.80      -0.3 %
100 fF on every inner node   27.54        27.25     -1.1 %
============================ ============ ========= ==========

The deck's 1 ns step limit resolves ``settle_ns`` to about 0.2 ns against 0.2 ns steps (tt, 2026-12-22). On a scratch copy at tt with the mismatch of sample 1 and the wire resistance kept (one period, 2026-12-23), 2 ns and 4 ns steps moved the own current's tail by up to 60 pA and 140 pA and read 0.6 ns and 3 ns short, so the limit stays at 1 ns.

CI budget
---------

``.ci/run`` was run on a clean clone of commit b363866 with an empty HOME under ``taskset -c 0,1`` on 2026-12-23, while scratch ngspice runs used some of the other six cores. It passed in 1,948 s (32.5 min) against the budget of 60 min, with SIGNOFF PASS for both configurations and a clean work tree after the build. signoff printed 1,536 s for the DAC configuration's spec check (280 elements runs, the switch, element and model benches and the settling testbench at seven corners) and 338 s for its six planted faults, of which the short-resistor fault judges its 40 typical elements runs on row calibrated_error_tt. Its figures are those of Results, where they replaced, at the same digits, the figures of an earlier run of the five below; the logs kept of those five hold no figures, so the others were not compared.

Those five runs, on clean clones of commits bcd0371, debf559, f4c0c5e, 13974cd and 9d67a07 under the same conditions on 2026-12-23, took 2,479 s, 2,785 s (while ngspice runs of the settling study used the other six cores), 2,997 s, 2,663 s and 3,161 s, 41 to 53 min, with 1,907 to 2,494 s for the spec check and 495 to 582 s for the faults. In them the elements testbench solved each of its 31 points as a separate operating point from the zero start. Since commit 16fbdca one dc sweep walks the 31 points, so that each point's newton search starts from the solution of the point before, and the code and the removed element of each point are read back from the data and enable inputs as applied. At ngspice's default tolerances the sweep's solutions lay up to 1.2 pA from the separate operating points, which the residuals of disabled elements feel: in the CI run of commit 16fbdca, stopped after its elements runs, ss_cold sample 13 gave cal_ratio 0.0909 against 0.1015. The testbench therefore runs at reltol 1e-6, vntol 1e-9 and abstol 1e-15 (commit b363866); on a copy of that sample's run folder the sweep and the separate operating points then agree within 0.01 pA at every point, and both give 0.1015. In the run of commit b363866 an elements run took a median of 6 to 7 s at six corners and 16 s at ff_cold, where every point of the sweep falls back to gmin stepping (from the run folders' times, two runs at a time on the two cores). Timed the same way on a copy of tt sample 1 (2026-12-23), the sweep took 6.7 to 7.4 s and the separate operating points 10.5 to 12.2 s; about 3 s of each load the extracted netlist and the models.

The run of 2026-12-22 under the same conditions needed roughly 95 min, because its short-resistor fault ran all 280 elements runs again; the fault has since been judged on the 40 typical runs of row calibrated_error_tt.
