CI time
=======

``.ci/run`` installs the tools, builds every view with ``make`` and runs ``make check``: the project's layout check, ``signoff run`` on the three configurations side by side, the tests and the capacitor check. The limit is 60 minutes on 2 cores, and the target is 40 minutes, so that the benches of the next issues fit. Every time here is from a clean clone of the named commit run as ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` on an 8-core machine, and every CPU figure is ngspice's own accounting (``rusage all``) of a copy of a run folder rerun on one core, or where it says so the whole command's. Newton iteration counts are ngspice's own and exact.

The tests start once two of the three configurations have ended, so that they run on the cores that those leave. The last configuration ends in faults, which signoff runs on one core.

Runs
----

=== ========== ======= ======= =====================================================================================
run date       commit  time    what else ran on the machine
=== ========== ======= ======= =====================================================================================
P1  2026-12-25 e93f301 3,661 s run P2 on cores 2 and 3 for its last 36 minutes, and probes on cores 4 to 7
P2  2026-12-25 ab20f16 2,861 s run P1 for its first 34 minutes, and probes
P3  2026-12-25 0c97b8e 2,813 s probes, some of them under valgrind, and the tests, on cores 4 to 7
F1  2026-12-25 d4e58af failed  run F2 on cores 2 and 3; stopped at 41 minutes, after the attenuator failed
F2  2026-12-25 d4e58af failed  run F1 on cores 0 and 1 (F2 ran under ``taskset -c 2,3``); stopped with F1
G1  2026-12-25 42d5a51 2,585 s nothing
G2  2026-12-25 badb113 2,716 s nothing
Q1  2026-12-25 ab20f16         probes: copies of run folders of P1 and P2, rerun on core 7
T0  2026-12-25 777cdba 2,042 s for about ten minutes, two one-run ``signoff sim`` commands and three settling decks on cores 4 to 6
R1  2026-12-25 badb113         ``signoff run`` of the DAC's and the attenuator's configurations with ``-j 2`` each, on a clean clone, beside R2
R2  2026-12-25 a7f1ea9         the same, beside R1
Q2  2026-12-25                 probes: copies of run folders of R1 and R2 rerun on one core, and the decks of this report
T1  2026-12-25 13cc803 1,983 s nothing
T2  2026-12-25 13cc803 2,219 s nothing
T4  2026-12-25 45758df 2,628 s nothing
X1  2026-12-26 ab034f2 3,565 s three short runs of the settling tests, under 10 s each
=== ========== ======= ======= =====================================================================================

Runs T1 and T2 of 13cc803, which holds every cut below, took 1,983 s and 2,219 s with the machine to themselves, under the 40-minute target of 2,400 s. Run T4 of 45758df, which differs from 13cc803 in comments and documents only, took 2,628 s with the machine as quiet: its tests took 504 s and the DAC's spec check 2,286 s, against 216 s and 1,751 s in T1. The machine alone moves a run by a third, so the target is met with little room. Before the gate drive's nfets were lengthened no run had shown the target: the fastest, G1, took 2,585 s (43.1 minutes) with the machine to itself, and G2 of the next commit, a document change, 2,716 s. Run T0 was of the first form of that change, 0.84 um by 0.18 um nfets, which the final form replaced to keep the settling figure (Cuts); its benches cost the same. Runs F1 and F2 had bypass in the steps and distortion sweeps, and the steps run at ff_cold read a step error of 26.05 dB against 0.0014 dB, so row step_error failed and bypass was taken out again (Tried and not taken). Runs P2 and P3 were made on branch commits with the trees of ab20f16 and 0c97b8e. The clean-clone run of 73cb063 that opened this work took 3,564 s with the configurations one after the other: the DAC's spec check 1,974 s, its faults 417 s, the attenuator's spec check 778 s and the tests 260 s on one core. On this machine the same ngspice run takes up to twice as long when the other cores are busy, so runs are compared only where they ran alike, and the instruction counts of valgrind's callgrind decide where a cut is smaller than that spread.

Where the time goes
-------------------

Stages as ``make check`` printed them, and each configuration's checks as signoff printed them, in seconds:

================================ ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
stage                            P1     P2     P3     F1     F2     G1     T0     T1     T2         X1
================================ ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
whole run                        3,661  2,861  2,813                2,585  2,042  1,983  2,219   3,565
tests                            153    158    370                  327    334    216    284       540
signoff, all configurations      3,475  2,681  2,794                2,560  2,023  1,964  2,197   3,537
DAC: lef, lvs, drc, pex          152    171    118    138    135    149    111    91     139       177
DAC: spec                        3,046  2,422  2,506                2,328  1,860  1,751  1,954   3,056
DAC: faults                      429    258    286                  230    163    212    241       479
attenuator: lef, lvs, drc, pex   112    119    91     105    100    104    84     74     86        121
attenuator: spec                 2,037  1,987  1,869  2,173  2,199  1,700  1,251  1,275  1,420   1,840
attenuator: faults               224    174    187    167    173    150    142    148    123       237
primitives: every check          131    137    110    109    110    123    70     62     76         98
================================ ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

