# Sink DAC sizing

This folder holds the sizes of the cascoded 6-bit sink DAC (`SIZES` in sink_dac.py) and the study that derives and checks them. The schematic writer and the layout generator both read `SIZES`, so a change here moves schematic and layout together.

## Design

Each bit is a group of unit mirror devices (nfet_g5v0d10v5, gates on iref), a thin-oxide code switch (nfet_01v8) above the mirror drain, and a cascode (nfet_g5v0d10v5, gate vcasc) to the sink. The reference branch is the same stack with its switch held on and its cascode drain on iref. A replica stack (diode xrd, switch xrs, unit xrb in triode) sets vcasc. It is fed from a p-channel mirror whose current the leg xln copies from iref.

| Device | Kind | W per finger (um) | L (um) | Fingers | Per |
|---|---|---|---|---|---|
| unit | nfet_g5v0d10v5 | 5.0 | 4.0 | 2 | unit, 8 uA |
| cascode | nfet_g5v0d10v5 | 4.0 | 1.0 | 1 | unit, folded into fingers of at most 8 um per bit |
| switch | nfet_01v8 | 1.5 | 0.3 | 1 | unit, folded into fingers of at most 6 um per bit |
| diode (xrd) | nfet_g5v0d10v5 | 0.55 | 4.0 | 1 | replica |
| leg (xln) | nfet_g5v0d10v5 | 2.5 | 4.0 | 1 | a quarter of a unit, 2 uA |
| pmos (xlp, xlm) | pfet_g5v0d10v5 | 2.0 | 4.0 | 1 | 1:1 mirror |

## Running the study

Run `.venv/bin/python -m gimstimlib.sizing` from the repository root. It makes seven ngspice runs in build/work/sizing/, prints the tables below, and ends with a check table of the committed sizes. The exit status is 0 only if every check passes. The study takes about 17 s of ngspice CPU time. You can pass `--jobs 2` to run two decks at a time.

| Step | Deck | Result |
|---|---|---|
| Unit pair Monte Carlo | 100 pairs of each candidate unit at 8 uA, tt_mm, `.option seed=1` | sigma_u, Vgs - Vth, gm/ID, Pelgrom estimate, chosen unit |
| Replica diode sweep | Three copies of the rendered schematic with xrd W of 0.45, 0.55 and 0.65 um, tt | xrd width for a 0.1 V mirror margin |
| Corners | The rendered schematic at the 23 corners of the locked limits, one run per process | Headroom table, full-scale current, bias current |

In every corner deck the code bits sit at the vdd18 level, the sink is held at 0.8 V, and iref comes from an 8 uA bench source. The bias current is the current into the DAC's vdd5 pin, which carries only the p-channel leg and the replica stack.

## Definitions

sigma_u is the relative sigma of the current difference of a unit pair, divided by sqrt 2. Device A of the pair is diode-connected on 8 uA, and device B shares its gate with its drain held at the same voltage by a bench source. The Pelgrom column is gm/ID times 8.2 mV um over sqrt(W L), with W the total width, as a hand check. Vgs - Vth, Vdsat and gm/ID are the means over the first 10 diodes of each size.

The headroom figures come from the operating point of each bit at code 63. Mirror margin is the mirror Vds less its Vdsat, the switch drop is the switch Vds, and what is left is 0.8 V less the mirror Vds, the switch drop and the cascode Vdsat. The headroom table shows the MSB branch. The checks use the worst bit.

## Targets

| Check | Target |
|---|---|
| Unit | Smallest gate area with sigma_u at most 1.2 % (limit 1.8 %) and Vgs - Vth at most 0.25 V at tt |
| Mirror margin at tt, MSB | 0.08 V to 0.12 V |
| Mirror margin, every corner, worst bit | at least 0.05 V |
| Left of 0.8 V, every corner, worst bit | at least 0 V |
| Bias stack current, every corner | at most 6 uA |
| Code switch L | at least 0.3 um, because Magic's generator moves the gate contacts of shorter gates |

## Results

| Figure | Value |
|---|---|
| Unit sigma_u (100 pairs) | 0.93 %, 90 % interval 0.83 % to 1.05 % |
| Unit Vgs - Vth at 8 uA, tt | 0.237 V |
| Full-scale current at tt | 503.9 uA |
| Worst mirror margin | 0.078 V, fs, -40 C, both rails -10 % |
| Worst left of 0.8 V | 0.216 V, ss, 85 C, both rails +10 % |
| Worst bias stack current | 4.31 uA, sf, -40 C, vdd5 +10 % (4.20 uA at ff, 85 C, +10 %) |

Sink headroom of the MSB branch at full scale, sink at 0.8 V:

| V | tt, 27 C, nominal | ss, 85 C, -10 % | ss, -40 C, -10 % |
|---|---|---|---|
| Mirror Vdsat | 0.217 | 0.252 | 0.178 |
| Mirror margin Vds - Vdsat | 0.104 | 0.117 | 0.100 |
| Code switch drop | 0.009 | 0.017 | 0.009 |
| Cascode Vdsat | 0.155 | 0.186 | 0.124 |
| Left of 0.8 V | 0.314 | 0.228 | 0.389 |

## Notes

The combined models give the 5 V nfet a threshold mismatch term only. Its oxide and mobility mismatch lines are commented out in models_fet.spice, so sigma_u covers threshold mismatch alone.

The `set rndseed` line in .spiceinit does not reach AGAUSS in the model parameters, and two runs of the same deck drew different samples. `spice.run()` therefore also writes `.option seed` into every deck, which does.

A 100-pair estimate of sigma_u scatters by about 7 % from draw to draw. Five blocks of 100 pairs of the 10/4 unit in one run gave 0.87 % to 1.14 %, and 0.97 % pooled, against 0.97 % from Pelgrom. The test compares 300 pairs with the hand figure for that reason.

The replica diode and the cascode are sized together. A narrower cascode raises its Vgs and lowers the mirror margin at the same vcasc, so if you change the cascode you must sweep xrd again.
