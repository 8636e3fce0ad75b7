Input attenuator
================

The input attenuator is the modulator's 200 kOhm input resistor made programmable in 12 steps of 1.5 dB down to -18 dB. Each side is a string of 13 res_xhigh_po segments from its input pin. Tap n follows segment n and lies at 200 kOhm x 10^(1.5 n / 20) from the pin, the selected tap switch included. Every tap has a pfet_01v8_lvt switch to the side's virtual ground, and the decoder turns on the switch of the selected tap alone. Every switch therefore has one terminal at the virtual ground, the selected one carries the input current at about 0.9 V, and the string beyond the selected tap carries no current.

The trim word sets the on-resistance of the selected tap switch. Each tap switch has 8 base fingers, which conduct whenever its tap is selected, and 7 trim fingers in groups of 1, 2 and 4 that trim[0], trim[1] and trim[2] turn on. With trim word w the switch is R_f / (8 + w), where R_f is one finger's on-resistance, so a higher word gives less attenuation. The string to every tap leaves 1510 Ohm for the switch, the middle of its range at tt, so the trim reaches either way of the design value.

=============== ======================================================== ==============================
device          kit device and size                                      per side
=============== ======================================================== ==============================
segment         res_xhigh_po_2p85, four stripes in series, own length    13
tap switch      pfet_01v8_lvt, 15 fingers of 1 um by 0.35 um, one dummy  13
                finger at each end
decoder         nfet_01v8 1 um, L 0.18, and pfet_01v8 1.26 um, L 0.15,   shared by both sides
                per tap a NAND of the step bits, an inverter and three
                NAND2
=============== ======================================================== ==============================

The decoder's nfets are 1 um by 0.18 um rather than 0.84 um at the minimum length, for the reason the feedback DAC's datasheet gives for its gate drive: at ff_cold every point of the steps sweep went through gmin stepping with 0.15 um devices, and 5 of its 208 points do at 0.18 um.

``make`` generates the block from ``specs/attenuator.yaml`` and writes its schematic, Magic script, GDS, LEF, DC bench deck and Verilog-A view under ``build/``. The generator computes each segment's stripe length from the kit's typical model (body and two heads per stripe) and the tap switch's characterised finger resistance, ``sielay/data/switch_ron.csv``.

Ports
-----

=============== ========= ====================================================================
port            direction description
=============== ========= ====================================================================
inp, inn        input     differential audio input, 2.4 Vpp differential around 0.9 V
outp, outn      output    currents into the first integrator's virtual grounds
step_0 to 3     input     step[3:0], 0 to 12 select tap 0 to 12, -1.5 dB each; 13 to 15 select no tap
trim_0 to 2     input     trim[2:0], the trim word of the selected tap
vdd, vss        supply    1.8 V and ground; vss also ties the substrate ring
=============== ========= ====================================================================

The tap nodes ``tp_0`` to ``tp_12`` (inp side) and ``tn_0`` to ``tn_12`` (inn side) are labelled in the top cell. Step words 13 to 15 leave both strings without a path to the virtual grounds, which mutes the input. The trim words are chosen per part and per step, and the block takes the word of the step in use.

Detailed design
---------------

Segments
~~~~~~~~

Every segment is four stripes of res_xhigh_po_2p85 of one length. A stripe is 2,000 Ohm/sq over its body (716 Ohm/um at 2.85 um) and 44.8 Ohm in each head, which carries the contact, so the heads are 0.6 % of segment 0 and 2.4 % of segment 1. The generator solves each length from the kit's typical model and sets it on the 5 nm grid, and every segment makes up the rounding of the ones below it, so no tap is more than 7.2 Ohm (0.0003 dB at tap 0) from its value. The shortest stripe, 13.1 um in segment 1, is far above the 0.5 um that the generator draws.