In P1 and P2 the tests ran before signoff on both cores. In P3 and G1 they ran after the primitives' and the attenuator's configurations, beside the DAC's spec check and faults, and their time is part of signoff's. In G1 the DAC's configuration ended 707 s after the attenuator's, and the tests took 327 s of that. In T0 it ended 630 s after, the tests took 334 s of that, and the DAC's faults, which signoff runs on one core, were alone for their 163 s. In T1 it ended 540 s after, and the tests took 216 s of that, and in T2 653 s after, of which the tests took 284 s. T2 ran about 12 % slower than T1 in every stage, with the machine as quiet.

Run X1 is of the feedback DAC with its bridge capacitors and row settling_step4, whose bench then had a replay instance. The DAC's configuration ended 1,458 s after the attenuator's, and its faults took the last 479 s, 430 s of them the short_resistor fault's 40 elements runs on one core with the other idle. The unchanged deck of the step of two took 74 s alone at tt on copies of run folders, where Q1 had measured 62 s, so the machine ran about a fifth slower than in the runs before. Since X1 the bench of the step of four reads element 0's own current from probes in one instance of the block, about 37 s a corner where the replay took 74 s (the feedback DAC datasheet, Settling).

Each bench's runs in one CI run, and the CPU time of one run before and after the cuts (run Q1):

.. list-table::
   :header-rows: 1
   :widths: 12 40 6 20 16

   * - bench
     - runs in CI
     - runs
     - before
     - after
   * - elements
     - 40 samples at each of 7 corners, the typical run, the short_resistor fault's 40
     - 321
     - 6.8 s at tt, 19.2 s at ff_cold
     - 3.9 s, 10.2 s
   * - steps
     - 7 corners, 40 samples, ss_cold at 1.89 V, one run for each of 2 faults
     - 50
     - 21.4 s at tt, 206 s at ff_cold
     - 20.6 s, 158 s
   * - distortion
     - 7 corners
     - 7
     - 17.1 s at tt, 60 s at ff_cold
     - 17.0 s, 45 s
   * - settling
     - 7 corners
     - 7
     - 62 s
     - 62 s
   * - settling_steps
     - 7 corners
     - 7
     - 74 s, two instances
     - 37 s, one instance

The after column of steps and distortion is with the capacitors left out and, at ff_cold, with ``noopiter``.

ngspice's accounting of one typical elements run:

=========================== ========== ==========
figure                      before     after
=========================== ========== ==========
newton iterations           576        576
circuit equations           4,241      4,241
matrix load                 1.71 s     1.52 s
matrix factor (KLU)         2.46 s     0.55 s
netlist loading, expansion  1.74 s     1.34 s
=========================== ========== ==========

The 31 points of the elements sweep cost 10 to 12 newton iterations each for the codes and 18 to 26 for the removals at tt, 526 in all (the same deck swept to each point in turn, run Q2). signoff's start-up file selects ngspice's HSPICE compatibility mode (``ngbehavior=hsa``), and in that mode ngspice solves every point of a dc sweep as an operating point from scratch, not from the point before. A level-1 nfet deck whose sweep changes nothing between six points goes to gmin stepping at every point under ``noopiter`` with the mode and at none without it, and the elements sweep with nothing changed between its 31 points costs 372 iterations with the mode and 88 without. The order of the points therefore does not bear on an elements run, and since the bench reads signoff's start-up file as it is, the mode stays. A removal costs more because the removed element's gate drive holds a stack node between two nfets that are both off.

While the gate drive's and the decoder's nfets were 0.84 um by 0.15 um, the kit's nfet_01v8 at ff_cold with its gate at 1.89 V and its drain held near 0 V by nothing but its own channel did not converge by newton iteration at all (an inverter alone ran to ``itl1`` = 500), so every point of the elements sweep went to gmin stepping, as did all 208 points of the steps sweep and 51 of the 533 of the distortion sweep, and at tt 6 points of a steps run did. In run R1 that made 1,240 gmin fallbacks in the 281 elements runs, 472 in the 48 steps runs and 68 in the 7 distortion runs. With the nfets at 1 um by 0.18 um (run R2) no elements run has one, the steps runs have 5 at ff_cold, 3 at ss_cold and 35 over the 40 samples, and the distortion runs 5 at ff_cold and 3 at ss_cold.

