# Own checks

## Guard-ring and bias-shield rules

`gimstimlib/checks/layout_rules.py` reads a layout with KLayout's Python module and prints two figures, one for each rule. You run it from the project's root:

    python3 -m gimstimlib.checks.layout_rules build/gds/sink_dac.gds [--top CELL] [--netlist FILE]

It prints its progress, then `unringed_arrays = N` and `bias_shield_pct = P`. The check does not judge the figures. Their limits are signoff rows, and signoff/stim_channel.toml runs the check as two command benches.

| Bench | Layout | Rows | Figures of the drawn layout |
|---|---|---|---|
| layout_rules | build/gds/sink_dac.gds | guard_ring, bias_shield | 0 unringed, 98.96 % of a 76.78 um route |
| layout_rules_channel | build/gds/stim_channel.gds | guard_ring_channel, bias_shield_channel | 0 unringed, 99.51 % of a 163.88 um route |

The channel places sink_dac as the instance xdac, and its top cell continues the shielded iref route 87.1 um from sink_dac's top edge to its own iref pin. The channel's bench therefore finds the mirror array inside xdac and measures the whole bias route that the channel carries. The only open stretch in both layouts is the same 0.8 um via pad in sink_dac, so the channel's figure is higher only because its route is longer.

### Inputs

| Input | Meaning |
|---|---|
| GDS file | The layout as Magic writes it, on the GDS layers that the kit's Magic tech file gives (`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`, cifoutput style gdsii) |
| `--top CELL` | The cell to check. Without it the file must hold exactly one top cell |
| `--netlist FILE` | The netlist that signoff extracted from the same layout. It must hold a subcircuit of the checked cell's name with `iref` and `vss` among its ports, so the figures belong to the circuit that signoff judges |
| `iref` label | A text in the top cell on a metal's label or pin purpose (67/5 to 71/5, 67/16 to 71/16). It names the bias net. Labels inside instances are not read |
| `vss` label | A text in the same form that names ground |
| `mirror_array` instances | Every instance of the cell named `mirror_array`, at any depth, is one mirror array |
| `bias_hookup*` instances | Instances of cells whose names begin with `bias_hookup` hold the short hook-ups to device gates |

The check flattens the top cell and traces nets through tap, licon, li1, mcon, met1, via, met2, via2, met3, via3 and met4. A p+ tap ring tied through li1 and met1 to the `vss` label is therefore on vss. When several labels carry the same text, each adds its net.

### Rule 1, the guard ring

The transistors of an array are the poly over diff drawn inside its instance. The array is ringed when a single p+ tap polygon (tap AND psdm) on vss holds all of them in its holes. You may draw the ring inside the array cell, as sink_dac does, or around the instance. A gap anywhere in the ring, even one grid step wide, joins the hole to the outside, and the array then counts as unringed. Abutting or overlapping pieces of tap form one polygon and close the ring.

The rule is tied to the array instance and not to every device on the bias net. The replica unit and the leg device also have their gates on the bias net, but they sit outside the array inside the cell's own ring. The check prints the state of each instance with its name and then `unringed_arrays = N`.

### Rule 2, the bias shield

The route is the bias net's met2 outside the bounding box of every `mirror_array` and `bias_hookup*` instance, at any depth. The hook-ups are left out by their cell name. The same metal drawn in any other cell counts, in the top cell as well as in its instances. The check cuts the route into rectangles and measures each along its long axis. A stretch of route counts as shielded when all of these hold over it.

| Shield | Condition |
|---|---|
| Below | vss met1 under the route's full width |
| Above | vss met3 over the route's full width |
| Both sides | vss met2 whose near edge lies within the reach of the route's edge |

The reach is 0.5 um. In the kit's Magic tech file met2 sits 0.27 um above met1 and 0.42 um below met3, so a side wire within 0.5 um is about as close to the route as the shield planes are. The reach also leaves room for side wires from the 0.14 um minimum met2 spacing up to about three times that spacing. An edge exactly at 0.5 um counts.

Where the route bends, branches or widens into a via pad, a side wire must keep 0.14 um from the route's own metal. A side within 0.14 um of the bias net's own met2 therefore counts as shielded, except for metal straight ahead in line with the rectangle. Rectangles narrower than the 0.14 um minimum met2 width are overhangs of a wider pad beside them, and the check does not measure them. The figure `bias_shield_pct` is the shielded length as a percentage of the route's length. For example, a 40 um route with 30 um shielded reads 75.00.

