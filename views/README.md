# Views of stim_channel

This folder holds views of the channel cell for tools other than the sign-off flow. Each view but the behavioural model, which is written by hand, is written by a generator from the same sources as the cell's netlist and layout, and the generated files are committed so that you can use them without building.

| File | View | Generator |
|---|---|---|
| stim_channel.sym | xschem symbol of the channel | gimstimlib.views.symbol, from gimstimlib.netlists.CHANNEL_PORTS |
| tb_stim_channel.sch | xschem testbench that places the symbol and drives one cathodic phase | gimstimlib.views.testbench |
| stim_channel.lef | LEF abstract of the signed-off layout | gimstimlib.views.lef, from build/gds/stim_channel.gds |
| stim_channel.va | Behavioural Verilog-A model of the channel | written by hand, compiled by OpenVAF into build/views/stim_channel.osdi |

## Rebuilding

Run `make views`. It writes the symbol and the testbench again, netlists the testbench with xschem in batch mode into build/views/, writes the LEF abstract from the layout into build/views/, where signoff's rebuilt check compares it with the committed file, and compiles the model into build/views/stim_channel.osdi. The netlist is build/views/tb_stim_channel.spice, and build/views/tb_stim_channel_tt.sp is a deck that adds the kit's models at tt, 27 C and the schematics in build/netlists/, so you need `make netlists` before you run it. tests/test_views_symbol.py builds the same deck in a temporary folder and runs it through gimstimlib.spice.run, which sets ngspice's hsa compatibility mode and one thread, as for every bench of the project. Do not edit the generated files, because `make views` overwrites them and tests/test_views_symbol.py requires them to match their generators byte for byte.

## Symbol

xschem writes an instance of the symbol as `x<name> <nets> stim_channel`, with the nets in the subcircuit's port order, because the format is `@name @pinlist @symname` and the pins are numbered in that order. The symbol is marked `spice_primitive=true`, so xschem writes no subcircuit of its own. The subcircuit comes from build/netlists/stim_channel.spice, which needs sink_dac.spice and hbridge.spice beside it.

The electrodes, the reference input and the supplies are on the left side, and the logic inputs are on the right side. Each side lists its pins from top to bottom in port order, on a 20-unit pitch with one empty row between groups.

| Number | Pin | Side | Direction | Function |
|---|---|---|---|---|
| 1 | e1 | left | inout | Electrode 1 |
| 2 | e2 | left | inout | Electrode 2 |
| 3 | code5 | right | in | Code bit 5, the MSB, 1.8 V logic |
| 4 | code4 | right | in | Code bit 4 |
| 5 | code3 | right | in | Code bit 3 |
| 6 | code2 | right | in | Code bit 2 |
| 7 | code1 | right | in | Code bit 1 |
| 8 | code0 | right | in | Code bit 0, the LSB |
| 9 | top_e1 | right | in | Closes the top switch to e1 |
| 10 | top_e2 | right | in | Closes the top switch to e2 |
| 11 | bot_e1 | right | in | Closes the bottom switch from e1 to the DAC |
| 12 | bot_e2 | right | in | Closes the bottom switch from e2 to the DAC |
| 13 | iref | left | in | Reference current input, 8 uA |
| 14 | vdd5 | left | inout | 5 V supply |
| 15 | vdd18 | left | inout | 1.8 V supply |
| 16 | vss | left | inout | Ground |

## Testbench

The testbench drives the symbol from ideal sources: vdd5 at 5 V, vdd18 at 1.8 V, an 8 uA source into iref, and the code bits as DC levels set by the parameter `code`. A cathodic phase closes bot_e1 and top_e2 for 160 us between the enables' half-swing points, so that the current flows from vdd5 through top_e2 into e2, through the 3.7 kOhm and 240 nF load of benches/loads.sp into e1, and through bot_e1 into the DAC. The 0 V source vmeter in series with e1 reads that current as positive. The control block runs the phase at code 1 and at code 32 with `alterparam` and prints the charge and the plateau current of each run.

| Figure | Expected | Limit | tt, 27 C, schematic |
|---|---|---|---|
| q_nc_code1 | 1.28 nC | 1 % | 1.2826 nC, +0.20 % |
| q_nc_code32 | 40.96 nC | 1 % | 41.0453 nC, +0.21 % |
| i_ua_code1 | positive | | 8.0099 uA |
| i_ua_code32 | positive | | 256.435 uA |

The two codes are chosen because code 63 reads 111111 with the bus either way round, and because swapped electrodes keep the charge's magnitude and change only its sign. A symbol with code0 and code5 exchanged reads 41.05 nC at code 1 and 1.28 nC at code 32, and one with e1 and e2 exchanged reads -1.2826 nC and -41.0453 nC. Note that exchanging two pins' names alone changes no net, since the netlist follows the pins' numbers and places, so only the pin check in tests/test_views_symbol.py catches it. One run of both codes takes about 2 s of CPU.

