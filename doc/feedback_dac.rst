Feedback DAC
============

The feedback DAC of the third-order continuous-time modulator has 15 unit elements. In element k, ``rp_k`` runs from vrefp to the inner node ``np_k`` and ``rm_k`` from vrefm to ``nm_k``, 3.2 MOhm each. With ``d_k`` at 1 two steering switches connect ``np_k`` to outp and ``nm_k`` to outn, and with ``d_k`` at 0 two others cross them. The resistor currents never stop, so a data change only moves a constant current between the virtual grounds. With ``en_k`` at 0 the steering switches are off and two dump switches hold the inner nodes at vcm, which removes the element for calibration. The steering gates are ``gp = nand(d, en)`` and ``gn = nand(not d, en)``. A bridge capacitor from each inner node to the middle of its resistor lets the resistor's current follow a shift of the virtual grounds quickly (Settling).

=============== ==================================================== ===============================================
device          kit device and size                                  per element
=============== ==================================================== ===============================================
unit resistor   res_xhigh_po_0p69, two 507 um stripes in series      two (rp, rm)
steering switch pfet_01v8_lvt, 14 um as two 7 um fingers, L 0.35     four, interdigitated in pairs with dummy fingers
dump switch     pfet_01v8_lvt, 2 um, L 0.35                          two
gate drive      nfet_01v8 1 um, L 0.18, pfet_01v8 1.26 um, L 0.15    two NAND2 and an inverter
bridge          cap_mim_m3_1, 6.5 um by 2 um, about 30 fF            two, one per resistor
=============== ==================================================== ===============================================

The gate drive's nfets are 1 um by 0.18 um, the W/L of a 0.84 um device at the minimum length. At -40 C on the ff corner ngspice does not converge by newton iteration on a minimum-length nfet_01v8 whose gate is high and whose drain is held only by its own channel, as the stack node of a NAND2 is, so every operating point of the elements bench went through gmin stepping at ff_cold. At 0.18 um none does, and the equal W/L keeps the settling figure (the CI time report).

``make`` generates the block from ``specs/feedback_dac.yaml`` and writes its schematic, Magic script, GDS, LEF, DC bench deck and Verilog-A view under ``build/``. The view and the deck are written from templates with the kit's typical values and the switches' characterised on-resistance, as the views of every request are (Views of a request); rows model_agreement and element_model_agreement compare the views of the block and of one element with their extracted cells at tt.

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

The inner nodes ``np_0`` to ``np_14`` and ``nm_0`` to ``nm_14`` are labelled in the top cell, so a testbench can probe them.

Layout
------

The 60 stripes stand in one row at 0.90 um pitch. The left half holds elements 0, 14, 1, 13 and so on down to 7, alternating between rp and rm, and the right half mirrors it with the other resistor of each element, so a linear gradient cancels within every element. A dummy stripe tied to vss closes each end of the row, and a p+ substrate ring with li1 and met1 encloses the array. Both terminals of every resistor lie at the bottom edge and drop to one met2 channel track per net.

The bridge capacitors stand over the top ends of the stripes in two tiers, neighbouring resistors taking alternate tiers. Each bottom plate lies under the strap that joins its resistor's two stripes and reaches it through a via stack, and each top plate is reached by a wire that rises over the stripes from the inner node's terminal, on met2 to the lower tier and on met4 to the upper, so that no two neighbouring wires share a layer.

Under the array the 15 element columns stand in four bands of four (the last holds three), each a row of switches and two rows of gate drive, joined by met3 straps. The block straps of outp, outn, vcm, vdd and vss stand between the two halves of every band, so that no column lies more than two columns from them along the met2 tracks of its switch row. In each column the met4 drops of the inner nodes come first, at positions that differ for every band, and then the met3 straps of gn, gp, d, db and en. A data edge couples the steering gates into the inner nodes and the outputs, and gn, not gp, stands beside the last drop, because a data edge then kicks the common mode of the virtual grounds less.

.. image:: feedback_dac/layout.png
   :alt: the whole feedback DAC, turned so the stripes run left to right

.. image:: feedback_dac/bands.png
   :alt: the four bands of element columns under the array

