# Sizing

This folder holds the sizes of the cascoded 6-bit sink DAC with its quiet rail (`SIZES` in sink_dac.py) and of the output stage with its gate rail (`BRIDGE_SIZES` in hbridge.py), and the study that derives and checks them. The schematic writer and the layout generator both read these sizes, so a change here moves schematic and layout together.

## Running the study

Run `make sizing`, or `.venv/bin/python -m gimstimlib.sizing` from the repository root. It runs the sink DAC study first, the output stage second, the gate rail third and the quiet rail fourth, each in build/work/sizing/, and each ends with a check table of its committed sizes and the ngspice CPU time it used. The exit status is 0 only if every check of every part passes. You can pass `--part dac`, `--part output`, `--part rail` or `--part quiet` to run one part, and `--jobs 2` or `--jobs 3` to run that many decks at a time.

## Sink DAC

### Design

Each bit is a group of unit mirror devices (nfet_g5v0d10v5, gates on iref), a thin-oxide code switch (nfet_01v8) above the mirror drain, and a cascode (nfet_g5v0d10v5, gate vcasc) to the sink. The reference branch is the same stack with its switch held on and its cascode drain on iref. A replica stack (diode xrd, switch xrs, unit xrb in triode) sets vcasc. It is fed from a p-channel mirror whose current the leg xln copies from iref. A MOS capacitor xdecap holds vcasc against steps of the sink node. Each code bit drives its switch through two thin-oxide inverters on vq18, a quiet rail that the long pfet xqfilter makes from vdd18 into the MOS capacitor xqcap, with a time constant of about 5.5 us at tt; the reference and replica switches hold on from vq18 too. A step on the digital core's rail then reaches the switch gates as a slow ramp instead of within its 10 ns edge. Without it the cascodes' overlap capacitance lifted vcasc by 14 mV under a 100 mV step on vdd5, and the electrode current moved by up to 0.99 LSB at ff, -40 C, against the 0.5 LSB of the supply-step row.

| Device | Kind | W per finger (um) | L (um) | Fingers | Per |
|---|---|---|---|---|---|
| unit | nfet_g5v0d10v5 | 5.0 | 4.0 | 2 | unit, 8 uA |
| cascode | nfet_g5v0d10v5 | 4.0 | 1.0 | 1 | unit, folded into fingers of at most 8 um per bit |
| switch | nfet_01v8 | 1.5 | 0.3 | 1 | unit, folded into fingers of at most 6 um per bit |
| diode (xrd) | nfet_g5v0d10v5 | 0.55 | 4.0 | 1 | replica |
| leg (xln) | nfet_g5v0d10v5 | 2.5 | 4.0 | 1 | a quarter of a unit, 2 uA |
| pmos (xlp, xlm) | pfet_g5v0d10v5 | 1.0 | 4.0 | 2 | 1:1 mirror, fingers interdigitated in the matched pair |
| decap (xdecap) | nfet_g5v0d10v5 | 70 | 8.0 | 3 | vcasc to vss, about 4.7 pF (gate capacitance of 2.8 fF/um2 at 1.4 V, tt) |
| buffer n, buffer p (xbn*, xbp*) | nfet_01v8, pfet_01v8 | 1.0, 2.0 | 0.5 | 1 | two inverters per bit on vq18, from the code pin to the switch gate |
| quiet filter (xqfilter) | pfet_01v8 | 0.42 | 20 | 1 | vdd18 to vq18, gate on vss, about 690 kOhm at tt |
| quiet capacitor (xqcap) | nfet_01v8 | 9.25 | 13.5 | 8 | vq18 to vss, about 7.8 pF at tt |

### Steps

The sink DAC part makes seven ngspice runs and prints the tables below. It took 14.3 s of ngspice CPU time in the `make sizing` run made after the channel was assembled, with the 23 corners of the locked limits.

| Step | Deck | Result |
|---|---|---|
| Unit pair Monte Carlo | 100 pairs of each candidate unit at 8 uA, tt_mm, `.option seed=1` | sigma_u, Vgs - Vth, gm/ID, Pelgrom estimate, chosen unit |
| Replica diode sweep | Three copies of the rendered schematic with xrd W of 0.45, 0.55 and 0.65 um, tt | xrd width for a 0.1 V mirror margin |
| Corners | The rendered schematic at the 23 corners of the locked limits, one run per process | Headroom table, full-scale current, bias current |

In every corner deck the code bits sit at the vdd18 level, the sink is held at 0.8 V, and iref comes from an 8 uA bench source. The bias current is the current into the DAC's vdd5 pin, which carries only the p-channel leg and the replica stack.

### Definitions

sigma_u is the relative sigma of the current difference of a unit pair, divided by sqrt 2. Device A of the pair is diode-connected on 8 uA, and device B shares its gate with its drain held at the same voltage by a bench source. The Pelgrom column is gm/ID times 8.2 mV um over sqrt(W L), with W the total width, as a hand check. Vgs - Vth, Vdsat and gm/ID are the means over the first 10 diodes of each size.

The headroom figures come from the operating point of each bit at code 63. Mirror margin is the mirror Vds less its Vdsat, the switch drop is the switch Vds, and what is left is 0.8 V less the mirror Vds, the switch drop and the cascode Vdsat. The headroom table shows the MSB branch. The checks use the worst bit.

### Targets

| Check | Target |
|---|---|
| Unit | Smallest gate area with sigma_u at most 1.2 % (limit 1.8 %) and Vgs - Vth at most 0.25 V at tt |
| Mirror margin at tt, MSB | 0.08 V to 0.12 V |
| Mirror margin, every corner, worst bit | at least 0.05 V |
| Left of 0.8 V, every corner, worst bit | at least 0 V |
| Bias stack current, every corner | at most 6 uA |
| Code switch L | at least 0.3 um, because Magic's generator moves the gate contacts of shorter gates |

