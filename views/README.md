# Views of stim_channel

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