Before the figures the check prints the route's length, the part of it that the top cell draws in its own shapes, and each open stretch with its corners in the top cell's coordinates and the shields it lacks. You find a low figure in the layout from these lines.

### Exit status

| Status | Meaning |
|---|---|
| 0 | The check decided and printed both figures |
| 2 | The check cannot decide. It prints one line starting with `layout_rules: cannot decide:` on standard error and no figure |

The check cannot decide in these cases.

| Case | Reason given |
|---|---|
| Missing, empty or garbled file | The file is missing, is empty, has no GDS header record or cannot be read |
| No top cell, several top cells, or `--top` naming no cell | The cell to check is not known |
| No `iref` or no `vss` label in the top cell, or a label on no metal | A net cannot be traced |
| A `--netlist` file that is missing, lacks the checked cell or lacks its `iref` or `vss` port | The layout is not the circuit that signoff extracted |
| `iref` and `vss` on one net | The two nets are shorted |
| No `mirror_array` instance, or an instance without transistors | Rule 1 has nothing to judge |
| No bias met2 outside the arrays and hook-ups | Rule 2 has nothing to measure, which does not read as 100 % |
| Bias met2 that is not Manhattan | The route cannot be cut into rectangles |

### Tests

tests/test_layout_rules.py draws its GDS cases with klayout.db in a temporary folder. It runs the check as a command on a clean case, a ring with gaps of 1 nm and 5 nm, an abutting and an overlapping ring, two arrays with either ring missing, shields just below and above 90 %, a 30 um of 40 um hand case, each shield left out in turn, side wires at and just past the reach, a bent route, hook-ups inside and outside `bias_hookup*` instances, netlists with and without the checked cell and its ports, and every input that must exit 2. The channel cases place the clean case as the instance xdac, moved off the origin, in a top cell that continues the route 20 um with its own shields. They cover the whole route shielded, each shield cut for 5 um in the continuation, shields just below and above 90 % with the cut there, the ring missing inside xdac, an `iref` label only inside xdac, which must exit 2, and a channel case cut short. A last test runs the check on the built sink_dac and stim_channel layouts and fails when either file is missing. The channel must meet the limits of its rows, and its route must be longer than sink_dac's by the length that its top cell draws.

## Data files

The compliance, charge and supply post scripts read the files that their decks write with wrdata through gimstimlib/checks/table.py. It refuses a missing, empty or garbled file, a first line other than the expected vector names, a row that is not one finite number for each of them, and a file whose last line has no line end.

## Compliance figures

`gimstimlib/checks/compliance.py` is the post script of the compliance bench (benches/compliance.sp). signoff starts it after each run of the deck, from the project's root, as `python3 -m gimstimlib.checks.compliance`. It reads `compliance.txt` in `$SIGNOFF_DIR`, or the file that `--data` names, and prints the figures below. The deck itself prints `fs_droop_meas_pct`, the same spread from ngspice's meas, and the MSB branch margins.

### Input

The deck writes the file with wrdata under `wr_singlescale` and `wr_vecnames`. The first line must read `v-sweep sink current`, and each further line holds three finite numbers: the forced voltage, the sink node voltage and the electrode current (-i(vmeter)). The forced voltage must start at 0 V and rise in equal steps, so that a lost or moved line is found. The file must end with a line end, so that a file cut inside its last number is refused.

### Figures

| Figure | Meaning |
|---|---|
| fs_droop_pct | 100 (Imax - Imin) / Imax over the points with the sink node at or above 0.8 V; the fs_droop row holds it at 1 % |
| droop_06_pct | The same over the points at or above 0.6 V |
| droop_25_pct | The same over the points from 0.8 V to 2.5 V, both ends included |
| sink_low_v, sink_top_v | Lowest and highest sink node voltage of the sweep |
| points_in_range | Points at or above 0.8 V |

### Exit status

The script exits 0 when it printed the figures. It exits 2 and prints one line starting with `compliance: cannot decide:` on standard error, and no figure, when the file is missing, empty, cut short or garbled, when the sweep is out of step, when the sink node never reaches 0.8 V or 0.6 V, when fewer than 20 points lie at or above 0.8 V, or when the largest current is not positive.

### Tests