### Results

| Figure | Value |
|---|---|
| Unit sigma_u (100 pairs) | 0.93 %, 90 % interval 0.83 % to 1.05 % |
| Unit Vgs - Vth at 8 uA, tt | 0.237 V |
| Full-scale current at tt | 503.9 uA |
| Worst mirror margin | 0.079 V, fs, -40 C, both rails -10 % |
| Worst left of 0.8 V | 0.177 V, ff, 85 C, both rails +10 % |
| Worst bias stack current | 4.82 uA, ff, -40 C, both rails +10 % (4.06 uA at tt) |

Sink headroom of the MSB branch at full scale, sink at 0.8 V:

| V | tt, 27 C, nominal | ss, 85 C, -10 % | ss, -40 C, -10 % |
|---|---|---|---|
| Mirror Vdsat | 0.217 | 0.252 | 0.178 |
| Mirror margin Vds - Vdsat | 0.104 | 0.117 | 0.100 |
| Code switch drop | 0.009 | 0.017 | 0.009 |
| Cascode Vdsat | 0.155 | 0.186 | 0.124 |
| Left of 0.8 V | 0.315 | 0.228 | 0.389 |

### Notes

The combined models give the 5 V nfet a threshold mismatch term only. Its oxide and mobility mismatch lines are commented out in models_fet.spice, so sigma_u covers threshold mismatch alone.

The `set rndseed` line in .spiceinit does not reach AGAUSS in the model parameters, and two runs of the same deck drew different samples. `spice.run()` therefore also writes `.option seed` into every deck, which does.

A 100-pair estimate of sigma_u scatters by about 7 % from draw to draw. Five blocks of 100 pairs of the 10/4 unit in one run gave 0.87 % to 1.14 %, and 0.97 % pooled, against 0.97 % from Pelgrom. The test compares 300 pairs with the hand figure for that reason.

The replica diode and the cascode are sized together. A narrower cascode raises its Vgs and lowers the mirror margin at the same vcasc, so if you change the cascode you must sweep xrd again.

## Output stage

### Design

The bridge has two top switches (pfet_g5v0d10v5) from vdd5 to e1 and e2, and two bottom switches (nfet_g5v0d10v5) from e1 and e2 to the sink. Each gate has its own level shifter: a thin-oxide input inverter on vdd18, two thick-oxide pull-downs, two long-channel cross-coupled pull-ups to vdd5, and a 5 V output inverter. The shifters of the top switches are inverting, because a pfet switch is on with its gate low. The output inverters of the bottom switches run from the gate rail vgate instead of vdd5 (see Gate rail).

| Device | Kind | W per finger (um) | L (um) | Fingers | Instances |
|---|---|---|---|---|---|
| top switch (xtop_e1, xtop_e2) | pfet_g5v0d10v5 | 10.0 | 0.5 | 10 | 2 |
| bottom switch (xbot_e1, xbot_e2) | nfet_g5v0d10v5 | 5.0 | 0.5 | 12 | 2 |
| input inverter n (inn) | nfet_01v8 | 1.0 | 0.5 | 1 | 1 per shifter |
| input inverter p (inp) | pfet_01v8 | 2.0 | 0.5 | 1 | 1 per shifter |
| pull-down (pd, pdb) | nfet_g5v0d10v5 | 5.0 | 0.5 | 1 | 2 per shifter |
| pull-up (pu, pub) | pfet_g5v0d10v5 | 0.42 | 2.0 | 1 | 2 per shifter |
| output inverter n (outn) | nfet_g5v0d10v5 | 5.0 | 0.5 | 1 | 1 per shifter |
| output inverter p (outp) | pfet_g5v0d10v5 | 5.0 | 0.5 | 2 | 1 per shifter |

### Steps

The output stage part is in output_stage.py, and its decks are in output_benches.py. It makes six ngspice runs in build/work/sizing/output_stage/.

| Step | Deck | Result |
|---|---|---|
| Corners | The rendered switch_quad with a copy of the gate rail's devices, one pull-down and one pull-up of the committed sizes, and the rendered hbridge with its enable drivers. One run per process, with an operating point and a transient at each of its corners of the locked limits | Switch drops, shifter ratio, delays |
| Flip sweep | The rendered level_shifter at fs, -40 C, vdd5 5.5 V, one transient per vdd18 level from 1.62 V down to 0.9 V in 10 mV steps | Lowest vdd18 at which the shifter flips |

### Definitions

The switch drop comes from the quad with top_e2 and bot_e1 closed. The top gate sits at vss, and the bottom gate sits on a vgate node made by the gate rail's devices of BRIDGE_SIZES on the nets of the hbridge schematic. These are the levels that the output inverters give. An ideal 504 uA source from e2 to e1 takes the place of the load, and a bench source holds the sink at 0.8 V. The top drop is vdd5 less v(e2), and the bottom drop is v(e1) less v(sink). The bottom switch's body is at vss, so it sees 0.8 V of source-to-body bias.

The shifter ratio is the pull-down current over the pull-up current at the flip point. The flip point has both drains at vdd5/2, the pull-down gate at vdd18 and the pull-up gate at vss. The pull-up is fully on there, because the other latch node is still low when the flip starts. The ratio with the supply step uses a second pull-down with its gate at vdd18 less 100 mV.

The delays come from the rendered hbridge. Each enable pin is driven by a thin-oxide inverter pair on the deck's vdd18 rail, with the sizes of the code drivers in benches/dnl.sp, from a control pulse that swings from 0 to vdd18 with 1 ns edges. The cathodic enables (bot_e1, top_e2) rise at 100 ns and fall at 400 ns, and the anodic enables (top_e1, bot_e2) rise at 700 ns and fall at 1000 ns. A 3.7 kOhm resistor between e1 and e2 is the load. The sink is a bench current source of 504 uA times tanh(v(sink) / 0.1 V). It falls off below about 0.1 V like a DAC out of headroom, so it does not pull the sink node below vss while both bottom switches are open.