``make update-views`` draws both pictures from the GDS. The block measures 58.19 um by 661.66 um, 38,675 um^2 (run Q), and ``tests/test_cells.py`` holds the generator's own placement to the GDS's bounding box within 0.01 um.

Layout check
------------

Extraction sees neither the dummies nor the ring nor the order of the units, so ``make check`` runs ``python3 -m sielay.layout_check`` on the GDS. It traces every stripe to a labelled net and compares the order of the units and the end dummies with the specification, and the ring must be one closed loop on tap, li1 and met1 around the stripes. In run A it found 62 stripes forming 30 units and two dummies, in order, inside a closed ring, and the planted faults (a missing end dummy, a 0.30 um ring gap, two swapped units, and the strap of ``rp_3`` left out for LVS) were all caught. A via3 on a bridge capacitor's plate reaches the top plate and not the metal3 under it, so the trace does not join a bottom plate to its inner node.

Calibration
-----------

The element errors are found as section 6.2 of Optimization of Power Consumption of a 15 bit Audio Continuous Time Delta-Sigma Modulator describes, from the averaged idle-channel output with one element removed at a time. ``sielay/calibration.py`` runs a model of the loop (equation 2.1) on the element values and disabled-element residuals that the elements testbench measures, 2^14 cycles per removal through a triangular window. Offsets of +4 and -4 code steps keep the codes at 9 and above while elements 0 to 7 are removed, and at 6 and below for elements 7 to 14, and a code that would switch the removed element voids the measurement.

Successive averages give D_k+1 - D_k, and their sums each element's error relative to element 0, held in 12-bit signed fields of 2^-16 D (+-3.1 %, saturating and counted in ``cal_out_of_range``). The table word w(c) is the estimated code level, scaled so that w(15) - w(0) = 30.

Each average also carries the code errors of the codes in its window, so the averages are corrected three times with the code errors of the previous estimate. On 5,000 element sets at 0.12 % sigma (run C):

=========== ====== ======== ====== ====== ==========
corrections worst  99.9 %   99 %   median over 0.125
=========== ====== ======== ====== ====== ==========
0           0.1597 0.1115   0.0724 0.0140 3
3           0.0237 0.0163   0.0113 0.0036 0
=========== ====== ======== ====== ====== ==========

The table is also solved directly with ``numpy.linalg.solve`` (equations 6.1 to 6.3), and the two must agree within one field step. A run whose largest code error is under 10 field steps prints no ``cal_ratio``, so the calibrated-error row is judged on Monte Carlo samples, where a missing figure fails.

Results
-------

Every figure of the table is from run Q, on the extracted block, but that of settling_step4, which is from run W.

==================== ===================================== =========== ============ ======================
row                  figure                                limit       worst        at
==================== ===================================== =========== ============ ======================
unit_current         mean element step                     445 to 492  468.97 nA    tt alone
unit_mismatch        element variance, mean of 40 samples  0.04 %^2    0.0142 %^2   every corner
switch_error         drop across the conducting switch     0.1 %       0.0768 %     ss_cold
switch_error_ss_1v89 the same at vdd 1.89 V                0.1 %       0.0889 %     ss_cold
calibrated_error     corrected over uncorrected code error 0.125       0.1151       ss_cold, sample 1 of 40
calibrated_error_tt  the same, typical samples only        0.125       0.0382       tt, sample 13
area                 block area                            40,000 um^2 38,675 um^2
settling             element current within 0.1 %,         50 ns       36.39 ns     ss_hot
                     code step of two
settling_step4       element 0 within 0.1 %, code step of  50 ns       44.14 ns     ss_hot
                     four, stripes as 4 segments
==================== ===================================== =========== ============ ======================

The element current follows the sheet resistance at the res corners (about 15 %), as the modulator's input resistors do, so row unit_current is held at tt alone. The calibrated-error figure is the worst of the 40 samples that CI runs at each corner. Samples beyond those 40 at ss_cold miss the row: of 300 fixed-seed samples there, 4 are over 0.125, the worst 0.1538 (run U). The row stays in ``signoff/pending`` until a run of the further samples meets it.

