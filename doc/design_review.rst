Design review
=============

The table keeps the faults found in the release-1 plan before design work began, the fix that the design carries for each, and the test or run that covers it. Where that test belongs to a part that is not built yet, the row says so and names the part. Those parts are also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 1
     - The corrected code error mixed a code step of 2 (L(c)/D) with a table step of 1, so an ideal DAC with an exact table gave a ratio near 1,000, and a signed maximum of zero divided by zero.
     - high
     - One scale, the mean element D. The table spans 30, the corrected error is L(c)/D - w(c), and both maxima are magnitudes.
     - Unit tests of the ratio in ``tests/test_calibration.py``: an ideal DAC with an exact table corrects to zero and prints no ratio, one element off with an exact table gives 0, a table off by a known count gives the known ratio, and equal and unequal maxima are given in both orders.
   * - 2
     - An 8-bit calibration field of 2^-12 D with 5e-5 D of averaging error fails one of 40 samples with probability 0.89 or more.
     - high
     - 12-bit field of 2^-16 D (range +-3.1 %) and a triangular averaging window. The loop model then showed a second error, the code errors that each window's mix of codes carries (3 of 5,000 sets over the row), so each average is corrected with its own code histogram.
     - ``test_monte_carlo_of_element_sets`` (1,000 seeded sets from 0.05 % to 0.2 % sigma, none out of the field or over 0.125), ``python3 doc/feedback_dac/calibration_study.py``, and the 40-sample rows at the seven corners in ``signoff run signoff/dac.toml``.
   * - 3
     - The short-resistor fault edited the single stripe length, so every element grew alike and the calibrated-error row still passed.
     - high
     - Each unit of a resistor request takes its own length, and the fault shortens rp of element 5 alone.
     - ``test_length_override_changes_one_unit`` (the patched netlist changes exactly the two stripes of rp_5), ``test_short_resistor_saturates_and_fails_the_row`` (ratio 0.867 in the model), and the fault short_resistor in ``signoff/dac.toml``, which must fail the calibrated_error row.
   * - 4
     - With the W0p68L0p68 device the pnp tile's delta-Vbe is 5.4 % above kT/q ln 8, and W3p40L3p40 is still 1.1 % to 1.3 % above.
     - high
     - The tile uses W3p40L3p40 at 1 uA per unit against a 2 % row.
     - The pnp_ptat bench at the seven corners on the extracted tile, 1.11 % to 1.29 % (``signoff run signoff/primitives.toml``).
   * - 5
     - Magic's multi-stripe resistor generator puts the DAC over its 40,000 um^2 area.
     - high
     - Single-stripe generator cells at the request's pitch (0.90 um).
     - Signoff DRC of resistor_array, dac_element and feedback_dac at 0.90 um passes, and the area row reads 38,675 um^2 for feedback_dac (``signoff run signoff/dac.toml``).
   * - 6
     - Settling read the total output current, which carries the substrate-capacitance tail of every resistor.
     - medium
     - The figure is the toggled element's own current, from a second run with that element disabled and the outputs forced to the first run's voltages, judged against 0.1 % of that element's current. One comparison with resistors split into 16 segments.
     - Row settling in ``signoff run signoff/dac.toml`` (``benches/settling.sp`` through ``benches/settling_run.py`` on the extracted block at the seven corners, worst 36.39 ns at ss_hot), and the 16-segment comparison in ``python3 doc/settling/compare.py segments``, whose difference is carried: 42.4 ns at ss_hot (the feedback DAC datasheet, Settling, names the runs). The comparison was to agree within 5 ns and does not at ss_hot (6.02 ns), which stays open in ``signoff/pending``.
   * - 7
     - The switch was sized on 3.2 MOhm, but ss_cold pairs with res low, 2.72 MOhm.
     - medium
     - Switch share taken against the res corner's own resistor value.
     - The switches bench on the extracted feedback_dac at every corner, worst 0.0768 % at ss_cold, and the W/4 fault switch_width, 0.303 % at ss_cold (``signoff sim signoff/dac.toml switches``).
   * - 8
     - The CI budget left out the second pass of the Monte Carlo rows that the calibrated-error fault makes.
     - medium
     - Budget of 560 elements runs, all DC points in one ngspice run.
     - ``benches/elements.sp`` holds all 31 points in one ngspice run: one dc sweep walks the 16 codes and the 15 removals in one load of the netlist, and under the compatibility mode of signoff's start-up file ngspice solves each point from scratch. ``benches/elements_run.py`` runs it on the extracted block without its capacitors, which carry no current at dc. The measured CI time is in the CI time report.
   * - 9
     - A calibration offset of +4 in element units moved the code by 2, and code 7 still occurred.
     - medium
     - Offsets of +-4 code steps, and a loop that fails on any cycle that would switch a removed element.
     - ``test_no_crossings_at_four_code_steps`` and ``test_offset_of_four_elements_switches_removed_ones`` in ``tests/test_calibration.py``.
   * - 10
     - A run without mismatch gives a meaningless calibrated-error ratio.
     - medium
     - No ratio is printed when the largest code error is under 10 field steps, and the row is judged on Monte Carlo samples only.
     - ``test_ideal_elements_print_no_ratio``, and the elements bench at each corner without mismatch, which prints 'no cal_ratio' (``signoff sim signoff/dac.toml elements --corner tt``).
   * - 11
     - A conducting PMOS switch has its highest on-resistance at ss and 1.89 V, where the body bias is largest, and no locked corner has that supply. An 11 um switch reaches 0.1055 % there (device alone) against 0.1 %.
     - medium
     - Steering switches widened to 14 um. The project row element_switch_error runs the element bench at 1.71 V and 1.89 V at every corner, and the optimiser's switch constraint is to include ss at 1.89 V, -40 C and res low.
     - Row element_switch_error on the extracted dac_element and row switch_error_ss_1v89 on the extracted feedback_dac, 0.0889 % at ss_cold with vdd 1.89 V (``signoff sim signoff/dac.toml switches --corner ss_cold``). The device sweep is in the switch width study (``python3 doc/switch_sizing/sweep.py``). Not built yet: the optimiser.
   * - 12
     - A settling figure taken as toggling run minus a run with the element held at d = 0 settles to twice the element current after a rising edge and to zero after a falling one, and keeps the other elements' tails.
     - medium
     - The rule of row 6: the second run disables the element and forces the outputs to the first run's voltages.
     - ``benches/settling.py`` judges each output's own current from the disabled replay against 0.1 % of its own final value, on both edges, in row settling of ``signoff run signoff/dac.toml`` at the seven corners; ``tests/test_settling_post.py`` covers recorded rising and falling edges, and ``tests/test_settling_run.py`` the command that runs the deck.
   * - 13
     - A code step of four, normal below overload, left an element's current 70 ns from 0.1 % at ss_hot.
     - high
     - A 30 fF MiM bridge from each inner node to its resistor's middle; reordered gate straps.
     - Row settling_step4.