A delay runs from the enable pin crossing vdd18/2 to the switch gate crossing vdd5/2 in the direction that turns the switch on or off. A top switch turns on when its gate falls. The gate crossing is looked for within 300 ns after the enable crossing. If it does not come, the delay reads none and its check fails. A path's on-delay is the later of its two switches' on-delays, and the on-delay difference is the magnitude of the cathodic less the anodic on-delay. The transient's largest step is 0.5 ns. In a trial deck at fs_cold_split, the gate crossing times with that step were within 0.03 ns of a run with 0.02 ns steps.

The flip sweep drives the rendered level_shifter from the same inverter pair, with the bottom switch's gate as its load. At each vdd18 level the enable goes high at 100 ns, low 1 us later and high again 1 us after that. The shifter flips at a level if its output ends both high states above 90 % of vdd5 and the low state below 10 % of vdd5. The lowest flipping vdd18 is the lowest level from which every higher level flipped.

### Targets

The plan sets the drop budget at ss, 85 C, vdd5 4.5 V (ss_hot_low) and the ratio budget at fs_cold_split. The checks take the worst of all 23 corners instead, which is at least as strict. The targets are in targets.py.

| Check | Target |
|---|---|
| Drop across one closed switch at 504 uA, each kind, worst corner | at most 50 mV |
| Shifter ratio, lowest corner | at least 3 |
| Shifter ratio with vdd18 100 mV lower, lowest corner | above 2 |
| Lowest flipping vdd18 at fs, -40 C, vdd5 5.5 V | at most 1.52 V, the fs_cold_split level less the 100 mV step |
| On-delay of each switch, worst corner | at most 100 ns |
| Off-delay of each switch, worst corner | at most 100 ns |
| Difference of the cathodic and anodic on-delays, worst corner | at most 20 ns |

### Results

These figures come from `python -m gimstimlib.sizing --part output --jobs 3`, run after the bottom switch grew to 60 um and its gate moved to the gate rail. The output stage took 44.4 s of ngspice CPU time there. The committed BRIDGE_SIZES meet every target. With the bottom gate at vdd5, the 60 um switch dropped 22.2 mV at ss_hot_low and 19.2 mV at ss_hot_high. The rail's lower gate voltage raises that to 30.1 mV and 22.9 mV.

| Figure | Value | Corner |
|---|---|---|
| Worst top switch drop | 32.8 mV | ss_hot_low |
| Worst bottom switch drop | 30.1 mV | ss_hot_low |
| Shifter ratio | 6.63 | fs_cold_split, the lowest |
| Shifter ratio with vdd18 100 mV lower | 5.30 | fs_cold_split, the lowest |
| Lowest flipping vdd18 | 1.05 V (1.04 V does not flip) | fs, -40 C, vdd5 5.5 V |
| Worst on-delay | 3.61 ns, top_e2 | ss_hot_low |
| Worst off-delay | 2.69 ns, bot_e1 | ss_hot_low |
| Worst on-delay difference | 0.03 ns | fs_hot_low |

The same run at every corner. Top and bottom delays are the later of the e1 and e2 switches.

| Corner | Top drop mV | Bottom drop mV | Ratio | Ratio, step | On top ns | On bottom ns | Off top ns | Off bottom ns | Cathodic on ns | Anodic on ns | On difference ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25.7 | 20.5 | 14.68 | 12.80 | 2.53 | 0.42 | 0.58 | 1.67 | 2.53 | 2.52 | 0.008 |
| tt_cold_low | 22.4 | 19.4 | 12.22 | 10.13 | 2.32 | 0.53 | 0.71 | 1.54 | 2.32 | 2.32 | 0.005 |
| tt_cold_high | 20.1 | 15.0 | 13.86 | 12.37 | 1.92 | 0.32 | 0.47 | 1.30 | 1.91 | 1.92 | 0.015 |
| tt_hot_low | 31.5 | 28.1 | 14.50 | 12.28 | 3.13 | 0.55 | 0.76 | 2.41 | 3.13 | 3.12 | 0.008 |
| tt_hot_high | 28.0 | 21.8 | 15.90 | 14.27 | 2.62 | 0.38 | 0.54 | 1.84 | 2.62 | 2.62 | 0.001 |
| ss_cold_low | 23.3 | 20.8 | 12.42 | 10.09 | 2.58 | 0.58 | 0.78 | 1.80 | 2.58 | 2.58 | 0.003 |
| ss_cold_high | 20.8 | 15.7 | 14.70 | 13.00 | 2.18 | 0.34 | 0.48 | 1.40 | 2.18 | 2.17 | 0.008 |
| ss_hot_low | 32.8 | 30.1 | 14.68 | 12.26 | 3.61 | 0.62 | 0.83 | 2.69 | 3.61 | 3.61 | 0.006 |
| ss_hot_high | 28.9 | 22.9 | 16.71 | 14.89 | 2.97 | 0.41 | 0.58 | 2.10 | 2.97 | 2.97 | 0.001 |
| ff_cold_low | 21.5 | 18.3 | 12.15 | 10.25 | 2.15 | 0.48 | 0.67 | 1.44 | 2.15 | 2.15 | 0.006 |
| ff_cold_high | 19.4 | 14.4 | 13.31 | 11.96 | 1.75 | 0.30 | 0.44 | 1.17 | 1.73 | 1.75 | 0.014 |
| ff_hot_low | 30.3 | 26.2 | 14.49 | 12.43 | 2.85 | 0.50 | 0.69 | 2.09 | 2.85 | 2.84 | 0.009 |
| ff_hot_high | 27.0 | 20.7 | 15.40 | 13.91 | 2.37 | 0.34 | 0.50 | 1.64 | 2.37 | 2.36 | 0.004 |
| sf_cold_low | 23.0 | 19.1 | 15.42 | 13.18 | 2.32 | 0.53 | 0.76 | 1.59 | 2.29 | 2.32 | 0.033 |
| sf_cold_high | 20.6 | 14.8 | 16.24 | 14.67 | 1.90 | 0.30 | 0.45 | 1.21 | 1.90 | 1.90 | 0.006 |
| sf_hot_low | 32.5 | 27.5 | 18.01 | 15.61 | 3.08 | 0.53 | 0.79 | 2.27 | 3.08 | 3.08 | 0.003 |
| sf_hot_high | 28.6 | 21.4 | 18.56 | 16.84 | 2.59 | 0.36 | 0.54 | 1.73 | 2.59 | 2.59 | 0.002 |
| fs_cold_low | 21.7 | 19.8 | 9.35 | 7.43 | 2.38 | 0.55 | 0.79 | 1.74 | 2.36 | 2.38 | 0.021 |
| fs_cold_high | 19.7 | 15.3 | 11.67 | 10.24 | 1.95 | 0.33 | 0.46 | 1.28 | 1.95 | 1.95 | 0.006 |
| fs_hot_low | 30.7 | 28.7 | 11.37 | 9.35 | 3.23 | 0.59 | 0.76 | 2.43 | 3.20 | 3.23 | 0.033 |
| fs_hot_high | 27.3 | 22.2 | 13.46 | 11.91 | 2.65 | 0.40 | 0.55 | 1.92 | 2.65 | 2.65 | 0.002 |
| sf_cold_split | 20.6 | 14.5 | 10.63 | 9.11 | 2.01 | 0.48 | 0.79 | 1.54 | 2.01 | 2.00 | 0.011 |
| fs_cold_split | 19.7 | 15.0 | 6.63 | 5.30 | 2.08 | 0.56 | 0.82 | 1.61 | 2.07 | 2.08 | 0.008 |