=== ================ ============ =========== =================
n   tap kOhm         segment kOhm stripe um   stripes
=== ================ ============ =========== =================
0   200.00           198.485      69.255      4
1   237.70           37.712       13.105      4
2   282.51           44.798       15.580      4
3   335.76           53.259       18.535      4
4   399.05           63.295       22.040      4
5   474.27           75.221       26.205      4
6   563.68           89.394       31.155      4
7   669.93           106.258      37.045      4
8   796.21           126.287      44.040      4
9   946.30           150.081      52.350      4
10  1124.68          178.384      62.235      4
11  1336.69          211.999      73.975      4
12  1588.66          251.971      87.935      4
=== ================ ============ =========== =================

The tap column holds the string plus the 1510 Ohm left for the switch. The res corners move the body by 15 % and the heads by 12.5 %, which shifts the ratio of two taps by less than 0.0003 dB, because every segment has the same head share within 2 %. The width is set by mismatch. With the kit's 4.64 % / sqrt(w l) on each body and 6.3 % / sqrt(w) on each stripe's heads, step 1 has a 3-sigma error of 0.017 dB at 2.85 um, against 0.034 dB at 1.41 um.

Tap switch and trim
~~~~~~~~~~~~~~~~~~~

A tap switch sits at the virtual ground, where a pfet_01v8_lvt with its gate at 0 V conducts at every corner. Its finger resistance moves by a factor of 2.6 over the corners, and most at a slow part at the highest supply, because the n-well at vdd adds body bias while the gate drive stays 0.9 V (design review finding 11 of the feedback DAC). All 26 tap switches are alike, so a change of the switch moves a step only through the difference of 1/R_n-1 and 1/R_n.

============== =========== ========== ========== ============== =============== ================ ==============
corner         finger kOhm word 0 Ohm word 7 Ohm reach tap 0 dB reach tap 12 dB trim step tap 0  word 2 worst dB
============== =========== ========== ========== ============== =============== ================ ==============
tt             15.76       1970       1051       0.0399         0.0050          0.0095           0.0007
tt_cold        17.29       2162       1153       0.0438         0.0055          0.0104           0.0016
tt_hot         15.05       1881       1003       0.0381         0.0048          0.0091           0.0005
ss_cold        28.00       3499       1866       0.0828         0.0105          0.0196           0.0114
ss_hot         19.45       2431       1297       0.0428         0.0054          0.0102           0.0015
ff_cold        12.56       1569       837        0.0277         0.0035          0.0066           0.0031
ff_hot         12.23       1529       815        0.0365         0.0046          0.0087           0.0012
ss, 1.89 V,    31.81       3976       2120       0.0938         0.0119          0.0222           0.0145
-40 C, res low
============== =========== ========== ========== ============== =============== ================ ==============

The reach of a tap is the change of its attenuation from word 0 to word 7. The trim step is largest at the lowest words and at tap 0, where it is 0.022 dB at worst, so after the trim no setting is more than 0.011 dB from where the trim search puts it. The last column is the worst untrimmed step error with every tap at word 2, the word nearest the design value at tt. It comes from the switch alone and is largest where the switch is largest.

Step errors before and after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==== =================== ======================== ===========================
step mismatch 3 sigma dB word 2 worst, corners dB least reach of its taps dB
==== =================== ======================== ===========================
1    0.0171              0.0145                   0.0510
2    0.0157              0.0129                   0.0429
3    0.0144              0.0105                   0.0361
4    0.0132              0.0090                   0.0304
5    0.0121              0.0077                   0.0256
6    0.0111              0.0066                   0.0215
7    0.0102              0.0054                   0.0181
8    0.0093              0.0046                   0.0152
9    0.0086              0.0040                   0.0128
10   0.0078              0.0033                   0.0108
11   0.0072              0.0028                   0.0091
12   0.0066              0.0024                   0.0076
==== =================== ======================== ===========================

Untrimmed, a step stays within 0.032 dB of 1.5 dB at 3 sigma at every corner, step 1 being the worst. A step is moved by the words of both its taps, and the least reach of the two over the corners (at ff_cold) is larger than twice the 3-sigma and systematic error of that corner for steps 1 to 9. From step 10 up the trim reaches less than the mismatch there, but those steps stay within 0.01 dB untrimmed. Trimmed, every step is expected within the 0.022 dB of the largest trim step. The tables are printed by ``python3 doc/attenuator/hand.py``, which takes each corner's finger resistance from one ngspice operating point with the characterisation's deck and does the rest by hand arithmetic on the kit's typical values.