In the settling bench the matrix load of the three blocks' 1,080 transistors is 38 s of the 62 s, the factor 7 s.

The compatibility mode also changes how ngspice expands the kit's devices. The kit's MOS models are subcircuits that hold every bin's model card, and in the mode ngspice keeps only the bins that an instance's W and L fall in. 800 pfet_01v8_lvt instances expand in 0.93 s and 307 MB with the mode, and in 4.0 s and 444 MB without, where the expansion grows faster than the count of instances (0.47 s, 1.31 s, 3.92 s and 12.5 s for 200, 400, 800 and 1,600). The attenuator's benches run without the mode, so a steps run spends about 3.5 s expanding its 844 kit instances, where the DAC's elements run spends 1.3 s on 422.

Newton iterations and gmin fallbacks of one run of each dc bench before and after the gate drive change, each deck rerun from a copy of its run folder of R1 and R2, and the CPU time of the bench's whole command on the same copies, the median of 5 runs (3 for the runs at ff_cold of steps and distortion) taken in turn before and after on one core, four benches at a time on four cores (run Q2):

=========== ================ ====================== ====================== ============ ============
bench       run              iterations before      iterations after       CPU before   CPU after
=========== ================ ====================== ====================== ============ ============
elements    tt               551                    526                    4.9 s        4.9 s
elements    ff_cold sample 1 1,832, 31 through gmin 570                    11.8 s       5.1 s
steps       tt               4,629, 8 through gmin  3,584                  21.8 s       19.0 s
steps       ff_cold          59,713, 208            5,137, 5               119 s        14.3 s
distortion  tt               4,271, 8               3,115                  10.5 s       8.5 s
distortion  ff_cold          15,884, 51             4,456, 5               24.5 s       11.3 s
=========== ================ ====================== ====================== ============ ============

Cuts
----

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - cut
     - effect
   * - the elements bench without the extracted capacitors (``benches/elements_run.py``)
     - a typical run 6.8 s to 3.9 s, ff_cold 19.2 s to 10.2 s (run Q1): the 7,377 capacitors carry no current in the dc sweep but made the matrix that KLU factors at every iteration 4.5 times as costly
   * - the attenuator's dc benches without the capacitors
     - a steps run 21.4 s to 20.6 s, distortion 17.1 s to 17.0 s
   * - ``noopiter`` in the steps and distortion sweeps
     - a point that fails goes to gmin stepping at once: at tt 5,189 newton iterations to 4,583, at ff_cold 80,621 to 59,713 (206 s to 158 s), distortion at ff_cold 20,747 to 15,884 (60 s to 45 s)
   * - the calibration loop with fewer numpy calls a cycle
     - 0.72 to 0.80 s to 0.41 to 0.43 s an elements run, bit for bit the same (``test_loop_equals_the_plain_loop_bit_for_bit``)
   * - the tests in two halves side by side
     - 260 s on one core to 153 to 158 s on two
   * - the configurations side by side, the tests after two of them
     - the last configuration's single-core faults no longer leave the other core idle
   * - the nfets of the DAC's gate drive and of the attenuator's decoder at 1 um by 0.18 um, the W/L of the 0.84 um by 0.15 um devices they replace; ``noopiter`` out of the elements deck
     - no gmin fallback in an elements run, and 43 in the 48 steps runs where there were 472 (Where the time goes); the steps sweep at ff_cold 59,713 newton iterations to 5,137, the elements sweep there 1,832 to 570; whole CI runs 2,585 s (G1) and 2,716 s (G2) to 1,983 s and 2,219 s (T1, T2)

Every corner, sample, row and fault is kept, no extraction is changed, and ngspice reads signoff's start-up file as before, the attenuator's benches still without the compatibility mode (the attenuator datasheet, Steps and trim). Each dc bench keeps every extracted resistor and device.

The last cut is a change of the design, not of a bench, and the generator, the layouts and every view follow it. The attenuator and the DAC element grow by 0.16 um in height, and the feedback DAC, with four bands of element columns, by 0.64 um (38,637 um^2 to 38,675 um^2). A gate drive of 0.84 um by 0.18 um (run T0) was tried first, and its weaker pull-down moved the settling figure at ss_hot from 39.04 ns to 39.68 ns; at 1 um it reads 38.94 ns (Agreement). Under the compatibility mode every point of an elements run is an operating point from scratch, and ``noopiter`` would send each one to gmin stepping, so it is left out of the elements deck; the steps and distortion decks keep it, since without the mode it acts only on a point that fails.