tests/test_output_stage.py compares the drop at tt with 504 uA over the slope of each switch's Id-Vds curve at zero Vds, from a separate simulation at the same bias. The bottom switch's gate sits on the gate rail there too. Its run gave 25.70 mV against 25.58 mV for the top switch and 20.52 mV against 20.33 mV for the bottom switch.

### Notes

The slow edges are the top switch's on-edge and the bottom switch's off-edge. In both, the weak long-channel pull-up raises a latch node and the output inverter's gate with it. The other edges follow a pull-down and take under 0.6 ns from the enable pin.

The input inverter has 0.5 um gates. With 0.15 um gates the nfet_01v8 failed Newton at the cold corners of ff and tt, and every operating point of the extracted channel fell back to gmin stepping, so that one compliance sweep at tt_cold_high took 85 s of CPU instead of 8 s. The longer gates moved the worst on-delay from 3.70 ns to 3.60 ns and the worst off-delay from 3.41 ns to 3.62 ns.

The pull-up sets both the ratio and the slow edges. In a trial deck at fs_cold_split it carried 57 uA at the flip point against 378 uA in the pull-down, which is why the ratio and the lowest flipping vdd18 have wide margins.

These figures come from the schematic. Wiring capacitance on the gate and latch nets adds to the delays in the extracted netlist, which this study does not simulate. The static supply current of the shifters is not computed here.

## Gate rail

### Design

The output inverters of the two bottom switches run from vgate, a rail 0.95 V to 1.45 V below vdd5 over the corners that the hbridge cell makes for itself. A diode-connected pfet from vdd5 sets vgate, a chain of long nfets with their gates on vdd18 pulls its bias current from vgate to vss, and a MOS capacitor holds vgate while a bottom switch's gate charges from it. With vdd5 at 5.5 V and a small load voltage, the closed bottom switch works as a cascode. With its gate at vdd5 the sink node rose to about 4 V, and impact ionisation in the DAC's cascodes lifted the output current. With the gate on vgate the sink node stops near vgate less the switch's threshold and overdrive.

| Device | Kind | W per finger (um) | L (um) | Fingers | Instances |
|---|---|---|---|---|---|
| rail diode (xrail_diode) | pfet_g5v0d10v5 | 1.0 | 4.0 | 1 | 1 |
| rail bias chain (xrail_bias0 to xrail_bias2) | nfet_g5v0d10v5 | 0.42 | 20.0 | 1 | 3 in series |
| rail capacitor (xrail_capacitor0 and xrail_capacitor1) | nfet_g5v0d10v5 | 55.0 | 8.0 | 2 | 2 side by side, gate on vgate, source, drain and body on vss |
| rail MIM capacitor (xrail_mim0 to xrail_mim2) | cap_mim_m3_1 | 30.0 | 26.0 | | 3 in a column, bottom plate on vgate, top plate on vss |

The MOS capacitor fills the room that the channel leaves right of the bridge, between the bridge's body and the sink DAC's bias route (about 37 um by 60 um). It is split in two devices with a tap strip between them, so that no diffusion lies 15 um or more from a substrate tap (LU.2). The MIM column lies over the whole rail, devices and capacitor alike, and adds 4.7 pF in the same area.

### Steps

The gate rail part is in gate_rail.py, and its decks are in gate_rail_benches.py. It makes one ngspice run per process in build/work/sizing/gate_rail/, with an operating point and a transient at each of the process's corners of the locked limits. Run it with `make sizing` or `.venv/bin/python -m gimstimlib.sizing --part rail`.

### Definitions

Every deck builds the rail from BRIDGE_SIZES.rail on the nets of the hbridge schematic. A 0 V meter between the diode's drain and vgate reads the bias current.

