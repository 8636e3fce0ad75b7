CI time
=======

``.ci/run`` installs the tools, builds every view with ``make`` and runs ``make check``: the project's layout check, ``signoff run`` on the three configurations side by side, the tests and the capacitor check. The limit is 60 minutes on 2 cores, and the target is 40 minutes, so that the benches of the next issues fit. Every time here is from a clean clone of the named commit run as ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` on an 8-core machine, and every CPU figure is ngspice's own accounting (``rusage all``) of a copy of a run folder rerun on one core.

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
Q1  2026-12-25 ab20f16         probes: copies of run folders of P1 and P2, rerun on core 7
=== ========== ======= ======= =====================================================================================

No run has shown the 40-minute target: the fastest, G1, took 2,585 s (43.1 minutes) with the machine to itself. Runs F1 and F2 had bypass in the steps and distortion sweeps, and the steps run at ff_cold read a step error of 26.05 dB against 0.0014 dB, so row step_error failed and bypass was taken out again (Tried and not taken). Runs P2 and P3 were made on branch commits with the trees of ab20f16 and 0c97b8e. The clean-clone run of 73cb063 that opened this work took 3,564 s with the configurations one after the other: the DAC's spec check 1,974 s, its faults 417 s, the attenuator's spec check 778 s and the tests 260 s on one core. On this machine the same ngspice run takes up to twice as long when the other cores are busy, so runs are compared only where they ran alike, and the instruction counts of valgrind's callgrind decide where a cut is smaller than that spread.

Where the time goes
-------------------

Stages as ``make check`` printed them, and each configuration's checks as signoff printed them, in seconds:

================================ ====== ====== ====== ====== ====== ======
stage                            P1     P2     P3     F1     F2     G1
================================ ====== ====== ====== ====== ====== ======
whole run                        3,661  2,861  2,813                2,585
tests                            153    158    370                  327
signoff, all configurations      3,475  2,681  2,794                2,560
DAC: lef, lvs, drc, pex          152    171    118    138    135    149
DAC: spec                        3,046  2,422  2,506                2,328
DAC: faults                      429    258    286                  230
attenuator: lef, lvs, drc, pex   112    119    91     105    100    104
attenuator: spec                 2,037  1,987  1,869  2,173  2,199  1,700
attenuator: faults               224    174    187    167    173    150
primitives: every check          131    137    110    109    110    123
================================ ====== ====== ====== ====== ====== ======

In P1 and P2 the tests ran before signoff on both cores. In P3 and G1 they ran after the primitives' and the attenuator's configurations, beside the DAC's spec check and faults, and their time is part of signoff's. In G1 the DAC's configuration ended 707 s after the attenuator's, and the tests took 327 s of that.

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

The 31 points of the elements sweep cost 11 to 14 newton iterations each for the codes and 21 to 26 for the removals (the same deck swept to each point in turn). A point repeated with nothing changed costs as many iterations as it did from the point before, and the first point, from a cold start, costs 11, so the sweep gains nothing from starting each point at the solution of the one before. A removal costs more because the removed element's gate drive holds a stack node between two nfets that are both off. At ff_cold the kit's nfet_01v8 with its gate at 1.89 V and its drain held near 0 V by nothing but its own channel does not converge by newton iteration at all (an inverter alone ran to ``itl1`` = 500), so every point of the elements sweep goes to gmin stepping, as do all 208 points of the steps sweep and 51 of the 533 of the distortion sweep; at tt 6 points of a steps run do, and 171 over the 40 samples. In the settling bench the matrix load of the three blocks' 1,080 transistors is 38 s of the 62 s, the factor 7 s.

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

Every corner, sample, row and fault is kept, no extraction is changed, and ngspice reads signoff's start-up file as before, the attenuator's benches still without the compatibility mode (the attenuator datasheet, Steps and trim). Each dc bench keeps every extracted resistor and device.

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

Budget
------

The measured CI time is that of run G1, 2,585 s, against the 40-minute target and the 60-minute limit. The benches that the next issues add, estimated from the probe figures above:

.. list-table::
   :header-rows: 1
   :widths: 70 12 18

   * - addition
     - runs
     - CPU
   * - signal figures in every elements run: a 6 kHz sine through the loop, 8192 points, raw and calibrated, about 0.3 s a run
     - 321
     - about 100 s
   * - the attenuator's held-trim row: steps at -40 C and 85 C for three settings, with and without the declared resistor coefficients
     - about 12
     - about 250 s
   * - the integrating capacitor: drc, lvs and extraction of a small block, a tau bench at 7 corners and 40 samples (about 15 s a run), a phase bench at 7 corners, three faults with their rebuilds and extractions
     - about 50
     - about 1,200 s

About 1,550 s of CPU, some 13 minutes on 2 cores, would bring a run like G1 to about 56 minutes, so those issues need further cuts first. The plan's budget of 65 minutes of CPU for 560 elements runs compares with about 28 minutes for the 321 runs of today, post scripts included.
