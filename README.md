# sielay

sielay is a Python library of SKY130 analog layout primitives and of the audio-converter blocks built from them. Release 1 is the 15-element resistive feedback DAC of a third-order continuous-time delta-sigma modulator and the programmable input attenuator ahead of it. Every cell is generated from a YAML request, those of release 1 under `specs/`. For each request the library writes five views: the schematic SPICE netlist, a Magic Tcl script that places Magic's own device generators (Magic in batch writes the .mag, GDS and LEF from it), the LEF, ngspice bench decks and a behavioural Verilog-A view. The Verilog-A view and the decks come from the jinja2 templates under `sielay/templates/`, with every value taken from the request, the kit's typical model read from `$PDK_ROOT`, and the switches' on-resistance at tt in `sielay/data/switch_ron.csv` (written by `make characterisation`, which simulates each switch of the requests under `specs/`; a switch that the table lacks is simulated into the build folder).

| cell | request | contains |
|---|---|---|
| resistor_array | specs/resistor_array.yaml | two groups of four 0.69 um res_xhigh_po units in common-centroid order, end dummies, substrate ring |
| switch_pair | specs/switch_pair.yaml | two interdigitated pfet_01v8_lvt switches with dummy fingers |
| mim_array | specs/mim_array.yaml | two groups of four 10 um cap_mim_m3_1 units in common-centroid order, dummy ring, substrate ring |
| pnp_tile | specs/pnp_tile.yaml | 1:8 tile of pnp_05v5_W3p40L3p40, the unit in the centre of a 3 x 3 placement, ring |
| dac_element | specs/dac_element.yaml | one DAC unit element: rp and rm with their bridge capacitors, two steering pairs, two dump switches, NAND2 gate drive |
| feedback_dac | specs/feedback_dac.yaml | the 15-element feedback DAC: 30 units of 3.2 MOhm in common-centroid order, a MiM bridge from each unit's inner end to its middle, one switch and gate column per element |
| attenuator | specs/attenuator.yaml | the programmable input attenuator: two strings of 13 res_xhigh_po segments with a tap every 1.5 dB from 200 kOhm, a trimmed pfet_01v8_lvt switch per tap, the step decoder |

## Required tools

Magic 8.3, netgen, ngspice 45, KLayout 0.30, OpenVAF and the sky130A PDK under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt` and sielay itself installed with pip (`python3 -m pip install .`, which reads `pyproject.toml`; the wheel is written by `tools/wheel_backend.py` with the standard library), and `signoff`, the sign-off command. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed with its reason in `signoff/pending`. The same list holds every part of the specification that is not built yet, and `.ci/run` prints it.

## Commands

On a fresh machine:

    make          # builds every view of the default specification
    make check    # runs the tests and signoff run on every configuration

`make` writes only under `build/`. The netlists in `cells/`, the LEF views in `lef/`, the Verilog-A views in `veriloga/` and the bench decks in `benches/views/` are committed copies of generated files, refreshed by `make update-views` before a commit; `signoff run` compares them with the fresh build.

A request from any path gets all five views with one command, here the three-unit ladder of 1.41 um units in `tests/cases/ladder.yaml`:

    sielay-build --magic --build ladder tests/cases/ladder.yaml
    make request REQUEST=tests/cases/ladder.yaml      # the same, into build/requests/ladder

which writes `cells/ladder.spice`, `tcl/ladder.tcl`, `gds/ladder.gds`, `lef/ladder.lef`, `benches/ladder.sp` (the resistor ratio deck), `benches/ladder_model.sp` (the view against the cell) and `veriloga/ladder.va` under the build folder (doc/views.rst describes each view). Without `--magic` it stops before the GDS and the LEF, and for a MiM array before its Verilog-A view, which carries the wiring of the drawn layout (`sielay-build --layout GDS REQUEST` writes that view from a GDS built before). A request that the generator refuses, or a view value that is not a finite number, ends the command with one error line and writes nothing.

A part's trim table is the library's third input. The steps bench writes one for each run (`trim.csv` in its run folder, the word that each step takes), and

    sielay-build --trim build/signoff/attenuator/spec/steps/tt/trim.csv specs/attenuator.yaml

writes the attenuator's Verilog-A view with those words fixed and its bench deck driving them, so that a system simulation of that part uses its own trim. A table with a step missing, a word out of range or a garbled line ends the command with one error line.

`make study` runs the least-area study of the feedback DAC and its grid (outside CI; it needs the `study` extra, `python3 -m pip install .[study]`, and matplotlib) and writes `study/trials.csv`, `study/grid.csv` and the sizes sections of the DAC's and the element's specs.

`python3 doc/attenuator/hand.py` prints the attenuator's hand figures, and `python3 doc/attenuator/plots.py` redraws its result pictures and prints its tables of results from the run folders of `signoff run signoff/attenuator.toml` (doc/attenuator.rst).

`python3 doc/feedback_dac/plots.py` redraws the datasheet's result pictures from signoff's run folders. It needs matplotlib, listed in `doc/requirements.txt`, which the build and the tests do not use.

Row capacitor_model_agreement of the primitives stays open in `signoff/pending` with a reason that starts with 'tool:', because the kit's extraction adds a term across each MiM unit's own plate. `make capacitor-check`, which `make check` runs after signoff, stands in for it (doc/views.rst).

`.ci/run` installs what these need, runs `make check` and fails when the build leaves the work tree changed.
