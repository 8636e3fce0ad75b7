Steering switch width
=====================

Design question
---------------

A conducting steering switch of the feedback DAC is a ``pfet_01v8_lvt`` with its gate at 0 V, both terminals at the 0.9 V inner-node potential and its n-well at vdd, so a higher supply adds body bias and raises the on-resistance. This study checks whether ss at 1.89 V, which the seven signoff corners do not contain, is worse than ss_cold at 1.71 V, and finds the least width that keeps the switch share within 0.085 % (15 % margin against the 0.1 % switch row) at every point.

Method
------

The testbench is a schematic run of the device alone in batch ngspice. It contains no wiring, contacts or layout parasitics, and no mismatch. Seventeen ``sky130_fd_pr__pfet_01v8_lvt`` devices (L 0.35 um, nf 1, W 8 um to 16 um in 0.5 um steps) have their source at 0.9 V, their drain at 0.899 V, the gate at 0 V and the bulk at vdd. The on-resistance is 1 mV over the drain current. The drop is close to the 0.75 mV that a 276 nA element current causes, so the device is in the same linear region as in the DAC.

The unit resistor is two ``sky130_fd_pr__res_xhigh_po_0p69`` stripes of 507 um in series with 0.75 V across them and the substrate at 0 V, simulated at every point. The switch share is

``switch_error_pct = 100 Ron / (Ron + Runit)``

with the Runit of the same point. The models come from the PDK's combined library, with the FET, resistor and capacitor parameter sets included separately so that each point pairs its own MOS and res corners. The run that produced every figure below is::

    python3 doc/switch_sizing/sweep.py

It writes one deck per point into a temporary folder under ``build/switch_sizing/``, runs the decks one after another with one ngspice thread each, and exits non-zero if a run fails or a figure is missing.

Points
------

The first seven points are the signoff corners. The last three add 1.89 V to ss and to tt.

============== ======= ====== ======== ===== ============
point          process vdd, V temp, C  res   Runit, MOhm
============== ======= ====== ======== ===== ============
tt             tt      1.80   27       nom   3.197
tt_cold        tt      1.80   -40      nom   3.197
tt_hot         tt      1.80   85       nom   3.197
ss_cold        ss      1.71   -40      low   2.717
ss_hot         ss      1.71   85       high  3.676
ff_cold        ff      1.89   -40      high  3.676
ff_hot         ff      1.89   85       low   2.717
ss_cold_1v89   ss      1.89   -40      low   2.717
ss_hot_1v89    ss      1.89   85       high  3.676
tt_cold_1v89   tt      1.89   -40      nom   3.197
============== ======= ====== ======== ===== ============

Runit does not move with temperature because ngspice applies no temperature coefficient to ``res_xhigh_po``. As a check of the setup, a 1 um device at ss_cold gives 27.9 kOhm, against 27.8 kOhm in the sielay architecture (Feedback DAC, Switches).

Results
-------

On-resistance in kOhm:

============== ======= ======= ======= ======= =======
point          W 10 um W 11 um W 12 um W 13 um W 14 um
============== ======= ======= ======= ======= =======
tt             1.453   1.320   1.210   1.116   1.037
tt_cold        1.628   1.479   1.356   1.251   1.161
tt_hot         1.393   1.266   1.160   1.071   0.994
ss_cold        2.708   2.457   2.249   2.073   1.923
ss_hot         1.742   1.582   1.449   1.336   1.240
ff_cold        1.176   1.069   0.980   0.905   0.841
ff_hot         1.166   1.060   0.972   0.898   0.834
ss_cold_1v89   3.164   2.870   2.627   2.421   2.245
ss_hot_1v89    1.848   1.678   1.537   1.418   1.315
tt_cold_1v89   1.691   1.537   1.408   1.300   1.207
============== ======= ======= ======= ======= =======

``switch_error_pct`` in %:

============== ======= ======= ======= ======= =======
point          W 10 um W 11 um W 12 um W 13 um W 14 um
============== ======= ======= ======= ======= =======
tt             0.0454  0.0413  0.0378  0.0349  0.0324
tt_cold        0.0509  0.0463  0.0424  0.0391  0.0363
tt_hot         0.0436  0.0396  0.0363  0.0335  0.0311
ss_cold        0.0995  0.0903  0.0827  0.0762  0.0707
ss_hot         0.0473  0.0430  0.0394  0.0363  0.0337
ff_cold        0.0320  0.0291  0.0267  0.0246  0.0229
ff_hot         0.0429  0.0390  0.0358  0.0330  0.0307
ss_cold_1v89   0.1163  0.1055  0.0966  0.0890  0.0826
ss_hot_1v89    0.0502  0.0456  0.0418  0.0385  0.0358
tt_cold_1v89   0.0529  0.0481  0.0440  0.0406  0.0377
============== ======= ======= ======= ======= =======

The worst point at every width of the sweep is ss_cold_1v89 (ss, 1.89 V, -40 C, res low). Its on-resistance is about 17 % above that of ss_cold, because the source-to-well bias rises from 0.81 V to 0.99 V while the gate drive stays at 0.9 V. The reviewer's case therefore holds. At the hot ss point the increase is about 6 % and res high keeps the share low.

Chosen width
------------

The least width in 0.5 um steps that keeps ``switch_error_pct`` at or below 0.085 % at all ten points is 14.0 um, which gives 0.0826 % at ss_cold_1v89. At 13.5 um that point reaches 0.0857 %. Against the bare 0.1 % row, 12.0 um is the least width that passes (0.0966 %), and 11 um fails at ss_cold_1v89 with 0.1055 %.

If only the seven signoff corners are taken, ss_cold is the worst point and 12.0 um meets 0.085 % (0.0827 %). The extra 2 um is the cost of covering ss at 1.89 V.

Note that these figures are for the device alone. The extracted switch bench adds wiring and contact resistance in series with the switch, so it can report a somewhat higher share at the same width.