tests/test_compliance.py runs the script on the cases in tests/cases/compliance/, which `make_cases.py` there writes: 19 and 20 points in range, a lowest sink node just above and just below 0.8 V and 0.6 V, spreads of 0.99 % and 1.01 %, the largest current first and last, a point just inside and just outside each of the 0.6 V, 0.8 V and 2.5 V bounds, and every bad file above. It also holds the deck's replica devices to one finger of the unit and of the MSB cascode in gimstimlib/sizing, and runs the bench at tt on the schematic. There the two spreads must agree within 0.01 %, and the mirror margin and cascode Vdsat must lie within 2 mV of the sizing study's tt figures (0.104 V and 0.155 V).

## Charge cross-check

`gimstimlib/checks/charge_crosscheck.py` is the post script of the charge bench (benches/charge.sp) and of the residual bench (benches/residual.sp). It computes each phase's charge a second way, from the load capacitor's voltage, and compares it with the charge integrated from the electrode current. signoff starts it after each run of the deck as `python3 -m gimstimlib.checks.charge_crosscheck`.

### Input

A run of the charge bench writes `charge_3k7.txt` in `$SIGNOFF_DIR`, and a run of the residual bench writes `charge_10k.txt` from its 10 kOhm analysis, which runs on through the shorting window. The file's name gives the load, and exactly one of the two must be there. With `--data` you name the file and give the load with `--load 3k7` or `--load 10k`. The first line must read `time electrode capacitor bottom_e1 bottom_e2`. Each further line holds five finite numbers in rising time: the electrode current, positive from e2 through the load to e1, the load capacitor's voltage from its e1 side to e2, and the two bottom enables at the channel's pins. The file must end with a line end.

### Method

The script finds the phases from the enables, each crossing half of the highest enable voltage once up and once down, and it does not use the deck's own edges. The cathodic window runs from 1 us before the bot_e1 enable rises to the middle of the interphase, and the anodic window from there to 5 us after the bot_e2 enable falls, before any shorting window. The file must reach that time. For each window it integrates the electrode current with the trapezoidal rule, and it computes the charge that left the capacitor's e2 side, C times the change of the capacitor voltage plus the integral of that voltage over R_F. The loads are the plan's own, 240 nF alone and 100 nF with 10 MOhm.

| Figure | Meaning |
|---|---|
| crosscheck_cathodic_pct, crosscheck_anodic_pct | 100 times the difference of the two charges over the integrated one, for each phase |
| crosscheck_dev_pct | The larger of the two. The rows charge_crosscheck (charge bench) and charge_crosscheck_10k (residual bench) hold it at 0.005 % for each load |

At tt on the schematic the two charges agreed to 0.0007 % for the 3.7 kOhm load and to 0.0003 % for the 10 kOhm load. The 10 MOhm resistor carries 0.013 % of a phase's charge there, so a check that left its term out would fail the row.

### Exit status

The script exits 0 when it printed the figures. It exits 2 and prints one line starting with `charge cross-check: cannot decide:` on standard error, and no figure, when the file is missing, empty, cut short or garbled, when the time does not rise, when an enable does not cross its level once up and once down, when the phases are out of order or outside the waveform, or when a phase carries no charge in its direction.

### Tests

tests/test_charge_crosscheck.py runs the script on the waveforms in tests/cases/charge_crosscheck/, which `make_cases.py` there writes and a test compares with the committed files. They are pulses of 504 uA and 256 uA into the two loads on a 2 us grid, with the capacitor voltage solved in fine steps. The tests cover the exact pulses, the hand charge of 80.64 nC, the 10 kOhm load with and without its resistor's term, deviations of 0.0049 % and 0.0051 % against the row, unequal deviations with the cathodic or the anodic phase worse, each bad file above and a run folder with neither or both waveforms.

## Supply figures

`gimstimlib/checks/supply_figures.py` is the post script of the channel's two supply benches. It measures how far the electrode current moves when a rail steps, and how much of a rail's ripple reaches it. It is written for signoff to start after each run of a deck, from the project's root, as `python3 -m gimstimlib.checks.supply_figures steps` for the step bench and `... ripple` for the ripple bench. signoff/stim_channel.toml names it as the post script of the supply and ripple benches (benches/supply.sp and benches/ripple.sp). The supply_step row holds the supply bench at all 23 corners, and `make ripple` runs the ripple bench outside CI. Both benches run a full-scale cathodic phase, so the check takes the LSB as the current it reads divided by 63.