| Figure | Bench |
|---|---|
| vgate, rail drop | The rail alone. The rail drop is vdd5 less vgate |
| Sink top | A top switch with its gate at vss above a bottom switch with its gate on vgate and its body on vss, and 504 uA pulled from the bottom switch's source. The sink top is that source's voltage |
| Drop, sink 0.8 V | A bottom switch with its gate on vgate, 504 uA forced into its drain and its source held at 0.8 V |
| Drop, bridge sink | The same, with the source at vdd5 less 504 uA times 7.2 kOhm, the sink node of benches/bridge.sp |
| Sag | A second rail feeds the bottom switch's output inverter, which closes a bottom switch |

In the sag bench the switch's drain hangs from vdd5 less 0.5 V through 3.7 kOhm. Its source carries 0.3 pF to vss and the sink source of the output stage bench, 504 uA times tanh(v / 0.1 V). The inverter's input steps from vdd5 to 0 with a 1 ns edge at 200 ns. The transient starts from the operating point with a largest step of 0.2 ns. The sag is vgate at the last step before the edge less its lowest value within 1 us after it. The peak comes within 2 ns of the edge. A 5 ns step missed 2 mV of it at ff_hot_high, and 0.2 ns came within 2 mV of a 0.05 ns run at every ff corner. If the switch's gate never reaches 90 % of the rail, the sag reads as no figure and its check fails. The study also checks that vgate moved by at most 1 mV before the edge, so that the sag is read from a settled rail.

### Targets

The limits are in targets.py. The drop limit leaves 8 mV of the 50 mV switch budget for wiring, because the extracted hbridge added about 6.5 mV to the 40 um switch's drop at ss_hot_high and ss_hot_low.

| Check | Target |
|---|---|
| Sink top, worst corner | at most 3.3 V |
| Bottom switch drop at 504 uA, sink at 0.8 V and at the bridge sink, worst corner | at most 42 mV |
| Rail sag, worst corner | at most 50 mV |
| Rail bias current, worst corner | at most 1 uA, because it counts in the quiescent current |
| vgate drift before the edge, worst corner | at most 1 mV |

### Results

These figures come from `python -m gimstimlib.sizing --part rail --jobs 3` on the committed sizes, which took 15.9 s of ngspice CPU time. Every check passes except the sag, which exceeds 50 mV at 8 of the 23 corners.

| Figure | Value | Corner |
|---|---|---|
| Highest sink top | 3.091 V | ff_hot_high |
| Largest drop, sink at 0.8 V | 30.1 mV | ss_hot_low |
| Largest drop, bridge sink | 36.0 mV | ss_hot_high |
| Largest bias current | 563 nA | ff_cold_high |
| Largest sag | 56.5 mV | ff_hot_high |
| Rail drop | 0.947 V to 1.444 V | fs_hot_low to sf_cold_high |

The rail holds 9.76 pF at ff_hot_high, the MOS capacitor's gate capacitance at the operating point and the MIM capacitors' model value. If the sag falls inversely with the capacitance, a 50 mV sag there needs about 11.0 pF. Three sizes were run. The MOS capacitor alone (1,760 um2, 5.03 pF) gave 106.9 mV. With the MIM column over it the sag is 56.5 mV, at no cost in area. In trial runs with a single wider MOS capacitor (BRIDGE_SIZES unchanged), 3,940 um2 (11.2 pF) gave 48.4 mV, which is more than twice the MOS area that fits beside the bridge. A second MIM layer (cap_mim_m3_2 on metal 4 and 5) over the first was looked at and not drawn, because its bottom plates' metal 5 strips lie between its top plate and every way back to vgate. So the sag stays above the plan's 50 mV and `make sizing` reports this check as failed. The sag lasts well under a microsecond at the start of a 160 us phase, and the bridge, charge and compliance benches on the extracted channel, which include the drawn capacitors, meet their rows.

The same run at every corner. Bias is in nA, vth is the bottom switch's threshold at the sink-top operating point, and the bridge sink is in V.

