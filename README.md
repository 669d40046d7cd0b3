# gimstimlib

gimstimlib is the output channel of a neural stimulator for an implant SoC on SKY130. A cascoded 6-bit binary-weighted current-sink DAC (LSB 8 uA) sets the pulse amplitude, and a bottom-sink H-bridge on the 5 V rail steers that current through the electrodes in both phases. The bridge's bottom switches are driven from a gate rail about 1 V to 1.4 V below vdd5, made in the hbridge cell, so that a closed bottom switch holds the DAC's output node near 3 V at most. The DAC buffers each code bit again on a quiet rail that it filters from vdd18 with a time constant of several microseconds, so that a step on the digital core's rail reaches the code switches' gates only as a slow ramp. The channel cell stim_channel places the signed-off sink_dac and hbridge cells as instances and wires them. Every block is drawn by the project's own Python layout primitives, which write Magic Tcl, and its schematic is rendered from the same sizing code. The design review table is doc/design_review.rst, and the sizing study is described in gimstimlib/sizing/README.md.

## Commands

You need two commands on a fresh machine. Both create the Python environment in .venv first.

| Command | What it does |
|---|---|
| `make` | Draws every layout, renders every schematic, compiles the sequencer for d_cosim and builds the views of views/README.md into build/, then runs `signoff run signoff/stim_channel.toml` |
| `make test` | Runs the pytest suite in tests/ |

`make sizing` prints the sizing study of the sink DAC, then of the output stage, of the bottom switches' gate rail and of the code switches' quiet rail. It exits with an error, because the rail's sag check (56.5 mV at ff_hot_high against the plan's 50 mV) fails, as gimstimlib/sizing/README.md explains. `make mc` runs the DNL and charge benches through `signoff sim` on 200 mismatch samples at tt and 50 at each of ss_hot_low, ff_cold_high, sf_cold_split and fs_cold_low, outside CI. It simulates the schematic, or the extracted layout with `make mc EXTRACTED=1`, and signoff prints each figure's spread and each row against it. `make rc` runs each channel bench once at tt on an extraction of stim_channel with wiring resistance, with ngspice's KLU solver, outside CI, and prints its figures beside those of the capacitance-only extraction that signs the channel off. `make ripple` runs the ripple bench through `signoff sim` at tt, at the four corners of `make mc` and at fs_cold_high and ff_hot_high, where the supply steps are worst, outside CI, because one run takes about a minute of CPU. `make crossings` runs the DNL, bridge, compliance, quiescent, charge, supply and residual benches through `signoff sim` at the 26 corners of signoff/crossings.toml that the locked limits do not hold (the split supplies, and ss and ff with res and cap both low and both high), outside CI, and writes doc/crossings.md, which sets each row's worst crossing beside its worst locked corner from the last `make` in the same tree. `make views` writes the channel's xschem symbol and testbench again, netlists the testbench with xschem in batch mode, writes the LEF abstract from the layout and compiles the behavioural model views/stim_channel.va with OpenVAF, all into build/views/. `make` and `make test` run it first, because every simulation of signoff loads the compiled model, and the sign-off's rebuilt check holds the committed LEF equal to the new one. `make signoff`, `make mc`, `make rc` and `make ripple` take JOBS=N for the cores of signoff, and each writes run-info.txt into its run folder with the make command, the commit and the dates. `make datasheet` writes doc/datasheet.md and its plots in doc/datasheet/ from the runs of `make signoff`, `make mc`, `make rc`, `make ripple` and `make crossings` in build/, and it does not start them. It fails and names the run when one is missing. The committed doc/datasheet.md is a record of named runs that CI does not repeat, because their inputs are large run folders that are not committed, and the datasheet says so in its first lines. `make datasheet NO_CROSSINGS=1` writes it without the crossings run, and it then says that the crossings were not run. `make rtl-test` runs only the sequencer's Icarus testbenches. `.ci/run` runs both commands on a clean tree and prints signoff/pending.

## Tools

The project needs these tools on the PATH, with sky130A under `$PDK_ROOT`.

| Tool | Use |
|---|---|
| signoff | The project's sign-off: DRC, LVS, extraction and every bench over the corners and mismatch of the locked specification |
| Magic 8.3 | Device generators, layout assembly, extraction |
| netgen | LVS, called by signoff |
| KLayout | DRC deck, called by signoff |
| ngspice 45 | Benches and the sizing study |
| OpenVAF | Compiles the channel's behavioural Verilog-A model for ngspice's OSDI, which every simulation of signoff loads |
| Python 3.11 | numpy, scipy, jinja2, spicelib, klayout, matplotlib, Pillow and pytest, installed from PyPI by `make` |
| Icarus Verilog, Verilator | Testbenches and lint of the phase sequencer, run by `make test`. Verilator also compiles the sequencer for ngspice's d_cosim through the vlnggen script that ships with ngspice. `.ci/run` installs both with apt-get where they are missing |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which holds every row, cell and fault not built or not met yet with its reason.

## Repository

| Path | Content |
|---|---|
| gimstimlib/magic/ | Magic Tcl writer, device probing, routing channel |
| gimstimlib/primitives/ | One generator per primitive: mirror_array, matched_pair, tap_ring, nwell_ring, bias_route, level_shifter, switch_quad, gate_rail, code_buffers |
| gimstimlib/cells/ | Cell assembly: sink_dac, hbridge, stim_channel and the stand-alone primitive cells |
| gimstimlib/views/ | Generators of the symbol, its testbench and the LEF abstract |
| gimstimlib/netlists/ | jinja2 SPICE templates of the schematics |
| gimstimlib/sizing/ | Sizes of the sink DAC with its quiet rail and of the output stage with its gate rail, and the study that derives and checks them |
| gimstimlib/checks/ | The project's own checks, described in gimstimlib/checks/README.md. They run as post scripts: the DAC model check after the DNL bench, the compliance figures after the compliance bench, the charge cross-check after the charge and residual benches, and the supply figures after the supply and ripple benches. The guard-ring and bias-shield rules run as two command benches, on sink_dac and on stim_channel |
| rtl/ | Verilog of the phase sequencer, described in rtl/README.md |
| benches/ | ngspice decks that signoff runs. Every channel bench includes channel.sp (the channel with its supplies, reference source, input drivers and electrode meter, each rail on a disturbance node that the bench ties to ground or drives) and, where it needs them, loads.sp (the two electrode loads) and sequencer.sp (the sequencer under d_cosim) |
| signoff/ | stim_channel.toml, the locked specification, the pending list and crossings.toml, the crossings study's corners |
| doc/ | Design review table, the crossings report doc/crossings.md written by gimstimlib/crossings.py, and the datasheet doc/datasheet.md with its plots in doc/datasheet/, written by gimstimlib/datasheet.py |
| views/ | Hand-over views of stim_channel, described in views/README.md: the xschem symbol and its testbench, the LEF abstract and the behavioural Verilog-A model, which the model bench runs beside the extracted channel |
| tests/ | pytest suite, own inputs in tests/cases/, planted faults in tests/faults/, sequencer testbenches in tests/rtl/ |

Generated GDS, netlists, extraction output and waveforms stay in build/ and are never committed.