### Input

| Subcommand | File in `$SIGNOFF_DIR` | Bench stimulus |
|---|---|---|
| `steps` | `supply_steps.txt` | 100 mV steps up and down, one rail at a time, with 10 ns edges on vdd18 and 100 ns and 10 ns edges on vdd5 |
| `ripple` | `supply_ripple.txt` | Bursts of 50 mV amplitude sine ripple, one rail at a time, of 5 periods at 100 kHz and 10 at 1 MHz and at 10 MHz, each starting at the nominal level going up |

With `--data FILE` you name the file instead. The deck writes it with wrdata under `wr_singlescale` and `wr_vecnames`. The first line must read `time electrode rail5 rail18`, and each further line holds four finite numbers in strictly rising time: the electrode current in A and the vdd5 and vdd18 pins in V. The file must end with a line end. Both rails come from ideal sources, so between edges and between bursts each stays constant to better than 1 uV. The file must start with both rails at nominal and end before the cathodic phase does, because the window of the last edge runs to the end of the file and the end of the phase would read as a deviation of 63 LSB.

### Steps

An edge of a rail is a run of samples that each differ from the sample before by more than 1 uV. It starts at the last flat sample, the corner of the source's ramp, and ends at the last sample of the run. Its step is the rail's change from start to end, and it must exceed 20 mV, because the bench applies only clean 100 mV steps. A vdd5 edge shorter than 50 ns is a fast vdd5 edge.

The full-scale current is the electrode current at the start of the first edge. For each edge the baseline is the current at the edge's start, and the window runs from the next sample up to the start of the next edge of either rail, or to the end of the file. The deviation is the largest |current - baseline| in the window, in LSB. No averaging is applied, and the drift of the current as the load charges stays in the figure.

| Figure | Meaning |
|---|---|
| step_vdd18_up_lsb, step_vdd18_down_lsb | Largest deviation over the vdd18 edges in each direction |
| step_vdd5_up_lsb, step_vdd5_down_lsb | The same over the vdd5 edges of 50 ns or longer |
| fast_vdd5_up_lsb, fast_vdd5_down_lsb | The same over the vdd5 edges shorter than 50 ns |
| step_dev_lsb | The largest of the four vdd18 and vdd5 figures. The supply_step row holds it at 0.5 LSB |
| step_fast_lsb | The larger of the two fast figures, printed and not judged |
| step_vdd18_lsb | The larger of the two vdd18 figures. The own row supply_step_vdd18 holds it at 0.05 LSB |
| full_scale_ua | The full-scale current in uA |

Before the figures the script prints one line for each edge with its rail, direction, start time, duration, step and signed deviation.

### Ripple

For each rail the nominal level is its first value. The script finds the upward zero crossings of the rail's deviation from nominal, interpolated between samples, with a hysteresis of 1 mV. A crossing counts only when the deviation has been below -1 mV before it and goes above +1 mV after it. Where two samples in a row lie within 1 uV of nominal the rail is at rest, and the script forgets its state. Neither the start of a burst nor its return to rest is therefore a crossing, and crossings on either side of a rest never share a burst. Within a stretch of motion a new burst starts where the gap to the previous crossing exceeds 1.5 times the gap before it.

A burst needs at least 4 crossings, 3 whole periods. Its window runs from its first to its last crossing, so it holds whole periods and leaves out the first and the last period of the ripple. The frequency is the number of periods over the window's length, and it must lie within 10 % of 100 kHz, 1 MHz or 10 MHz. Over the window the script computes the single-bin Fourier amplitude, hypot(a, b) with a and b equal to 2/T times the integrals of the signal times the cosine and the sine at that frequency. It integrates by the trapezoidal rule on the samples, with both ends of the window interpolated, after taking out the signal's mean over the window. The mean must come out, because on uneven samples the trapezoidal sum of the cosine is not exactly zero. In the test cases, with about 16 samples a period, 504 uA of full-scale current leaked up to 2 uA (0.24 LSB) into the bin without it. The rail's own amplitude must lie within 10 % of 50 mV, the other rail must stay within 1 mV of nominal over the window, and the LSB is the mean electrode current over the window divided by 63.