| Corner | vdd5 V | vgate V | Rail drop V | Bias nA | Sink top V | vth V | Drop, sink 0.8 V mV | Bridge sink V | Drop, bridge sink mV | Sag mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 3.818 | 1.182 | 274 | 2.482 | 1.237 | 20.5 | 1.371 | 26.6 | 44.1 |
| tt_cold_low | 4.5 | 3.259 | 1.241 | 212 | 1.944 | 1.242 | 19.4 | 0.871 | 20.2 | 35.7 |
| tt_cold_high | 5.5 | 4.159 | 1.341 | 471 | 2.765 | 1.334 | 15.0 | 1.871 | 23.4 | 49.7 |
| tt_hot_low | 4.5 | 3.454 | 1.046 | 171 | 2.176 | 1.143 | 28.1 | 0.871 | 29.1 | 39.4 |
| tt_hot_high | 5.5 | 4.365 | 1.135 | 330 | 3.006 | 1.238 | 21.8 | 1.871 | 33.2 | 53.2 |
| ss_cold_low | 4.5 | 3.240 | 1.260 | 170 | 1.869 | 1.290 | 20.8 | 0.871 | 21.7 | 33.6 |
| ss_cold_high | 5.5 | 4.143 | 1.357 | 387 | 2.688 | 1.387 | 15.7 | 1.871 | 25.5 | 47.4 |
| ss_hot_low | 4.5 | 3.433 | 1.067 | 141 | 2.097 | 1.192 | 30.1 | 0.871 | 31.2 | 37.4 |
| ss_hot_high | 5.5 | 4.348 | 1.152 | 278 | 2.924 | 1.291 | 22.9 | 1.871 | 36.0 | 50.4 |
| ff_cold_low | 4.5 | 3.280 | 1.220 | 260 | 2.023 | 1.192 | 18.3 | 0.871 | 18.9 | 37.8 |
| ff_cold_high | 5.5 | 4.176 | 1.324 | 563 | 2.845 | 1.278 | 14.4 | 1.871 | 21.5 | 52.4 |
| ff_hot_low | 4.5 | 3.475 | 1.025 | 204 | 2.258 | 1.092 | 26.2 | 0.871 | 27.1 | 41.5 |
| ff_hot_high | 5.5 | 4.385 | 1.115 | 388 | 3.091 | 1.183 | 20.7 | 1.871 | 30.6 | 56.5 |
| sf_cold_low | 4.5 | 3.158 | 1.342 | 257 | 1.951 | 1.135 | 19.1 | 0.871 | 19.9 | 33.2 |
| sf_cold_high | 5.5 | 4.056 | 1.444 | 539 | 2.770 | 1.226 | 14.8 | 1.871 | 23.0 | 47.0 |
| sf_hot_low | 4.5 | 3.354 | 1.146 | 201 | 2.185 | 1.036 | 27.5 | 0.871 | 28.5 | 37.6 |
| sf_hot_high | 5.5 | 4.265 | 1.235 | 372 | 3.015 | 1.131 | 21.4 | 1.871 | 32.4 | 50.4 |
| fs_cold_low | 4.5 | 3.360 | 1.140 | 172 | 1.937 | 1.349 | 19.8 | 0.871 | 20.6 | 38.1 |
| fs_cold_high | 5.5 | 4.261 | 1.239 | 409 | 2.758 | 1.441 | 15.3 | 1.871 | 23.8 | 52.0 |
| fs_hot_low | 4.5 | 3.553 | 0.947 | 144 | 2.166 | 1.250 | 28.7 | 0.871 | 29.7 | 40.5 |
| fs_hot_high | 5.5 | 4.465 | 1.035 | 291 | 2.997 | 1.345 | 22.2 | 1.871 | 34.0 | 55.7 |
| sf_cold_split | 5.5 | 4.158 | 1.342 | 258 | 2.861 | 1.236 | 14.5 | 1.871 | 21.6 | 49.0 |
| fs_cold_split | 5.5 | 4.359 | 1.141 | 173 | 2.846 | 1.450 | 15.0 | 1.871 | 22.5 | 54.2 |

tests/test_gate_rail.py compares the sink top at tt with vgate less the switch's threshold and its Vdsat, both read from the model at the sink-top operating point. Its run gave 2.482 V against 2.450 V (vgate 3.818 V, vth 1.237 V, Vdsat 0.130 V). The square-law overdrive 2 Id / gm reads 0.212 V there and overstates the overdrive, because the switch is near moderate inversion.

### Notes

The sag has two parts. At ff_hot_high vgate settles about 75 mV low within 5 ns of the edge, once the switch's gate has taken its charge. A further dip of about 24 mV comes within 2 ns of the edge and is gone by then. The diode's sub-microampere current recovers only about 27 mV of the sag in the following microsecond.

These figures come from the schematic. The capacitor's area, and the wiring of vgate in the layout, must be checked again when the layout sets them.

## Quiet rail

### Design

The code switches of the sink DAC take their gates from buffers on vq18, a filtered copy of vdd18, instead of from the digital core's drivers. A long pfet (xqfilter) with its gate on vss conducts from vdd18 into vq18 as a resistor, and a MOS capacitor (xqcap) holds vq18. Each code bit k passes two inverters on vq18, from the pin code{k} to code{k}_b and from code{k}_b to gate{k}, which drives the code switch xs{k}. The reference switch xsref and the replica switch xrs have their gates on vq18. Without the filter, a 100 mV step with 10 ns edges on the core's rail reached the six code switch gates (205 fF) through the core's drivers and moved the output current by up to 0.30 LSB. Through the filter the step arrives as a ramp of a few microseconds.

| Device | Kind | W per finger (um) | L (um) | Fingers | Instances |
|---|---|---|---|---|---|
| filter (xqfilter) | pfet_01v8 | 0.42 | 20.0 | 1 | 1, gate on vss, source and body on vdd18 |
| capacitor (xqcap) | nfet_01v8 | 9.25 | 13.5 | 8 | 1, gate on vq18, source, drain and body on vss |
| buffer n (xbn{k}a, xbn{k}b) | nfet_01v8 | 1.0 | 0.5 | 1 | 2 per bit |
| buffer p (xbp{k}a, xbp{k}b) | pfet_01v8 | 2.0 | 0.5 | 1 | 2 per bit, body on vq18 |

The layout owns the capacitor's size. The study reads it from SIZES.quiet_capacitor, so when it changes you run the study again.

### Steps

The quiet rail part is in quiet_rail.py, and its decks are in quiet_rail_benches.py. It makes one ngspice run per process in build/work/sizing/quiet_rail/, with an operating point and a transient at each of the process's corners of the locked limits. Run it with `make sizing` or `.venv/bin/python -m gimstimlib.sizing --part quiet`.

### Definitions

Each deck holds two copies of the rail's devices from SIZES on the nets of the sink_dac template: the filter, the capacitor, the twelve inverters, the six code switches, xsref and xrs. tests/test_quiet_rail.py checks these lines against the rendered schematic. Each switch's source is on its mirror drain net, held at 0.33 V by a bench source, and its drain is on its cascode source net, held at 0.34 V. These are near the full-scale levels of the headroom table, and with both held only the gate charge counts. Each code pin is driven by the inverter pair of benches/driver.sp on the copy's vdd18, as in the output stage study.