Trim by fingers, not by fine taps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fine tap of 0.01 dB at tap 0 is 230 Ohm. As a res_xhigh_po_5p73 stripe it is 0.56 um long, above the 0.5 um the generator draws, and its body (2.6 % / 1-sigma) and heads (2.6 % of 53 Ohm) leave it within 6 Ohm, so such a unit is drawable and usable. Eight fine taps per step would need 104 tap switches per side, each with its own decoder output and its drain on the virtual ground, against 13 here. Every off switch below the selected tap sees the input and leaks into the virtual ground (design review of this block, finding A5), so the trim uses the fingers of the switch already in the signal path.

Layout
------

The 104 stripes of both strings stand in one row at 3.06 um pitch, two dummy stripes tied to vss at each end and a p+ substrate ring with li1 and met1 around them. The left half holds the inp string's segments 0, 12, 1, 11 and so on, alternating with the inn string's, and the right half mirrors it with the sides exchanged, so the two sides share one centroid. All terminals lie at the bottom edge and drop to one met2 channel track per net.

Under the array stand 13 tap columns, each a row with the two tap switches and two rows of its decoder, and the four step inverters at the right. Each tap node rises to the channel on met4, and met3 straps join each column's rows. The block measures 335.2 um by 159.8 um, 53,571 um^2 (run T3).

Steps and trim
--------------

The steps bench (``benches/steps.sp``) holds the virtual grounds at 0.9 V and walks every step at every trim word in one dc sweep, each setting at a differential input of +0.6 V and -0.6 V. The slope between the two leaves out the simulator's gmin currents from the n-wells into the taps (design review A6) and the even-order terms. ``benches/steps.py`` takes each setting's level in dB and chooses the words. For each step it takes the word whose step from the step before lies nearest 1.5 dB, and of two words equally near (within 1e-9 dB) the lower. Every word is tried at step 0, and the chain whose worst step error is least is kept. It prints the worst step error after trim (row step_error), the worst with every step at word 2, each step's error both ways, the chosen words and the 0 dB input resistance of each side, and writes the part's trim table (``trim.csv``) into its run folder.