## LEF abstract

stim_channel.lef is the abstract of the channel cell that you place and route to in a larger layout. It is generated from the signed-off layout by `python -m gimstimlib.views.lef`, which reads build/gds/stim_channel.gds into Magic, sets each port's direction and use and writes the cell with Magic's `lef write -pinonly`. The file says so in its first lines, and you must not edit it.

| Item | Value |
|---|---|
| MACRO | stim_channel, CLASS BLOCK |
| SIZE | 150.750 by 262.865 um |
| ORIGIN | 14.485 1.685, so the lower left corner is at (-14.485, -1.685) um in the layout's coordinates |
| Pins | 16, each the labelled area of its port, on the left and top edges |
| OBS | 4,002 rectangles: every other drawn shape of li1, met1 to met4, nwell and pwell |

SIZE is the outline of the GDS over every layer. It includes the high-voltage marker, which Magic grows 0.055 um past the devices when it writes GDS and leaves out of its own cell box, so the generator sets the cell's FIXED_BBOX to the GDS outline before it writes the LEF. The left pins therefore lie 0.185 um inside the outline.

### Pins

| Pin | Direction | Use | Layer | Edge | Size (um) |
|---|---|---|---|---|---|
| e1, e2 | INOUT | ANALOG | met3 | left | 1.0 by 6.0 |
| code5 to code0 | INPUT | SIGNAL | met2 | top | 0.6 by 0.6 |
| top_e1, top_e2, bot_e1, bot_e2 | INPUT | SIGNAL | met3 | top | 0.6 by 0.6 |
| iref | INPUT | ANALOG | met2 | top | 0.4 by 0.6 |
| vdd5 | INOUT | POWER | met3 | left | 1.0 by 6.0 |
| vdd18 | INOUT | POWER | met2 | top | 0.6 by 0.6 |
| vss | INOUT | GROUND | met3 | left | 1.0 by 2.0 |

Each pin is the rectangle of its port's label on the metal that carries the net, and the rest of that net's metal is under OBS with the other nets.

### Obstructions

The obstructions are the drawn shapes, so a router sees the free tracks of met1 to met4 between them and all of met5 over the cell. Put a routing blockage over the cell at the level above wherever other signals must stay off the DAC array and the shielded iref route.

Magic's `lef write -hide` would cover the cell with one obstruction per layer, but it cuts a clearance round each pin out of that obstruction and leaves the metal in the cut-out under neither PIN nor OBS. Beside iref that metal is the vss shield, which a router would take for free space. The generator therefore uses `-pinonly` and refuses any abstract in which drawn metal is left uncovered.

### Rebuilding and checks

`make views` writes build/views/stim_channel.lef from the built layout, and `make` runs it before signoff. The `[[rebuilt]]` entry of signoff/stim_channel.toml fails when the committed file differs from that build by a single byte. After every layout change you run `python -m gimstimlib.views.lef --out views/stim_channel.lef` and commit the result.

| Check | What it compares |
|---|---|
| signoff lef | Size, each pin on its own net's metal, all metal under a PIN or OBS |
| signoff rebuilt | views/stim_channel.lef equals build/views/stim_channel.lef |
| Generator | Outline within 0.01 um of the GDS, pins equal to the ports with their direction and use, each pin inside the metal that carries its net's label, no drawn metal of li1 to met5 left uncovered |
| tests/test_views_lef.py | The same on the committed file, that the generator writes it again byte for byte, and that a garbled or truncated LEF fails the reader |

## Behavioural model

stim_channel.va models the channel for system simulation, with the subcircuit's ports in order. The sink current is the code times an LSB of 8.008 uA (the DNL bench at tt), scaled by the reference current, with the output conductance and the sink floor of the compliance bench at tt. Each bridge switch is a resistance that closes a fixed time after its enable crosses half of vdd18. The model leaves out mismatch, corners, supply steps and impact ionisation, and its header says so. Each parameter's comment names the run that set it.

`make views` compiles it with OpenVAF, and signoff loads the compiled file through [spice] osdi. The model bench (benches/model.sp) runs the model beside the extracted channel at tt, ss_hot_low and ff_cold_high. Its own rows hold the phase charge within 0.5 %, the current at codes 1, 31, 32 and 63 within 0.25 LSB and the electrode voltage at the end of each phase within 10 mV.

The switch resistances default to the bridge bench's, measured on hbridge extracted with its wiring resistance, which is what you get in silicon. The channel that signoff simulates holds capacitance only, so the model bench sets that netlist's own resistances, 50.90 ohm on the top path and 40.65 ohm on the bottom path, on its instance. Note that the model's off-delay is 4.6 ns where the bridge bench reads 1.8 ns.