Row calibrated_error_tt, the project's own, holds the typical samples of calibrated_error, so that the short-resistor fault is judged on 40 runs rather than 280. The settling figures are under Settling.

The calibrated-error figure is 0.032 to 0.057 at the other corners. Its worst samples are well matched parts, whose raw code error is small, with the currents that disabled elements still give, up to 0.025 nA (about 5e-5 D), which enter the measured differences but not the code levels. Part of the residual comes from the met2 tracks that the elements of a band share on outp and outn, because the other elements' currents move the track voltage that an element's switch sees, the more so the farther the element lies from the block straps. That is why the straps stand between the halves of every band. The rest comes from the devices and the other nets. Over the 300 samples at ss_cold the largest residual of a sample averages 0.0164 nA. A sample's figure also moves with the mismatch that its devices draw, and every layout that lists its devices in another order draws other parts: the same extraction with its MOS devices listed in another order reads 0.0373 where it read 0.0177 in one sample at ss_cold, and it moves by one field step where a field lies within a femtoampere of a rounding boundary (the CI time report, Agreement).

.. image:: feedback_dac/element_deviation.png
   :alt: histogram of the element deviations over the 40 samples at tt

.. image:: feedback_dac/code_error.png
   :alt: code error of the sample at tt with the largest one, before and after calibration

Both pictures are from run Q. The element sigma at tt, about 0.12 %, is what the kit's mismatch coefficient predicts.

Settling
--------

A step of k elements in the code shifts the virtual grounds by about 0.55 mV per element, the input that the integrator needs for its new slope, and every conducting element's current follows that shift through its resistor. The substrate capacitance spread along the resistor's 1014 um would draw the current's answer out into a tail of some tens of ns. The bridge capacitor carries the charge that the middle of the resistor needs as soon as the inner node moves, so that slow part of the tail all but goes. What remains is set by the inner-node capacitance, which the conducting switch charges while the virtual grounds settle, and by how far a data edge kicks the virtual grounds, which the order of the gate straps keeps small (Layout).

``benches/settling.sp`` drives a behavioural first integrator (82 dB, 33.7 MHz, 200 kOhm, 4 pF per side) from the extracted block, with elements 0 and 7 toggling at 1.536 MHz, a code step of two elements between codes 6 and 8. A replay instance of each has the element disabled and its outputs driven by copies of the virtual grounds, so the difference of the two is the element's own current. ``benches/settling.py`` judges both edges of the last period, after the first has brought the toggling into its periodic state, from the 50 % point of the data edge until each output's own current stays within 0.1 % of its final value, and fails a run whose final current still moves from one period to the next.

``benches/settling_run.py`` joins the pieces of every extracted net, which keeps the capacitance and drops the wire resistance. A corner then takes about 90 s instead of 10 to 20 min and reads within 0.16 ns of the block with its wire resistance (runs A and E).

The loop makes code steps of three and four below overload. ``benches/settling_steps.sp`` toggles element 0 together with elements 8, 9 and 10, a code step of four between codes 7 and 11, with elements 1 to 7 held on and 11 to 14 held off. Its command, ``python3 benches/settling_run.py benches/settling_steps.sp --segments 4 --probe 0``, joins the nets as for the step of two and splits every res_xhigh_po stripe into 4 kit segments in series on the stripe's own substrate net, which spreads the capacitance that the extraction puts at the stripe's two ends along it. It also moves the output ends of element 0's eight steering switches onto nets of their own, each joined to its output by a 0 V source inside the block, and the deck takes element 0's own current from those sources, with one instance of the block where a replay takes two. The probes count all that element 0's switches carry into the outputs, also while it is disabled, and none of what its nodes couple into the outputs elsewhere. At ss_hot they read 44.14 ns, where a replay on the same netlist reads 43.33 ns and a replay with probes in both instances 43.78 ns, and at tt they read 41.36 ns against 40.98 ns (run Y). ``python3 doc/settling/compare.py steps NETLIST CORNER`` runs the same deck on an extracted netlist, joined and split in the same way, with element 0 toggling together with elements 8 and 9 (a step of three, codes 7 and 10) and with every element toggling (codes 0 and 15):