| Figure | Bench |
|---|---|
| R | Operating point with the codes high. Two more filter devices have their drains held 10 mV below and above vq18 by bench sources, and R is 20 mV over the difference of their currents |
| C | The capacitor's cgg at that point plus the cgg of xsref and xrs, whose gates hang on vq18 at every code |
| tau | R times C. The check takes this figure, which leaves out the six code switch gates |
| Gates | The six code switches' cgg at that point, closed. They hang on vq18 only while their codes are high |
| Drop, leakage | vdd18 less vq18 at the operating point, the larger of codes low and codes high, and the filter's current with the codes high. The drop is the leakage times R |
| Sag | The first copy's codes rise at 200 ns. The sag is vq18 at the last step before the edge less its lowest value before the codes fall at 40.2 us. It reads as no figure if gate5 never reaches 90 % of vq18 |
| Recovery | From 200 ns until vq18 stays within 5 mV of its level before the edge. It reads none if vq18 is still outside at 40.2 us |
| Rise, fall | From code5 crossing vdd18/2 to gate5 crossing half of vq18, at the rise at 200 ns and the fall at 40.2 us. A delay reads none if gate5 does not cross within 100 ns |
| Slopes | The second copy's codes stay high, and its vdd18, which feeds its filter and its drivers, steps up 100 mV in 10 ns at 1 us. The slopes are the largest of vq18 and of gate5 within 5 us after the step, from the waves resampled on a 1 ns grid. The unfiltered rail's slope is 10 V/us. The gate5 slope reads as no figure if gate5 falls below 90 % of vq18 in that window |
| I gate | The gate5 slope times the six gates' capacitance, in LSB of 8 uA, the displacement current into the DAC |

The transient starts from the operating point with a largest step of 20 ns. The step's ramp is a PWL source with a knot every nanosecond, because each knot is a solver breakpoint and the steepest slope comes during the ramp. Against 0.1 ns runs at tt, ff_cold_high, ff_hot_high, ss_cold_low and sf_cold_low, the 20 ns step read the sag within 0.6 mV, the recovery within 0.04 us, the delays within 0.04 ns and the slopes within 0.2 %. The study also checks that vq18 moved by at most 0.1 mV before the edge.

### Targets

The limits are in targets.py. The plan sets no limit on the sag or the recovery, so the study prints them without a check.

| Check | Target |
|---|---|
| Rail time constant, worst corner | at least 1 us |
| Buffer delay, rising and falling, worst corner | at most 10 ns |
| Current into the six closed gates under the 100 mV vdd18 step, worst corner | below 0.05 LSB |
| vq18 drift before the edge, worst corner | at most 0.1 mV |

### Results

These figures come from `PYTHONPATH=. .venv/bin/python -m gimstimlib.sizing --part quiet --jobs 3` on the committed sizes, which took 42.2 s of ngspice CPU time, with the capacitor that the layout draws (999 um2). Every check passes.

| Figure | Value | Corner |
|---|---|---|
| Least time constant | 3.40 us (431 kOhm, 7.899 pF) | ff_cold_high |
| Greatest time constant | 8.21 us (1059 kOhm, 7.756 pF) | ss_hot_low |
| Largest DC drop | 65.4 uV | sf_hot_low |
| Largest sag | 49.2 mV | ff_hot_high |
| Longest recovery to within 5 mV | 17.25 us | ss_hot_low |
| Longest buffer delay, rising | 1.37 ns | sf_cold_low |
| Longest buffer delay, falling | 1.11 ns | ss_hot_low |
| Largest vq18 slope under the step | 0.0596 V/us | sf_cold_high |
| Largest gate5 slope under the step | 0.0576 V/us | sf_cold_high |
| Largest current into the six gates | 0.0015 LSB | sf_cold_high |

A 1 us time constant at ff_cold_high needs 2.32 pF of capacitor, about 293 um2 against the 999 um2 (7.89 pF) drawn now. By charge sharing the sag would then be about three times larger.

The same run at every corner.