Tried and not taken:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - attempt
     - result
   * - the steps in Gray order of step and word, so that one input bit changes between settings
     - 6,616 newton iterations and 10 gmin fallbacks against 5,166 and 6 at tt
   * - one dc sweep per step, each from a cold start
     - 5,034 iterations, the same 6 fallbacks
   * - the joined settling netlist's parallel capacitors merged
     - 7,377 capacitors became 2,242, the same 1,559 time points and no shorter run
   * - KLU in the settling bench
     - factor 7.0 s to 3.8 s of a 62 s run at tt; not taken, because KLU has failed on this deck before
   * - ``bypass=1`` in the steps and distortion sweeps
     - 8.8 % fewer instructions in the first 48 points of a steps run at tt (34.5e9 against 37.9e9, callgrind), the same figures there and in distortion at every corner, but a step error of 26.05 dB at ff_cold, where every point goes through gmin stepping (runs F1 and F2)
   * - ``bypass=1`` in the elements sweep
     - 2.7 % fewer instructions
   * - bypass in the settling bench
     - 61.5 s against 62 s
   * - gmin stepping factor 100 and 1,000 at ff_cold (elements)
     - 1,831 iterations became 4,798 and 1,143
   * - the elements sweep in another order: the removals at code 3 right after code 3, and those at code 12 right after code 12
     - 533 newton iterations against 534 at tt, since every point is an operating point from scratch under the compatibility mode
   * - the steps sweep with the input held at +0.6 V while the words rise and at -0.6 V while they fall, within each step
     - 3,995 newton iterations against 3,794 at tt
   * - the steps bench under signoff's start-up file with its compatibility mode and without ``noopiter``
     - the expansion 3.5 s to 0.9 s, but the 208 points of a steps run at tt 3,794 newton iterations to 8,225 and 6 s to 31 s
   * - the settling bench with a largest step of 2 ns and 4 ns instead of 1 ns
     - 1,540 time points to 893 and 571, 73 s to 47 s and 32 s at ss_hot, but the settling figure there 38.94 ns to 38.22 ns and 34.40 ns, more than a tenth of the 3.9 ns margin of the carried figure (the feedback DAC datasheet, Settling)
   * - the gate drive's nfets at 0.25 um with 0.84 um
     - the elements sweep at ff_cold in 602 newton iterations and the steps sweep in 3,535 without gmin stepping; not taken, since 0.18 um is enough and keeps the pull-down nearer its old strength

Agreement
---------

Runs P1 and P2 hold every run of the elements, steps and distortion benches with and without the capacitors, on the same samples, and the printed figures were compared run by run:

=================== ===== ======================================= ==========================================
figure              runs  largest difference                      a tenth of the margin to the limit
=================== ===== ======================================= ==========================================
element_K_na        281   9e-6 nA (2e-8 of the value)
unit_current_na     281   1e-6 nA                                 4.7 nA at tt
unit_var_pct2       281   2e-7 %^2                                0.0025 %^2
cal_ratio           280   0.0044 (tt_cold sample 11, 0.0559 to    0.0069 for that sample; no sample moved
                          0.0515); the worst of each corner       past a tenth of its own margin
                          within 0.0022, ss_cold's 0.101513 to
                          0.101509
step_error_db       48    1e-8 dB, every trim word the same       0.0045 dB
r0_kohm             48    none at the printed digits              1 kOhm
thd_db              7     0.0011 dB (ff_hot); 0.065 dB at the     1.2 dB at tt; at ss_cold, where the stretch
                          -135 dB of step 11 at tt                row is missed, under 0.0002 dB
=================== ===== ======================================= ==========================================

cal_ratio moves more than the currents behind it because it is quantised: one field step of 2^-16 D is 7.2 pA, and a current that moves by a few femtoamperes near a rounding boundary moves a sample's figure by one field step over its largest code error. 17 of the 280 samples moved by more than 1e-5.

``noopiter`` was compared on copies of P2's run folders at tt (sample 1), ss_cold and ff_cold for steps and at tt and ff_cold for distortion: every step error, trim word and input resistance was the same at the printed digits, and the THD of every step within 0.0012 dB. That is one sample and three corners, not every run.

The gate drive change
~~~~~~~~~~~~~~~~~~~~~

Runs R1 and R2 hold every run of every bench of the DAC's and the attenuator's configurations before and after the gate drive change, and the printed figures were compared run by run. At the corners, where no mismatch is drawn:

=================== ===================================================== ==========================================
figure              largest difference at the corners                     a tenth of the margin to the limit
=================== ===================================================== ==========================================
element_K_na        2.5e-5 nA (the typical run)
unit_current_na     1.7e-5 nA                                             2.3 nA
switch_error_pct    8e-6 % (switches, tt_cold); 1.5e-6 % (element)       0.0022 % at ss_cold
settle_ns           0.11 ns (ff_hot, 35.80 to 35.90); at ss_hot, the      1.1 ns at ss_hot; 0.39 ns of the carried
                    worst corner, 39.04 to 38.94                          46.1 ns (the feedback DAC datasheet)
model_error_pct     2.2e-6 % (DAC), 1e-7 % (element), 7e-7 % (attenuator) 0.096 %
step_error_db       4e-7 dB, every trim word and r0_kohm the same         0.0045 dB
thd_db              0.0001 dB; a single step's THD within 0.0026 dB       1.2 dB at tt
=================== ===================================================== ==========================================

Under mismatch the samples of R2 are other parts than those of R1 with the same seeds. A sample's figures depend on the order in which the extraction lists the devices, and the new layout is extracted in another order: the MOS devices draw other mismatch, while the resistors keep theirs, so the element values of a sample move by up to 0.030 nA (ss_cold sample 32) against an element sigma of about 0.66 nA. Two probes on extractions of the earlier layout show it (run Q2). With only the nfets' length edited to 0.18 um in the netlist, every element value and residual of tt sample 13 is the same to 0.01 pA. With its 360 MOS devices listed in reverse order and nothing else changed, ss_cold sample 16 reads cal_ratio 0.0373 where it read 0.0177, and its element values move by up to 5 pA.

cal_ratio of a sample moves with those picoampere currents by up to 0.087 (ss_cold sample 16, 0.0177 to 0.1045), so it is compared as a set:

=========== ===================== =====================
corner      worst before (R1)     worst after (R2)
=========== ===================== =====================
tt          0.0566, sample 13     0.0446, sample 13
tt_cold     0.0559, sample 11     0.0546, sample 16
tt_hot      0.0570, sample 13     0.0493, sample 13
ss_cold     0.1015, sample 13     0.1045, sample 16
ss_hot      0.0512, sample 13     0.0409, sample 11
ff_cold     0.0527, sample 13     0.0419, sample 11
ff_hot      0.0574, sample 13     0.0532, sample 13
=========== ===================== =====================

The pooled element variance of row unit_mismatch is 0.01459 to 0.01461 %^2 at every corner in both runs. The attenuator's stretch row step_error_mismatch reads 0.00421 dB (sample 39) before and 0.00374 dB (sample 2) after. In tt sample 13 the residuals of the disabled elements moved by up to 3.1 pA and the element values by up to 4.3 pA, against 7.2 pA of one field step.

Two runs of the same code do not give the same cal_ratio either. Runs R2 and T1 extracted the same layout with the wire pieces named differently, their element values differ by up to 1 fA, and 16 of the 280 samples read cal_ratio more than 1e-5 apart, by up to 0.0047 (tt_hot sample 18, 0.0376 in R2 and 0.0423 in T1), steps of the size that one field rounded the other way gives. The worst at ss_cold reads 0.1045 in R2 and 0.1008 in T1, both sample 16.

Budget
------

The measured CI time is that of run X1, 3,565 s, against the 40-minute target and the 60-minute limit, on a machine that ran about a fifth slower than for runs T1 and T2 (1,983 s and 2,219 s). The probes took about 260 s of CPU off the DAC's spec check since. The target is not met, and the margin to the limit is thin. The benches that the next issues add, estimated from the figures above:

.. list-table::
   :header-rows: 1
   :widths: 70 12 18

   * - addition
     - runs
     - CPU
   * - signal figures in every elements run: a 6 kHz sine through the loop, 8192 points, raw and calibrated, about 0.3 s a run
     - 321
     - about 100 s
   * - the attenuator's held-trim row: steps at -40 C and 85 C for three settings, with and without the declared resistor coefficients, about 10 s a run
     - about 12
     - about 120 s
   * - the integrating capacitor: drc, lvs and extraction of a small block, a tau bench at 7 corners and 40 samples (about 15 s a run), a phase bench at 7 corners, three faults with their rebuilds and extractions
     - about 50
     - about 1,200 s

About 1,420 s of CPU, some 12 minutes on 2 cores, would take a run like X1 past the 60-minute limit, so those benches need cuts of their own or of today's benches. In T1 the DAC's six faults, which signoff runs on one core, were alone at the end for about 200 s with the other core idle, so a run that kept that core busy would end up to about 100 s sooner. The plan's budget of 65 minutes of CPU for 560 elements runs compares with about 24 minutes for the 321 runs of today, post scripts included.