======== =========== =========== =========== ==========
corner   step of 2   step of 3   step of 4   0 to 15
======== =========== =========== =========== ==========
tt       35.68       38.94       41.36       52.64
tt_cold  35.18                   40.98
tt_hot   35.92                   41.52
ss_cold  35.25                   41.55
ss_hot   36.39       41.56       44.14       55.14
ff_cold  34.48                   39.51
ff_hot   35.34                   39.69
======== =========== =========== =========== ==========

Figures are in ns, the step of two from run Q, the step of four from run W and the others from run T on run Q's extraction. Row settling holds the step of two and row settling_step4 the step of four to 50 ns. The full-scale step, which the loop makes only in overload, settles in 55.1 ns at ss_hot; it is recorded without a limit. With its stripes as 16 segments the step of four reads 44.67 ns at ss_hot (run V).

The step of two is judged on the stripes as extracted. ``python3 doc/settling/compare.py segments CORNER`` runs the schematic with each stripe as one kit device and as 16 segments, and the difference is carried:

======== ============ ============================ =========
corner   extracted    16 segments less 2 pieces    carried
======== ============ ============================ =========
tt       35.68        +3.24                        38.92
tt_cold  35.18        +3.25                        38.43
tt_hot   35.92        +3.08                        39.00
ss_cold  35.25        +3.84                        39.09
ss_hot   36.39        +6.02                        42.41
ff_cold  34.48        +2.56                        37.04
ff_hot   35.34        +1.50                        36.84
======== ============ ============================ =========

Figures are in ns, extracted from run Q and differences from run S. The worst, 42.4 ns at ss_hot, meets the row's 50 ns. The design review asks the two to agree within 5 ns, which they do not at ss_hot, so that item is open in ``signoff/pending``. The bench of the step of four splits its stripes itself, and its figure is not corrected for the 0.53 ns that 16 segments add at ss_hot.

.. image:: feedback_dac/settling.png
   :alt: own current of elements 0 and 7 around the rising and the falling edge of the second period at ss_hot, with the 0.1 % band

The picture shows the own currents of the step of two around both judged edges at ss_hot (run R).

``python3 doc/settling/compare.py hand`` puts ideal elements into the bench, against tau = (C + 15 Cn) / (C wt + 1/Rin) and an own-current tail of dV (1/R - Cn/tau) exp(-t/tau) (run B):

========================== ============ ========= ==========
inner-node capacitance     by hand, ns  bench, ns difference
========================== ============ ========= ==========
0                          1.80         1.80      -0.3 %
100 fF on every inner node 27.54        27.25     -1.1 %
========================== ============ ========= ==========

Least-area study
----------------

``make study`` runs ``study/dac_study.py``: an Optuna study with the constrained TPE sampler (seed 20261223, 200 trials asked four at a time) and, beside it, the exhaustive grid over the same 810 points, both with the same evaluation code. The study writes ``study/trials.csv`` and the grid ``study/grid.csv``; ``dac_study.py winner`` writes the least-area feasible trial's sizes into the generated sizes sections of ``specs/feedback_dac.yaml`` and ``specs/dac_element.yaml``, or the hand-chosen sizes where no trial is feasible. The runs of this section predate the bridge capacitors and the block straps between the halves of the bands, and the study's estimates of what extraction adds were fitted to the block without them.

================ ===================================== ==================================================
parameter        values                                note
================ ===================================== ==================================================
resistor width   0.35, 0.69, 1.41, 2.85, 5.73 um       the kit's list
stripes per unit 2, 4, 6
stripe pitch     width + 0.21 um                       the least the request accepts
stripe length    3.2 MOhm per unit at tt, 27 C         507.2 um at 0.69 um and two stripes
steering switch  12, 14, 16 um as 1, 2 or 4 fingers    12 um the least by design-review finding 11
dump switch      0.42, 2 um
columns per band 4, 5, 8                               ``per_band`` of the block spec
================ ===================================== ==================================================

A point is first drawn by the generator, whose placement gives its area; a point that the generator refuses is infeasible with the generator's words. A point whose area is not below the hand-sized block's 38,637 um^2 cannot be the winner and is not simulated ("not judged" in the tables). The rest are judged in this order, each stopping the trial when it fails:

========================= ================================================================================== =============
constraint                how                                                                                limit
========================= ================================================================================== =============
element sigma             the kit's body and head mismatch coefficients over sqrt(w l) and sqrt(w)           0.2 %
unit current              DC on the schematic at tt, every element at data 1                                 445 to 492 nA
switch error              the same DC deck, both data states, worst element, at the seven corners and at     0.1 %
                          ss, 1.89 V, -40 C, res low
settling                  ``benches/settling.sp`` on the schematic with every stripe as 16 kit segments, at  50 ns
                          ss_hot and at the locked corner of the trial's largest switch error
========================= ================================================================================== =============

Every ngspice run has its own folder and one thread, and ends on ngspice's own iteration limits; a run that fails or prints a figure missing, twice, or not as a finite number makes its trial infeasible with that reason. The schematic carries three estimates of what extraction adds, each fitted once to the extraction of the hand-sized block (run H): the diffusion of every transistor, a 0.29 um strip beside each gate, halved where two steering fingers share it; 169.6 Ohm between each element's steering switches and outp or outn; and on each inner node 21.87 fF, scaled with the channel's width, plus 0.1829 fF per um of its metal4 drop (1.4 fF rms off the 30 extracted nodes).

The hand-sized block through the study's evaluation (run K) against its extracted rows (run H):

===================== ============================ ===================== ================================
figure                study, schematic + estimates extracted             note
===================== ============================ ===================== ================================
switch error, 1.89 V  0.0900 % (0.0838 % without)  0.0900 %              the resistance was fitted here
switch error, ss_cold 0.0778 %                     0.0778 %              not fitted; the same resistance
settling, ss_hot      39.31 ns                     46.08 ns carried      39.04 ns extracted + 7.04 ns
unit current, tt      468.8 nA                     469.0 nA
===================== ============================ ===================== ================================

The study's settling figure is 6.8 ns shorter than the one the row is held to: the estimates add 4.5 ns to the bare schematic, where extraction adds 11.3 ns. The study should have used the carried figure, extracted settling plus the 16-segment difference, or an estimate fitted to it; in the final runs no point below the hand-sized area reached the settling constraint, so it decided nothing there.

.. image:: feedback_dac/study_area.png
   :alt: area of each of the 200 trials against its number, on a log scale, with the hand-sized block's area

.. image:: feedback_dac/study_switch.png
   :alt: area against worst switch error of every simulated point

=== ================================ ======== ========= ========= ===========================================
run what                             points   ngspice   feasible  least feasible area
=== ================================ ======== ========= ========= ===========================================
G1  grid, before the generator       810      88        4         38,013 um^2: 0.69 um, 2 stripes, 14 um as
    checks                                                        1 finger, 0.42 um dump, 5 columns per band
S1  study, 48 trials, the same code  48       8         0         none; trial 16 at 37,663 um^2 missed the
                                                                  switch error, 0.1027 %
W1  sign-off of G1's best             1        signoff   0         DRC, LVS and LEF failed
G2  grid                             810      16        0         none below 38,637 um^2
S2  study, 200 trials                200      0         0         none below 38,637 um^2
=== ================================ ======== ========= ========= ===========================================

G1's best, 1.6 % under the hand-sized block, failed its sign-off (run W1): Magic found 56 metal3 spacing errors and 195 latch-up (LU.3) errors in the block and 13 LU.3 errors in the element, and LVS found the data ports shorted. The generator had drawn what it could not draw clean: with five columns per band, or one wide finger, a column's 15 (or 13) straps and drops at 0.9 um no longer fit its width, and a 14 um finger's diffusion lies 16.6 um from its tap. The generator now refuses both (``tests/test_generator_limits.py`` holds each limit, 12.36 um inside and 12.37 um past the latch-up one), and the same points became infeasible in G2 and S2. The sign-off confirmed the generator's area, 38,013 um^2 in both. A run of S1's code to 200 trials, stopped at trial 124 when W1 failed, had reached G1's best at trial 86.