Input attenuator
----------------

Before its layout, the attenuator's detailed design (the Detailed design section of its datasheet) was read against ``signoff/attenuator.limits.toml`` for headroom, range, the trim's reach at the worst corner, the switch's share at the slow part at 1.89 V and distortion from the switches. No fresh reviewer could be given the design on this machine, which has no helper to hand it to, so the reading was made by the design's own author from those two documents, and it is not the independent review that was asked for. Its findings and what became of each follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - A1
     - Eight fine taps of 0.01 dB for each of the 13 steps need 104 tap switches per side, each with its own decoder output, and each off switch below the selected tap leaks into the virtual ground (finding A5).
     - high
     - The trim sets the fingers of the selected tap switch, 8 base fingers and 1, 2 and 4 trim fingers, so each side has 13 switches. The 230 Ohm fine unit was checked and is drawable (0.56 um of res_xhigh_po_5p73).
     - LVS with device sizes in ``signoff run signoff/attenuator.toml``; ``test_fingers_of_the_tap_switch`` and ``test_schematic_taps_agree_with_the_design`` (word 0 and word 7 at tap 6, within 0.1 % of the design's arithmetic).
   * - A2
     - At ss, 1.89 V, -40 C and res low a finger is 31.8 kOhm, twice its tt value, so the switch at word 2 is 1.9 % of the 170 kOhm tap 0, step 1 is 0.0145 dB short with the words of tt, and the largest trim step grows to 0.022 dB.
     - medium
     - All tap switches are alike and every tap leaves the switch's middle value at tt, so the switch enters a step only through the difference of the two taps' conductances, and the trim words are chosen in the same run. The trim's reach grows with the switch (0.094 dB at tap 0 there).
     - ``python3 doc/attenuator/hand.py`` (the last row of its corner table); rows step_error (0.0111 dB untrimmed and 0.0054 dB trimmed at ss_cold) and step_error_ss_1v89, the steps bench at ss_cold with vdd 1.89 V (0.0065 dB trimmed), in ``signoff run signoff/attenuator.toml``.
   * - A3
     - The trim reaches least at ff_cold (0.028 dB at tap 0, 0.0035 dB at tap 12), and from step 10 up the two taps of a step reach less than twice its 3-sigma mismatch.
     - medium
     - Accepted: steps 10 to 12 stay within 0.01 dB untrimmed at 3 sigma, and steps 1 to 9, where the mismatch is largest, are covered at ff_cold.
     - The per-step table of ``doc/attenuator/hand.py``; row step_error_mismatch (40 samples at tt, 0.0042 dB worst after trim, 0.0118 dB untrimmed) and row step_error at ff_cold (0.0014 dB) in ``signoff run signoff/attenuator.toml``.
   * - A4
     - The taps below the selected one swing with the input, up to 1.5 V with the gates of their switches at vdd. At 1.71 V the switch's p+ is 0.21 V below its n-well, so an input 0.21 V beyond full scale forward-biases it into the n-well.
     - low
     - Accepted: the input range is 2.4 Vpp differential around 0.9 V, which the Ports table states.
     - None; no bench drives the input past full scale.
   * - A5
     - An off tap switch at 1.5 V on its tap side leaks 5 pA per finger at ss_hot and 7 pA at ff_hot (15 fingers, about 0.1 nA) into the virtual ground, on the positive half of the input only. At step 12 the input current is 0.38 uA to 0.44 uA peak, so the leakage of the taps below is estimated to give harmonics near -80 dB against the -100 dB of row thd_1khz (stretch).
     - medium
     - Not fixed. A switch of L 0.7 um leaks 25 times less but has five times the resistance at ss and -40 C, which takes the trim step past 0.05 dB; a T-switch that drains the leakage into vcm needs a vcm port, which the block's ports do not have.
     - One ngspice operating point per corner of a single finger at 1.5 V (the estimate). The distortion bench measured less than the estimate, -101.1 dB at step 12 of ff_hot, -101.4 dB at tt_hot and -101.5 dB at ss_hot. Row thd_1khz is missed at ss_cold instead (-95.4 dB at step 0, from the conducting switch's own drop, which this review did not foresee), and is open in ``signoff/pending`` with the widths tried.
   * - A6
     - In ngspice every junction to an n-well at vdd carries the simulator's gmin current. With both inputs at the virtual-ground voltage each output still takes 0.4 nA, which at tap 12 reads as a 1.8 % error when a bench takes one input point.
     - low
     - Benches take the slope between two inputs either side of the virtual ground, the steps bench among them.
     - ``test_schematic_taps_agree_with_the_design`` and ``test_decoder_selects_one_tap_and_codes_above_twelve_none``, which take the slope at 1.0 V and 0.8 V; the steps bench takes it at +0.6 V and -0.6 V differential.
   * - A7
     - A change of step turns one tap switch off and another on through separate gates, so for a moment none or two conduct.
     - low
     - Accepted: the steps are static and no row judges a change of step.
     - None.