No moving average is applied. A 1 us window has nulls at 1 MHz and its harmonics, and would read ripple at those frequencies as zero. A linear drift s of the current reads s / (pi f) in the bin, which is below 0.001 LSB at 100 kHz for the drift that the plan gives.

| Figure | Meaning |
|---|---|
| ripple_vdd5_100khz_lsb, ripple_vdd5_1mhz_lsb, ripple_vdd5_10mhz_lsb | Electrode amplitude at the ripple frequency during the vdd5 burst, in LSB |
| ripple_vdd18_100khz_lsb, ripple_vdd18_1mhz_lsb, ripple_vdd18_10mhz_lsb | The same for vdd18 |
| ripple_lsb | The largest of the six |

Each rail and frequency must have exactly one burst. Before the figures the script prints one line for each burst with its rail, frequency, periods, window, rail amplitude in mV and electrode amplitude in uA and LSB.

### Exit status

The script exits 0 when it printed the figures. It exits 2 and prints one line starting with `supply steps: cannot decide:` or `supply ripple: cannot decide:` on standard error, and no figure, in these cases.

| Subcommand | Case |
|---|---|
| Both | No `--data` and no `$SIGNOFF_DIR`, a missing, empty, cut short or garbled file, a wrong first line, a row that is not four finite numbers, or a time that does not rise |
| `steps` | A run of changing samples whose step is 20 mV or less, no edge at all, edges of the two rails that overlap, a full-scale current that is not positive, an edge with no sample before the next one, or any of the six kinds of edge missing |
| `ripple` | A burst with fewer than 3 whole periods, a frequency not within 10 % of 100 kHz, 1 MHz or 10 MHz, a rail amplitude not within 10 % of 50 mV, the other rail moving during a burst, a mean current that is not positive, or a rail and frequency with no burst or with two |

### Limits of the method

The check reads only the written samples, so a spike narrower than the simulator's time step is lost. A rail that rings after an edge keeps moving by more than 1 uV from sample to sample, and the edge lasts until the ring has decayed. On the 10 ns vdd5 edges this makes the edge read as a slow one, and the script exits 2 because the fast kind is missing. On the other edges the ring either becomes part of an edge that lasts about 1 us, which is then measured as usual, or two samples near a peak of the ring differ by less than 1 uV, and the rest of the ring forms a run of less than 20 mV that makes the script exit 2. In a trial outside the tests, a ring of 5 mV to 20 mV at 100 MHz decaying in 100 ns gave both outcomes on the synthetic waveforms. The committed case rings only on the fast vdd5 up edge. A rail that does not come to rest between ripple bursts, for example with noise or behind a source resistance, leaves only the gap rule to split them. That rule joins a fast burst to a slow one on the same rail that ends less than half a slow period before it, 5 us at 100 kHz. The hysteresis state then also carries over from one burst to the next, so noise crossing zero just before a burst can arm its start. In a trial outside the tests, with 0.3 mV of noise added to the synthetic rails, the script exited 2 on a frequency of 6.5 MHz, which is a refusal and not a wrong figure. The LSB assumes code 63, which the check cannot see in the file.

### Tests

tests/test_supply_figures.py runs the script on the waveforms in tests/cases/supply/, which `make_cases.py` there writes and a test compares with the committed files. They hold 504 uA of full-scale current on uneven time steps. The step cases put a spike that rises over the ramp and decays after it on each edge. The tests cover an ideal 8 uA step at the vdd5 edges, which reads 1 LSB within 1e-6, spikes of 0.499 LSB and 0.501 LSB against the row, vdd18 spikes of 0.0499 LSB and 0.0501 LSB against the own vdd18 row, the up or the down edges worse and vdd5 or vdd18 worse, and a 3 LSB fast edge that raises step_fast_lsb only. The ripple cases cover an ideal 8 uA sine at 1 MHz, which reads 1 LSB within 0.1 LSB, the same current through a 1 us boxcar, which reads below 0.05 LSB, vdd5 or vdd18 worse, 100 kHz, 1 MHz or 10 MHz worse, and two bursts on one rail 2 us apart. They also cover every case of the exit-status table, a ringing fast edge, and the script run from a run folder. Short tests on lists of numbers check that a dip of 0.5 mV before a burst does not arm a crossing while one of 2 mV does, and that the gap rule splits at 1.5 times the previous gap. A fast burst right after a slow one on a rail that does not rest stays in as an expected failure, for the reason given above.