In G2 the only points under the hand-sized area that the generator draws are 12 um switches as two fingers with four columns per band (38,415 um^2), whose switch error at ss, 1.89 V, -40 C is 0.1046 %. No point is feasible below the hand-sized block, so its sizes stay; the sizes sections say so. S2 found none either, in 200 trials and no ngspice run, against the grid's 16 runs over 810 points: it never drew the one point that the grid simulated, so the study did not show that it comes within 2 % of the grid's best in a quarter of the grid's runs, both having no feasible point below the hand-sized area.

CI budget
---------

``.ci/run`` passed in 2,186 s (36.4 min) on 2 cores against 60 min (run H), 1,611 s of it the DAC configuration's spec check and 406 s its six faults; in run A it had taken 1,948 s. The CI time report gives the time of each later CI run and where it goes. Since then the elements bench runs on the extracted block without its capacitors, which carry no current in the dc sweep, and the gate drive's nfets are 0.18 um long, so no point of an elements run falls back to gmin stepping: a typical run takes about 4.5 s of CPU, and one at ff_cold about as much, where with 0.15 um nfets every point there went through gmin stepping.

Runs
----

=== ========== ======= ===========================================================================================
run date       commit  what was run
=== ========== ======= ===========================================================================================
A   2026-12-23 b363866 ``HOME=$(mktemp -d) bash .ci/run`` on a clean clone under ``taskset -c 0,1``
B   2026-12-23 8b5ee94 ``python3 doc/settling/compare.py segments CORNER`` at each corner, and ``compare.py hand``
C   2026-12-23 8b5ee94 ``python3 doc/feedback_dac/calibration_study.py``
E   2026-12-22 fe70259 ``signoff sim`` of the settling deck on the extracted netlist with its wire resistance kept
H   2026-12-23 da09821 ``HOME=$(mktemp -d) bash .ci/run`` on a clean clone under ``taskset -c 0,1``
K   2026-12-23 b000b65 ``Evaluator.evaluate`` of ``study/dac_study.py`` on the hand-sized point (0.69 um, 2 stripes, 14 um as 2 fingers, 2 um dump, 4 columns), with the stripe at the study's 507.2 um
G1  2026-12-23 none    ``python3 study/dac_study.py grid`` on the work tree before the generator checks, not committed
S1  2026-12-23 none    ``python3 study/dac_study.py study`` with 48 trials on the same work tree
W1  2026-12-23 none    ``signoff run signoff/dac.toml`` on a scratch copy with G1's best written by ``dac_study.py winner``, ``make characterisation`` and ``make update-views``
G2  2026-12-23 b000b65 ``python3 study/dac_study.py grid``, which wrote ``study/grid.csv``
S2  2026-12-23 b000b65 ``python3 study/dac_study.py study``, which wrote ``study/trials.csv``
Q   2026-12-26 520b4eb ``signoff run signoff/dac.toml`` on the work tree
R   2026-12-26 520b4eb ``signoff sim signoff/dac.toml settling`` on the work tree
S   2026-12-26 520b4eb ``python3 doc/settling/compare.py segments CORNER`` at each corner
T   2026-12-26 f9a5cd9 ``python3 doc/settling/compare.py steps NETLIST tt ss_hot`` on run Q's extracted ``feedback_dac.spice``
U   2026-12-26 31cfbcd ``signoff sim signoff/dac.toml elements --corner ss_cold --samples 300`` on the work tree
V   2026-12-26 f9a5cd9 ``python3 benches/settling_run.py benches/settling_steps.sp --segments 16 --probe 0`` on a copy of run Q's folder of ss_hot
W   2026-12-26 f9a5cd9 ``signoff sim signoff/dac.toml settling_steps`` on the work tree
Y   2026-12-26 f9a5cd9 ``benches/settling_run.py`` with ``--segments 4`` on copies of run Q's folders of tt and ss_hot: the deck of 31cfbcd, which has a replay, and that deck with probes in both instances, against the deck with ``--probe 0``
=== ========== ======= ===========================================================================================

The settling deck's working lines are the same in every commit named. ``python3 doc/feedback_dac/plots.py`` redraws the result pictures from the folders of runs Q and R, and needs matplotlib (``doc/requirements.txt``).