The bench runs on the extracted block with the pieces of each net joined (``benches/attenuator_run.py``), which leaves out the wire resistance, and without the extracted capacitors, which carry no current in a dc sweep (the CI time report gives their cost and the figures' agreement). With the wire resistance in, one run at tt took 174 s of CPU against 19 s joined. In that run the two step errors differed by at most 0.0009 dB, and at word 3 the 0 dB resistance read 200.09 and 200.21 kOhm with the wire resistance and 199.83 kOhm without. ngspice runs from signoff's start-up file less its HSPICE compatibility mode, in which a steps run took 70 s against 17 s, because in that mode ngspice solves every point of a dc sweep as an operating point from scratch (the CI time report). Without it, the steps run at tt takes 3,584 newton iterations for its 208 points and none falls back to gmin stepping, where the decoder with 0.15 um nfets took 5,166 and 6. At tt the currents of a 121-point sweep agreed within 5e-8 between the two modes. The figures that rest on picoampere currents do move: in the first full run, made with the compatibility mode, the worst THD read -95.5 dB at ss_cold and -100.05 dB at step 12 of ff_hot, against -95.4 dB and -101.1 dB in run T2, while the worst step errors before and after trim agreed within 0.0001 dB at the seven corners. Under mismatch the two modes draw different samples from the same seed, so the samples of run T2 are those of ngspice's own mode.

.. image:: attenuator/steps.png
   :alt: step errors at ss_cold, with every step at word 2 and with each step's chosen word

=========== ============== ============ =============== ==================================
corner      word 2, worst  trimmed      0 dB resistance words chosen for steps 0 to 12
=========== ============== ============ =============== ==================================
tt          0.0008 dB      0.0008 dB    199.98 kOhm     2 at every step
tt_cold     0.0019 dB      0.0010 dB    199.96 kOhm     3 at every step
tt_hot      0.0009 dB      0.0009 dB    199.88 kOhm     2 at every step
ss_cold     0.0111 dB      0.0054 dB    170.50 kOhm     7 6 5 4 3 2 1 0 0 0 0 0 0
ss_hot      0.0021 dB      0.0006 dB    229.75 kOhm     4, then 5 6 7 at steps 10 to 12
ff_cold     0.0033 dB      0.0014 dB    229.71 kOhm     0 at every step
ff_hot      0.0009 dB      0.0009 dB    169.85 kOhm     2 at every step
=========== ============== ============ =============== ==================================

Every step lies within 0.0054 dB of 1.5 dB after trim at every corner (runs T2 and T3), a tenth of the limit. At ss_cold the chain of words runs down to word 0 by step 7, because the switch's excess resistance there makes every step short by a little more than one word's change, and the steps after it keep word 0. The 0 dB resistance follows the sheet resistance at the res corners, and row input_resistance holds it at tt alone.

The untrimmed step errors at tt agree with the hand figures of the design. On the schematic, with every tap at word 0, 2 and 7, every step lies within 0.0003 dB of the hand value, and the reach of tap 0 from word 0 to word 7 is 0.0398 dB against 0.0399 dB by hand (``test_untrimmed_steps_against_hand``).

Mismatch
~~~~~~~~

With the kit's mismatch on and the words chosen per sample, the worst step error of the 40 samples at tt is 0.0037 dB, with a mean of 0.0019 dB. Untrimmed the worst is 0.0112 dB (run T3), inside the 3-sigma bound of 0.017 dB by hand for step 1. Run T2, whose decoder had 0.84 um by 0.15 um nfets, read 0.0042 dB and 0.0118 dB: its extraction lists the devices in another order, so the same seeds drew other mismatch for the MOS devices (the CI time report, Agreement).

.. image:: attenuator/mismatch.png
   :alt: histogram of the worst step error of each mismatch sample, untrimmed and trimmed

Trim tables
~~~~~~~~~~~

The chosen words form a trim table, a CSV file of step,word lines, which ``sielay-build --trim FILE`` takes as its third input. With a table the Verilog-A view fixes the word of every step (parameters ``word_0`` to ``word_12``) and no longer reads the trim inputs, and the bench deck drives the trim inputs with the table's word for its step. A table with a step missing or given twice, a word outside 0 to 7, a garbled line or no final newline is refused with one error line, and nothing is written.

Distortion
----------

The distortion bench (``benches/distortion.sp``) sweeps each step's dc transfer at 41 inputs, 1.2 V cos(pi k / 40) differential, at word 2. These are one half period of a full-scale sine sampled evenly in phase, so a discrete cosine transform of the differential output current gives the harmonics of a 1 kHz sine directly, the network having no pole below several MHz. ``benches/distortion.py`` prints the THD from harmonics 2 to 10 at every step, the worst (row thd_1khz) and the floor of the sweep, the same sum over harmonics 21 to 40.

.. image:: attenuator/thd.png
   :alt: THD against step at the seven corners

=========== ================= ============ ==============
corner      worst THD         at step      sweep floor
=========== ================= ============ ==============
tt          -111.9 dB         0            -164.7 dB
tt_cold     -108.3 dB         0            -160.3 dB
tt_hot      -101.4 dB         12           -167.0 dB
ss_cold     -95.4 dB          0            -144.6 dB
ss_hot      -101.5 dB         12           -163.3 dB
ff_cold     -116.9 dB         0            -170.8 dB
ff_hot      -101.1 dB         12           -168.7 dB
=========== ================= ============ ==============

The stretch row is missed at ss_cold (runs T2 and T3). There the tap switch's on-resistance is largest and its overdrive least, and the third harmonic of its drop is -95.4 dB at step 0, falling with the switch's share at higher steps. At the hot corners the off switches below the selected tap leak into the virtual ground on one half of the input (design review A5), which grows with the step to -101.1 dB at step 12 of ff_hot. Wider tap switches trade one against the other: on the schematic, fingers of 1.5 um give -100.3 dB at ss_cold and -91.7 dB at step 12 of ff_hot, and fingers of 2 um -104.0 dB and -86.9 dB, against -95.4 dB and -101.1 dB at 1 um. The row stays open in ``signoff/pending``.

A 1 kHz transient of 2 ms with an FFT of the second period gives the same THD as the sweep: -111.85 dB and -111.85 dB at tt, step 0, on the extracted block with its nets joined. Its floor, from a linear 200 kOhm resistor driven alike in the same run, is -214.6 dB. ``test_distortion_against_a_transient`` repeats the comparison on the schematic in every test run, within 3 dB.

Sign-off and results
--------------------

``signoff run signoff/attenuator.toml`` runs DRC, LVS with pins and device sizes, extraction with wire resistance, the LEF, the comparison of the committed netlist and LEF with fresh ones, the specification's rows on the extracted block and the planted faults. The layout check (``python3 -m sielay.layout_check``) runs in ``make check``, because signoff takes no bench that leaves its netlist unread. In run T1 it found 108 stripes forming 26 units in order, two dummies at each end and a closed ring.

=================== ============================================ =============== ================ ===
row                 condition                                    limit           result           run
=================== ============================================ =============== ================ ===
step_error          every step, trim per step, seven corners     0.05 dB         0.0054 dB        T3
input_resistance    step 0, each side, tt                        190 to 210 kOhm 199.98 kOhm      T3
step_error_mismatch 40 samples at tt, trim per sample            0.05 dB         0.0037 dB        T3
thd_1khz            1 kHz, 2.4 Vpp differential, worst step      -100 dB         -95.4 dB, missed T3
model_agreement     step 5, word 3, 0.6 V differential, tt       1 %             0.075 %          T3
step_error_tt       row step_error at tt, which the faults rerun 0.05 dB         0.0008 dB        T3
step_error_ss_1v89  row step_error at ss_cold with vdd 1.89 V    0.05 dB         0.0065 dB        T3
=================== ============================================ =============== ================ ===

======================= ================================================ ==================== ====
fault                   planted as                                       must fail            run
======================= ================================================ ==================== ====
open_unit               the strap inside segment 7 of the inp string     lvs                  T3
                        left out of the layout
swapped_taps            two units of the array drawn in each other's     the layout check     T3
                        place
short_segment           the stripes of ap_3 at two thirds of their       step_error_tt        T3
                        length, in schematic and layout; step 3 reads
                        0.238 dB short
swapped_decodes         the decoders of taps 5 and 6 take each other's   step_error_tt        T3
                        step word
======================= ================================================ ==================== ====

A tap switch with a quarter of its width is not planted, because it cannot be drawn: a quarter of the 1 um finger is below the kit's 0.42 um. By hand the trim would still reach it. Every tap would carry about 4.7 kOhm more at tt, which enters a step only through the difference of its two taps' conductances (0.032 dB at step 1), while the trim's reach and its largest step grow fourfold, to 0.16 dB and 0.038 dB at tap 0. The nearest drawable case, the base fingers cut from 8 to 2, was run on the schematic, and its steps stayed within 0.005 dB after trim at tt, ss_cold, ff_cold and ss_hot. The faults that are planted are ones that no word reaches.

Run T1 is ``signoff run signoff/attenuator.toml`` and ``make layout-check`` on the work tree of the commit that added the block, and run T2 ``signoff run signoff/attenuator.toml`` on the work tree of the commit that added the steps and distortion benches. Run T3 is ``signoff run signoff/attenuator.toml -j 2`` on the work tree of a7f1ea9, whose decoder has the 1 um by 0.18 um nfets (run R2 of the CI time report); it gives every corner figure of T2 at the printed digits, and ``python3 doc/attenuator/plots.py`` reads its run folders for the pictures.

CI
--

``.ci/run`` on a clean clone of commit 00ef9d8 with an empty HOME, held to 2 cores, passed in 2,762 s (46.0 min). Of that, the tests took 264 s, and the attenuator's specification rows 566 s and its four faults 66 s, beside 1,487 s and 335 s for the feedback DAC's. The CI time report gives the time of each later CI run and where it goes.