| Corner | vdd18 V | R kOhm | C pF | tau us | Gates fF | Drop uV | Leakage pA | Sag mV | Recovery us | Rise ns | Fall ns | vq18 V/us | gate5 V/us | I gate LSB |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 686 | 7.830 | 5.37 | 204.6 | 18.4 | 26.8 | 41.2 | 12.05 | 0.82 | 0.81 | 0.0393 | 0.0379 | 0.0010 |
| tt_cold_low | 1.62 | 771 | 7.834 | 6.04 | 204.1 | 16.0 | 20.7 | 34.8 | 12.50 | 1.15 | 0.83 | 0.0446 | 0.0427 | 0.0011 |
| tt_cold_high | 1.98 | 473 | 7.897 | 3.74 | 207.3 | 17.5 | 37.0 | 46.9 | 8.89 | 0.60 | 0.61 | 0.0542 | 0.0525 | 0.0014 |
| tt_hot_low | 1.62 | 934 | 7.760 | 7.25 | 201.0 | 36.7 | 39.3 | 36.5 | 15.31 | 1.03 | 1.01 | 0.0315 | 0.0303 | 0.0008 |
| tt_hot_high | 1.98 | 640 | 7.833 | 5.01 | 205.1 | 36.3 | 56.7 | 47.9 | 12.00 | 0.70 | 0.80 | 0.0372 | 0.0359 | 0.0009 |
| ss_cold_low | 1.62 | 869 | 7.831 | 6.81 | 203.8 | 18.0 | 20.7 | 34.0 | 13.92 | 1.26 | 0.91 | 0.0457 | 0.0437 | 0.0011 |
| ss_cold_high | 1.98 | 513 | 7.895 | 4.05 | 207.1 | 18.6 | 36.3 | 45.1 | 9.47 | 0.65 | 0.68 | 0.0553 | 0.0535 | 0.0014 |
| ss_hot_low | 1.62 | 1059 | 7.756 | 8.21 | 200.6 | 33.2 | 31.3 | 36.1 | 17.25 | 1.09 | 1.11 | 0.0316 | 0.0305 | 0.0008 |
| ss_hot_high | 1.98 | 711 | 7.831 | 5.57 | 204.9 | 33.8 | 47.6 | 47.0 | 13.23 | 0.74 | 0.87 | 0.0371 | 0.0358 | 0.0009 |
| ff_cold_low | 1.62 | 688 | 7.838 | 5.39 | 204.4 | 14.3 | 20.8 | 34.9 | 11.16 | 1.07 | 0.76 | 0.0442 | 0.0423 | 0.0011 |
| ff_cold_high | 1.98 | 431 | 7.899 | 3.40 | 207.4 | 16.3 | 37.8 | 47.7 | 8.16 | 0.57 | 0.57 | 0.0543 | 0.0525 | 0.0014 |
| ff_hot_low | 1.62 | 836 | 7.764 | 6.49 | 201.4 | 44.4 | 53.0 | 37.2 | 13.85 | 0.96 | 0.98 | 0.0317 | 0.0304 | 0.0008 |
| ff_hot_high | 1.98 | 582 | 7.836 | 4.56 | 205.3 | 41.9 | 72.0 | 49.2 | 11.06 | 0.66 | 0.75 | 0.0376 | 0.0362 | 0.0009 |
| sf_cold_low | 1.62 | 836 | 7.840 | 6.55 | 204.5 | 17.4 | 20.8 | 35.1 | 13.64 | 1.37 | 0.91 | 0.0500 | 0.0477 | 0.0012 |
| sf_cold_high | 1.98 | 498 | 7.901 | 3.93 | 207.5 | 18.4 | 37.0 | 46.2 | 9.32 | 0.68 | 0.64 | 0.0596 | 0.0576 | 0.0015 |
| sf_hot_low | 1.62 | 1004 | 7.767 | 7.80 | 201.5 | 65.4 | 65.1 | 37.0 | 16.60 | 1.16 | 1.01 | 0.0324 | 0.0311 | 0.0008 |
| sf_hot_high | 1.98 | 673 | 7.838 | 5.28 | 205.3 | 56.6 | 84.1 | 48.2 | 12.68 | 0.77 | 0.79 | 0.0381 | 0.0367 | 0.0009 |
| fs_cold_low | 1.62 | 716 | 7.828 | 5.61 | 203.6 | 14.9 | 20.7 | 34.3 | 11.48 | 0.99 | 0.81 | 0.0415 | 0.0399 | 0.0010 |
| fs_cold_high | 1.98 | 451 | 7.893 | 3.56 | 207.0 | 16.7 | 37.0 | 45.8 | 8.38 | 0.56 | 0.62 | 0.0511 | 0.0495 | 0.0013 |
| fs_hot_low | 1.62 | 874 | 7.753 | 6.77 | 200.4 | 25.0 | 28.6 | 36.0 | 14.18 | 0.92 | 1.09 | 0.0310 | 0.0298 | 0.0007 |
| fs_hot_high | 1.98 | 609 | 7.828 | 4.77 | 204.8 | 27.6 | 45.4 | 47.2 | 11.35 | 0.64 | 0.82 | 0.0367 | 0.0354 | 0.0009 |
| sf_cold_split | 1.62 | 836 | 7.840 | 6.55 | 204.5 | 17.4 | 20.8 | 35.1 | 13.64 | 1.37 | 0.91 | 0.0500 | 0.0477 | 0.0012 |
| fs_cold_split | 1.62 | 716 | 7.828 | 5.61 | 203.6 | 14.9 | 20.7 | 34.3 | 11.48 | 0.99 | 0.81 | 0.0415 | 0.0399 | 0.0010 |

tests/test_quiet_rail.py compares the time constant at tt with a hand figure. R is the square law's triode resistance 1/(k' W/L (Vsg - |Vt|)), with the drawn W/L, k' from the model card's u0 and toxe, and |Vt| from the model's operating point with the drain at vq18. C is the drawn W L of the capacitor and of xsref and xrs times Cox from toxe. Its run gave 2.73 us against 3.44 us. The square law reads R as 513 kOhm against 686 kOhm, because it leaves out the fall of the mobility under the vertical field at a 0.91 V overdrive. W L Cox reads 5.34 pF against 5.01 pF. The test also compares R with 1/gds at the same point, 685 kOhm.

### The sag in the pulse

The sequencer closes all six code switches at the start of each phase and opens them at its end. At each phase start the six gates take their charge from xqcap, and vq18 falls by 34 mV to 49 mV within about 7 ns. It then climbs back through the filter with the rail's time constant and is within 5 mV again 8.2 us to 17.2 us after the edge, in the first ninth of the 160 us phase. The closed gates follow vq18, so for those microseconds the switches have up to 49 mV less gate drive than later in the phase. The climb puts a displacement current into the closed gates. By hand, the sag over tau gives at most 0.014 V/us, or about 3 nA (0.0004 LSB) into the 207 fF of gates. The gates' charge itself comes from xqcap and vdd18 and does not pass through the sink.

Both phases see the same sag. The switches open at the end of each phase, and vq18 recovers within 17 us of the 100 us interphase, so the anodic phase starts from the same settled rail as the cathodic phase. This study does not simulate the sag's effect on the output current. The charge bench on the extracted channel includes it, and its charge mismatch reads at most 0.0020 % (fs_hot_low) in the `signoff run` at aef52af, as before the quiet rail.

### Notes

About half of the largest slope under the step comes during the 10 ns ramp itself. The code pins follow the stepped rail and couple into vq18 through the first inverters. With the drivers on a steady rail, the largest slope at tt was 0.028 V/us, the step over tau.

These figures come from the schematic. The capacitor's size and the wiring of vq18 and the gate nets in the layout must be checked again when the layout sets them.
