# stim_channel datasheet

This datasheet is a record of the named runs below, written from their output folders by `make datasheet` (gimstimlib/datasheet.py). CI does not repeat these runs, because their inputs are large run folders in build/ that are not committed. Each table and figure names the run that made it, with its command, the commit of the tree that ran it and the date it finished or started. To bring the datasheet up to date, you repeat the runs and `make datasheet`.

## Runs

| Run | Command | Commit | Date | Folder |
|---|---|---|---|---|
| signoff | `make signoff JOBS=3` | d01d1ac | finished 2026-12-21 13:52 UTC | build/signoff/stim_channel |
| Monte Carlo | `make mc JOBS=2` | 43699b1 | from 2026-12-21 13:53 UTC to 2026-12-21 14:22 UTC | build/mc |
| Wiring resistance | `make rc` | 43699b1 | finished 2026-12-21 14:01 UTC | build/rc |
| Supply ripple | `make ripple JOBS=1` | 43699b1 | finished 2026-12-21 14:06 UTC | build/ripple |
| Crossings | `make crossings JOBS=3` | 9b6f4d2 | started 2026-12-21 13:55 UTC | build/crossings |

The signoff run ended with SIGNOFF PASS, with these checks.

| Check | Status |
|---|---|
| lock | n/a |
| drc | pass |
| lvs | pass |
| pex | pass |
| lef | pass |
| spec | pass |
| rebuilt | pass |
| goals | n/a |
| faults | pass |

## Description

stim_channel is the output channel of a neural stimulator for an implant SoC on SKY130. A cascoded 6-bit binary-weighted current-sink DAC with an LSB of 8 uA sets the pulse amplitude, and a bottom-sink H-bridge on the 5 V rail steers that current through the electrodes in both phases. The bridge's bottom switches are driven from a gate rail below vdd5, which holds the DAC's output node near 3 V at most, and the DAC's code bits are buffered again on a quiet rail filtered from vdd18. The project's phase sequencer, rtl/sequencer.v, sits outside the cell and drives the code and the four bridge enables. The benches run it at 1 MHz: 160 us cathodic, 100 us open interphase, 160 us anodic and a 1 ms shorting window with both top switches closed.

At tt the DNL bench reads an LSB of 8.0080 uA and a full-scale current of 504.50 uA at code 63, with an 8 uA reference into iref. The benches load the electrodes with 3.7 kOhm in series with 240 nF at code 63, and with 10 kOhm in series with 100 nF and 10 MOhm at code 32.

## Pins

The pins are the subcircuit's ports in order, as the symbol numbers them. The logic inputs are 1.8 V logic, and the electrodes and vdd5 are 5 V nets.

| Number | Pin | Direction | Function |
|---|---|---|---|
| 1 | e1 | inout | Electrode 1 |
| 2 | e2 | inout | Electrode 2 |
| 3 | code5 | in | Code bit 5, the MSB, 1.8 V logic |
| 4 | code4 | in | Code bit 4 |
| 5 | code3 | in | Code bit 3 |
| 6 | code2 | in | Code bit 2 |
| 7 | code1 | in | Code bit 1 |
| 8 | code0 | in | Code bit 0, the LSB |
| 9 | top_e1 | in | Closes the top switch to e1 |
| 10 | top_e2 | in | Closes the top switch to e2 |
| 11 | bot_e1 | in | Closes the bottom switch from e1 to the DAC |
| 12 | bot_e2 | in | Closes the bottom switch from e2 to the DAC |
| 13 | iref | in | Reference current input, 8 uA |
| 14 | vdd5 | inout | 5 V supply |
| 15 | vdd18 | inout | 1.8 V supply |
| 16 | vss | inout | Ground |

## Operating conditions

Every row holds at the 23 corners of the locked limits (signoff/stim_channel.limits.toml), unless it names fewer: the processes tt, ss, ff, sf, fs, the temperatures -40, 27, 85 C, vdd18 from 1.62 V to 1.98 V and vdd5 from 4.5 V to 5.5 V. vdd18 must be within its range before vdd5 starts to rise, and must stay there until vdd5 has fallen. While vdd18 is absent the cascode bias vcasc rises to vdd5, and the 1.8 V switches of sink_dac's reference and replica stacks (xsref, xrs) see most of vdd5. Give vdd18 a lead of at least 60 us, so that the quiet rail vq18, which gates xsref and xrs through a filter whose time constant is up to 8.21 us (ss_hot_low, in the sizing study's quiet-rail run), is within 1 % of vdd18 before vdd5 rises.

In the kit's sections fs is the slow nfet with the fast pfet. The rows over mismatch samples run at tt.

| Corner | Process | Temperature (C) | vdd18 (V) | vdd5 (V) |
|---|---|---|---|---|
| tt | tt | 27 | 1.8 | 5 |
| tt_cold_low | tt | -40 | 1.62 | 4.5 |
| tt_cold_high | tt | -40 | 1.98 | 5.5 |
| tt_hot_low | tt | 85 | 1.62 | 4.5 |
| tt_hot_high | tt | 85 | 1.98 | 5.5 |
| ss_cold_low | ss | -40 | 1.62 | 4.5 |
| ss_cold_high | ss | -40 | 1.98 | 5.5 |
| ss_hot_low | ss | 85 | 1.62 | 4.5 |
| ss_hot_high | ss | 85 | 1.98 | 5.5 |
| ff_cold_low | ff | -40 | 1.62 | 4.5 |
| ff_cold_high | ff | -40 | 1.98 | 5.5 |
| ff_hot_low | ff | 85 | 1.62 | 4.5 |
| ff_hot_high | ff | 85 | 1.98 | 5.5 |
| sf_cold_low | sf | -40 | 1.62 | 4.5 |
| sf_cold_high | sf | -40 | 1.98 | 5.5 |
| sf_hot_low | sf | 85 | 1.62 | 4.5 |
| sf_hot_high | sf | 85 | 1.98 | 5.5 |
| fs_cold_low | fs | -40 | 1.62 | 4.5 |
| fs_cold_high | fs | -40 | 1.98 | 5.5 |
| fs_hot_low | fs | 85 | 1.62 | 4.5 |
| fs_hot_high | fs | 85 | 1.98 | 5.5 |
| sf_cold_split | sf | -40 | 1.62 | 5.5 |
| fs_cold_split | fs | -40 | 1.62 | 5.5 |

## Specification

The figures come from the signoff run named above, on the extracted netlists, and each row's worst, place and status equal those of signoff's spec/table.md. Worst is the value nearest the limit or furthest past it, Where is its corner or mismatch sample, tt the value at tt (the worst of several there) or the mean of the samples, and Best the value furthest inside the limit.

### Binding rows

These rows are the locked specification.

| Row | Condition | Limit | Worst | Where | tt | Best | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| dnl_max | largest DNL over all 64 codes | at most 0.5 | 0.002061 | fs_cold_low | 0.00073555 | 6.1331e-05 | LSB | met |
| dnl_min | smallest DNL over all 64 codes | at least -0.5 | -0.001752 | fs_cold_low | -0.00050631 | -3.6776e-05 | LSB | met |
| dnl_max_mc | largest DNL, mismatch samples | at most 0.5 | 0.23675 | tt sample 28 | 0.052557 (mean) | 0.0088422 | LSB | met |
| dnl_min_mc | smallest DNL, mismatch samples | at least -0.5 | -0.15994 | tt sample 33 | -0.05244 (mean) | -0.0092641 | LSB | met |
| charge_mismatch | anodic against cathodic charge, full scale into 3.7 kOhm and 240 nF | at most 1 | 0.0020031 | fs_hot_low | 0.00047013 | 2.4741e-05 | % | met |
| charge_mismatch_mc | charge mismatch, mismatch samples | at most 1 | 0.0015086 | tt sample 31 | 0.00061945 (mean) | 7.1951e-05 | % | met |
| fs_droop | full-scale current spread for sink-node voltage from 0.8 V up | at most 1 | 0.21369 | fs_hot_high | 0.17998 | 0.11986 | % | met |
| supply_step | unfiltered output current deviation under 100 mV steps, 10 ns edges on the 1.8 V rail and 100 ns edges on the 5 V rail, full scale into 3.7 kOhm and 240 nF | at most 0.5 | 0.0699 | ff_cold_high | 0.0386 | 0.0309 | LSB | met |
| quiescent | current into the vdd5 and vdd18 pins and from the reference source, electrode current excluded, each counted once | at most 20 | 13.354 | ff_cold_high | 12.334 | 12.06 | uA | met |

### Stretch rows

Stretch rows are locked goals that gate nothing.

| Row | Condition | Limit | Worst | Where | tt | Best | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| inl_max | largest INL, endpoint fit | at most 0.5 | 0.0019322 | fs_cold_low | 0.00068958 | 5.7497e-05 | LSB | met (stretch) |
| inl_min | smallest INL, endpoint fit | at least -0.5 | -0.0019322 | fs_cold_low | -0.00068958 | -5.7497e-05 | LSB | met (stretch) |
| inl_max_mc | largest INL, mismatch samples | at most 0.5 | 0.11837 | tt sample 28 | 0.051481 (mean) | 0.02172 | LSB | met (stretch) |
| inl_min_mc | smallest INL, mismatch samples | at least -0.5 | -0.11837 | tt sample 28 | -0.051481 (mean) | -0.02172 | LSB | met (stretch) |
| residual_3k7 | electrode voltage after shorting, 3.7 kOhm and 240 nF | at most 5 | 0.0028937 | fs_hot_low | 0.0012644 | 3.7964e-06 | mV | met (stretch) |
| residual_10k | electrode voltage after shorting, 10 kOhm, 100 nF and 10 MOhm | at most 5 | 0.081332 | fs_hot_low | 0.059889 | 0.042233 | mV | met (stretch) |
| area | channel bounding box | at most 100000 | 39627 | the bounding box of stim_channel | 39627 | 39627 | um2 | met (stretch) |

### Own rows

The project's own rows are in signoff/stim_channel.toml. They hold parts of the design that the locked rows do not reach.

| Row | Condition | Limit | Worst | Where | tt | Best | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| dac_model | worst deviation of a code's current from the separate unit's current times the code; half a unit is the smallest count or wiring fault | at least -0.5, at most 0.5 | 0.10947 | fs_cold_low | 0.031899 | 0.00096 | LSB | met |
| guard_ring | mirror arrays without a closed p+ tap ring on vss | at most 0 | 0 | tt | 0 | 0 | arrays | met |
| bias_shield | share of the bias route's metal 2 outside the array and the gate hook-ups with vss metal below, above and on both sides; the drawn route reads 98.96 %, the rest being the via pad where it climbs to the array's spine, and 95 % allows 3.8 um of the 76.8 um route without full shielding | at least 95 | 98.96 | tt | 98.96 | 98.96 | % | met |
| guard_ring_channel | mirror arrays at any depth of the channel, the one in the xdac instance included, without a closed p+ tap ring on vss | at most 0 | 0 | tt | 0 | 0 | arrays | met |
| bias_shield_channel | the same share over the channel's whole bias route, the 76.8 um in sink_dac and the 87.1 um that the channel's top cell draws from sink_dac's top edge to the iref pin; the drawn route reads 99.51 %, the rest being the same via pad in sink_dac, and 95 % allows 8.2 um of the 163.9 um route without full shielding | at least 95 | 99.51 | tt | 99.51 | 99.51 | % | met |
| pulse_cathodic | cathodic sink current above half its value, 160 clock periods within one | at least 159, at most 161 | 160 | sf_cold_high | 160 | 160 | us | met |
| pulse_interphase | sink current below half between the phases, 100 clock periods within one | at least 99, at most 101 | 99.999 | sf_cold_high | 99.999 | 99.999 | us | met |
| pulse_anodic | anodic sink current above half its value, 160 clock periods within one | at least 159, at most 161 | 160 | sf_cold_high | 160 | 160 | us | met |
| bridge_drop | largest drop across one closed switch at full scale, sink node near 0.8 V at vdd5 4.5 V | at most 50 | 40.669 | ss_hot_high | 31.715 | 25.924 | mV | met |
| bridge_on_cathodic | cathodic enables rising to the electrode current crossing half its value | at most 100 | 5.1835 | ss_hot_low | 3.5059 | 2.3916 | ns | met |
| bridge_off_cathodic | cathodic enables falling to the electrode current crossing half its value | at most 100 | 2.212 | fs_cold_split | 1.8218 | 1.5528 | ns | met |
| bridge_on_anodic | anodic enables rising to the electrode current crossing half its value | at most 100 | 5.1989 | ss_hot_low | 3.498 | 2.3887 | ns | met |
| bridge_off_anodic | anodic enables falling to the electrode current crossing half its value | at most 100 | 2.1735 | fs_cold_split | 1.7875 | 1.5203 | ns | met |
| bridge_on_skew | anodic less cathodic on-delay | at least -20, at most 20 | -0.048857 | fs_hot_low | -0.007958 | 0.001054 | ns | met |
| sink_top | highest sink-node voltage of the compliance sweep, at load voltage 0; the gate rail puts it near 3.1 V at worst | at most 3.5 | 3.0929 | ff_hot_high | 2.482 | 1.8668 | V | met |
| supply_step_vdd18 | largest unfiltered output current deviation under the 100 mV, 10 ns steps of the 1.8 V rail, full scale into 3.7 kOhm and 240 nF; without the quiet rail it read 0.30 LSB | at most 0.05 | 0.0088 | sf_cold_high | 0.0083 | 0.0079 | LSB | met |
| preset_left | electrode voltage 50 us after the 1 ms shorting window, from 100 mV on the 3.7 kOhm load's capacitor and a pulse at amplitude 0; the load's RC with both top switches leaves 33.4 mV, a dead top switch 100 mV | at least 30, at most 37 | 33.182 | ff_cold_high scenario=0 | 33.42 | 33.42 | mV | met |
| reset_left | electrode voltage 50 us after the reset shorting window, rst_n low at the end of a full cathodic phase, code 63 into 3.7 kOhm or code 38 into 10 kOhm | at most 5 | 3.4767 | ss_hot_low scenario=2 | 3.4299 | 1.3516 | mV | met |
| charge_crosscheck | largest difference of a phase's charge from the electrode current and from the load capacitor, 3.7 kOhm load | at most 0.005 | 0.002149 | fs_hot_high | 0.001835 | 0.001374 | % | met |
| mismatch_10k | anodic against cathodic charge, code 32 into 10 kOhm, 100 nF and 10 MOhm | at most 1 | 0.026718 | fs_hot_low | 0.013012 | 0.0016077 | % | met |
| charge_crosscheck_10k | largest difference of a phase's charge from the electrode current and from the load capacitor and its faradaic resistor, 10 kOhm load | at most 0.005 | 0.001574 | ff_hot_high | 0.000968 | 0.000679 | % | met |
| model_charge | largest difference of the model's phase charge from the channel's, cathodic and anodic, full scale into 3.7 kOhm and 240 nF | at most 0.5 | 0.057689 | ff_cold_high | 0.026698 | 0.026698 | % | met |
| model_current | largest difference of the model's electrode current from the channel's at codes 1, 31, 32 and 63, cathodic path into 3.7 kOhm, in LSBs of 8 uA | at most 0.25 | 0.077287 | ff_cold_high | 0.0244 | 0.01545 | LSB | met |
| model_end_voltage | largest difference of the model's e1 or e2 voltage from the channel's where the cathodic and the anodic phase end | at most 10 | 8.73 | ff_cold_high | 0.893 | 0.893 | mV | met |

## Transfer characteristic

![DNL against code, 40 mismatch samples at tt](datasheet/dnl.png)

*DNL against code, 40 mismatch samples at tt.* The DNL bench writes each code's current, and the plot applies the bench's endpoint fit from code 0 to code 63. Each sample's largest DNL equals its value in values.csv within 1e-6 LSB. Made by `make signoff JOBS=3` at d01d1ac, finished 2026-12-21 13:52 UTC, from spec/dnl/tt_sample_*/dnl_currents.txt in build/signoff/stim_channel.

![INL against code, 40 mismatch samples at tt](datasheet/inl.png)

*INL against code, 40 mismatch samples at tt.* The DNL bench writes each code's current, and the plot applies the bench's endpoint fit from code 0 to code 63. Each sample's largest INL equals its value in values.csv within 1e-6 LSB. Made by `make signoff JOBS=3` at d01d1ac, finished 2026-12-21 13:52 UTC, from spec/dnl/tt_sample_*/dnl_currents.txt in build/signoff/stim_channel.

## Compliance

![Full-scale current against the sink-node voltage](datasheet/compliance.png)

*Full-scale current against the sink-node voltage.* Code 63, cathodic path, a source in place of the load swept from 0 V up, at tt, ss_hot_low, ff_cold_high, sf_cold_split, fs_cold_low. The dashed line is the 0.8 V from which the row fs_droop holds the spread. Made by `make signoff JOBS=3` at d01d1ac, finished 2026-12-21 13:52 UTC, from spec/compliance/CORNER/compliance.txt in build/signoff/stim_channel.

## Pulse

![One pulse, code 63 into 3.7 kOhm and 240 nF, charge bench, at tt](datasheet/pulse_3k7.png)

*One pulse, code 63 into 3.7 kOhm and 240 nF, charge bench, at tt.* The current is positive from e2 through the load into e1. The bench writes the load capacitor's voltage, and the electrode voltage e1 less e2 is that voltage less the drop of the 3.7 kOhm series resistor. Made by `make signoff JOBS=3` at d01d1ac, finished 2026-12-21 13:52 UTC, from spec/charge/tt/charge_3k7.txt in build/signoff/stim_channel.

![One pulse, code 32 into 10 kOhm, 100 nF and 10 MOhm, residual bench, at tt](datasheet/pulse_10k.png)

*One pulse, code 32 into 10 kOhm, 100 nF and 10 MOhm, residual bench, at tt.* The current is positive from e2 through the load into e1. The bench writes the load capacitor's voltage, and the electrode voltage e1 less e2 is that voltage less the drop of the 10 kOhm series resistor. Made by `make signoff JOBS=3` at d01d1ac, finished 2026-12-21 13:52 UTC, from spec/residual/tt/charge_10k.txt in build/signoff/stim_channel.

## Supply steps

![Electrode current under each supply step at tt and ff_cold_high](datasheet/supply_steps.png)

*Electrode current under each supply step at tt and ff_cold_high.* The current is shown from 20 us, 1 us before the first step, as its change from its value there in LSBs of that value divided by 63. The steps are vdd18 with 10 ns edges at 21 us and 41 us, vdd5 with 100 ns edges at 61 us and 81 us, and vdd5 with 10 ns edges at 101 us and 121 us. ff_cold_high is the corner where the row of the step deviation is worst. Made by `make signoff JOBS=3` at d01d1ac, finished 2026-12-21 13:52 UTC, from spec/supply/CORNER/supply_steps.txt in build/signoff/stim_channel.

## Residual

![Electrode voltage from the end of the anodic phase through the shorting window, 10 kOhm load at tt](datasheet/residual.png)

*Electrode voltage from the end of the anodic phase through the shorting window, 10 kOhm load at tt.* While the top switches short the electrodes, e1 less e2 stays near zero and the load capacitor discharges through the series resistor. Once every switch is open the electrodes show what is left on it. The window starts 1 us after the anodic enables fall and ends where the bench prints shorting_end_10k_us (1541.5 us). The switching spikes within 2 us of either end run off the scale. The residual bench writes a waveform only for its 10 kOhm analysis (code 32), so the 3.7 kOhm load's decay is not plotted. Made by `make signoff JOBS=3` at d01d1ac, finished 2026-12-21 13:52 UTC, from spec/residual/tt/charge_10k.txt and run.log in build/signoff/stim_channel.

## Monte Carlo

`make mc JOBS=2` runs the DNL and charge benches on the schematic with mismatch samples at tt and at the extreme corners. Each line gives a figure's spread over the samples of one run.

| Bench | Corner | Samples | Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|---|---|
| dnl | tt | 200 | dnl_max | 0.053157 | 0.036119 | 0.0031657 | 0.1921 |
| dnl | tt | 200 | dnl_min | -0.046257 | 0.028451 | -0.15791 | -0.0087248 |
| dnl | tt | 200 | inl_max | 0.050071 | 0.019255 | 0.016214 | 0.12246 |
| dnl | tt | 200 | inl_min | -0.050071 | 0.019255 | -0.12246 | -0.016214 |
| dnl | tt | 200 | lsb_ua | 8.0102 | 0.07552 | 7.8099 | 8.1891 |
| dnl | tt | 200 | fs_ua | 504.64 | 4.7577 | 492.02 | 515.92 |
| dnl | ss_hot_low | 50 | dnl_max | 0.046767 | 0.032281 | 0.0026046 | 0.13411 |
| dnl | ss_hot_low | 50 | dnl_min | -0.037809 | 0.024542 | -0.11956 | -0.0078341 |
| dnl | ss_hot_low | 50 | inl_max | 0.04302 | 0.016038 | 0.01418 | 0.070971 |
| dnl | ss_hot_low | 50 | inl_min | -0.04302 | 0.016038 | -0.070971 | -0.01418 |
| dnl | ss_hot_low | 50 | lsb_ua | 8.0101 | 0.066871 | 7.8732 | 8.1246 |
| dnl | ss_hot_low | 50 | fs_ua | 504.64 | 4.2129 | 496.01 | 511.85 |
| dnl | ff_cold_high | 50 | dnl_max | 0.064083 | 0.044835 | 0.0045326 | 0.18671 |
| dnl | ff_cold_high | 50 | dnl_min | -0.057724 | 0.036599 | -0.17934 | -0.013483 |
| dnl | ff_cold_high | 50 | inl_max | 0.062311 | 0.022338 | 0.023374 | 0.10014 |
| dnl | ff_cold_high | 50 | inl_min | -0.062311 | 0.022338 | -0.10014 | -0.023374 |
| dnl | ff_cold_high | 50 | lsb_ua | 7.9985 | 0.096304 | 7.8046 | 8.1674 |
| dnl | ff_cold_high | 50 | fs_ua | 503.9 | 6.0671 | 491.69 | 514.54 |
| dnl | sf_cold_split | 50 | dnl_max | 0.060784 | 0.043183 | 0.0047788 | 0.17996 |
| dnl | sf_cold_split | 50 | dnl_min | -0.057769 | 0.036007 | -0.17498 | -0.014219 |
| dnl | sf_cold_split | 50 | inl_max | 0.060391 | 0.022124 | 0.021371 | 0.097736 |
| dnl | sf_cold_split | 50 | inl_min | -0.060391 | 0.022124 | -0.097736 | -0.021371 |
| dnl | sf_cold_split | 50 | lsb_ua | 7.9967 | 0.094146 | 7.8053 | 8.1588 |
| dnl | sf_cold_split | 50 | fs_ua | 503.79 | 5.9312 | 491.73 | 514 |
| dnl | fs_cold_low | 50 | dnl_max | 0.06727 | 0.045795 | 0.0060687 | 0.18855 |
| dnl | fs_cold_low | 50 | dnl_min | -0.049959 | 0.032554 | -0.15829 | -0.01156 |
| dnl | fs_cold_low | 50 | inl_max | 0.05905 | 0.022873 | 0.017294 | 0.099035 |
| dnl | fs_cold_low | 50 | inl_min | -0.05905 | 0.022873 | -0.099035 | -0.017294 |
| dnl | fs_cold_low | 50 | lsb_ua | 8.0202 | 0.092341 | 7.8276 | 8.1753 |
| dnl | fs_cold_low | 50 | fs_ua | 505.27 | 5.8175 | 493.14 | 515.05 |
| charge | tt | 200 | q_cathodic_nc | 80.85 | 0.76184 | 78.83 | 82.651 |
| charge | tt | 200 | q_anodic_nc | 80.851 | 0.7618 | 78.832 | 82.652 |
| charge | tt | 200 | mismatch_pct | 0.0011847 | 0.0003628 | 0.00039597 | 0.00235 |
| charge | tt | 200 | cathodic_ua | 504.96 | 4.7587 | 492.35 | 516.2 |
| charge | tt | 200 | anodic_ua | 504.97 | 4.7588 | 492.35 | 516.21 |
| charge | ss_hot_low | 50 | q_cathodic_nc | 80.832 | 0.67441 | 79.45 | 81.986 |
| charge | ss_hot_low | 50 | q_anodic_nc | 80.834 | 0.67436 | 79.452 | 81.988 |
| charge | ss_hot_low | 50 | mismatch_pct | 0.0021508 | 0.00030717 | 0.0015004 | 0.0029895 |
| charge | ss_hot_low | 50 | cathodic_ua | 504.82 | 4.2123 | 496.18 | 512.03 |
| charge | ss_hot_low | 50 | anodic_ua | 504.83 | 4.2125 | 496.19 | 512.04 |
| charge | ff_cold_high | 50 | q_cathodic_nc | 80.721 | 0.9713 | 78.763 | 82.425 |
| charge | ff_cold_high | 50 | q_anodic_nc | 80.722 | 0.97129 | 78.763 | 82.425 |
| charge | ff_cold_high | 50 | mismatch_pct | 0.00039096 | 0.00018461 | 1.2132e-05 | 0.00078577 |
| charge | ff_cold_high | 50 | cathodic_ua | 504.17 | 6.0675 | 491.93 | 514.81 |
| charge | ff_cold_high | 50 | anodic_ua | 504.17 | 6.0675 | 491.93 | 514.81 |
| charge | sf_cold_split | 50 | q_cathodic_nc | 80.724 | 0.94934 | 78.788 | 82.358 |
| charge | sf_cold_split | 50 | q_anodic_nc | 80.724 | 0.94924 | 78.788 | 82.358 |
| charge | sf_cold_split | 50 | mismatch_pct | 0.0002842 | 0.00023264 | 1.2637e-05 | 0.0010635 |
| charge | sf_cold_split | 50 | cathodic_ua | 504.21 | 5.9299 | 492.11 | 514.41 |
| charge | sf_cold_split | 50 | anodic_ua | 504.21 | 5.9299 | 492.11 | 514.42 |
| charge | fs_cold_low | 50 | q_cathodic_nc | 80.921 | 0.93127 | 78.977 | 82.485 |
| charge | fs_cold_low | 50 | q_anodic_nc | 80.923 | 0.93117 | 78.978 | 82.486 |
| charge | fs_cold_low | 50 | mismatch_pct | 0.0017309 | 0.00047 | 0.00069133 | 0.0029268 |
| charge | fs_cold_low | 50 | cathodic_ua | 505.46 | 5.8171 | 493.31 | 515.23 |
| charge | fs_cold_low | 50 | anodic_ua | 505.47 | 5.8172 | 493.31 | 515.23 |

The table below holds each row over mismatch samples against the samples of every corner of the run.

| Row | Limit | Worst | Corner | Samples | Against the limit | Unit |
|---|---|---|---|---|---|---|
| dnl_max_mc | at most 0.5 | 0.1921 | tt | 400 | met | LSB |
| dnl_min_mc | at least -0.5 | -0.17934 | ff_cold_high | 400 | met | LSB |
| charge_mismatch_mc | at most 1 | 0.0029895 | ss_hot_low | 400 | met | % |
| inl_max_mc | at most 0.5 | 0.12246 | tt | 400 | met | LSB |
| inl_min_mc | at least -0.5 | -0.12246 | tt | 400 | met | LSB |

Made by `make mc JOBS=2` at 43699b1, 10 runs from 2026-12-21 13:53 UTC to 2026-12-21 14:22 UTC, in build/mc.

## Wiring resistance

`make rc` runs each channel bench once at tt on an extraction of stim_channel with wiring resistance, beside the capacitance-only extraction that signs the channel off. The table gives every figure that the benches print except their CPU time.

| Bench | Run | Figure | Capacitance only | Wiring resistance | Difference |
|---|---|---|---|---|---|
| compliance | tt | force_at_limit | 4.1538 | 4.1421 | -0.0117 |
| compliance | tt | current_max | 0.00050485 | 0.00050435 | -5e-07 |
| compliance | tt | current_min | 0.00050394 | 0.00050342 | -5.2e-07 |
| compliance | tt | fs_droop_meas_pct | 0.17999 | 0.18297 | +0.00298 |
| compliance | tt | mirror_drain_v | 0.32054 | 0.31573 | -0.00481 |
| compliance | tt | cascode_source_v | 0.32993 | 0.33349 | +0.00356 |
| compliance | tt | vcasc_v | 1.4199 | 1.4251 | +0.0052 |
| compliance | tt | mirror_gate_v | 1.0436 | 1.0461 | +0.0025 |
| compliance | tt | top_path_v | 0.025696 | 0.032529 | +0.006833 |
| compliance | tt | bottom_path_v | 0.020522 | 0.025396 | +0.004874 |
| compliance | tt | top_path_mv | 25.696 | 32.529 | +6.833 |
| compliance | tt | bottom_path_mv | 20.523 | 25.396 | +4.873 |
| compliance | tt | mirror_vdsat | 0.21683 | 0.21864 | +0.00181 |
| compliance | tt | cascode_vdsat | 0.1555 | 0.15582 | +0.00032 |
| compliance | tt | mirror_margin_v | 0.10371 | 0.097083 | -0.006627 |
| compliance | tt | cascode_margin_v | 0.31457 | 0.31069 | -0.00388 |
| compliance | tt | fs_droop_pct | 0.17998 | 0.18297 | +0.00299 |
| compliance | tt | droop_06_pct | 0.28518 | 0.27922 | -0.00596 |
| compliance | tt | droop_25_pct | 0.17998 | 0.18297 | +0.00299 |
| compliance | tt | sink_low_v | 0.26028 | 0.25117 | -0.00911 |
| compliance | tt | sink_top_v | 2.482 | 2.4792 | -0.0028 |
| compliance | tt | points_in_range | 84 | 83 | -1 |
| quiescent | tt | idle_start | 0.00010005 | 0.00010005 | +0 |
| quiescent | tt | cathodic_start | 0.0001205 | 0.0001205 | +0 |
| quiescent | tt | interphase_start | 0.0002805 | 0.0002805 | +0 |
| quiescent | tt | anodic_start | 0.0003805 | 0.0003805 | +0 |
| quiescent | tt | anodic_end | 0.0005405 | 0.0005405 | +0 |
| quiescent | tt | idle_vdd5 | 4.3313e-06 | 4.3456e-06 | +1.43e-08 |
| quiescent | tt | idle_vdd18 | 1.1164e-10 | 1.0921e-10 | -2.43e-12 |
| quiescent | tt | idle_ref | 8e-06 | 8e-06 | +0 |
| quiescent | tt | cathodic_vdd5 | 4.3326e-06 | 4.3591e-06 | +2.65e-08 |
| quiescent | tt | cathodic_vdd18 | 1.0541e-09 | 1.0387e-09 | -1.54e-11 |
| quiescent | tt | cathodic_ref | 8e-06 | 8e-06 | +0 |
| quiescent | tt | interphase_vdd5 | 4.3329e-06 | 4.347e-06 | +1.41e-08 |
| quiescent | tt | interphase_vdd18 | 8.1841e-10 | 8.2377e-10 | +5.36e-12 |
| quiescent | tt | interphase_ref | 8e-06 | 8e-06 | +0 |
| quiescent | tt | anodic_vdd5 | 4.3325e-06 | 4.359e-06 | +2.65e-08 |
| quiescent | tt | anodic_vdd18 | 1.1082e-09 | 1.0768e-09 | -3.14e-11 |
| quiescent | tt | anodic_ref | 8e-06 | 8e-06 | +0 |
| quiescent | tt | cathodic_electrode | 0.00050482 | 0.00050432 | -5e-07 |
| quiescent | tt | anodic_electrode | 0.00050483 | 0.00050432 | -5.1e-07 |
| quiescent | tt | iq_ua | 12.334 | 12.36 | +0.026 |
| quiescent | tt | iq_vdd5_ua | 4.3329 | 4.3591 | +0.0262 |
| quiescent | tt | iq_vdd18_ua | 0.00081841 | 0.0010387 | +0.0002203 |
| quiescent | tt | iq_ref_ua | 8 | 8 | +0 |
| quiescent | tt | iq_idle_ua | 12.331 | 12.346 | +0.015 |
| quiescent | tt | iq_cathodic_ua | 12.334 | 12.36 | +0.026 |
| quiescent | tt | iq_interphase_ua | 12.334 | 12.348 | +0.014 |
| quiescent | tt | iq_anodic_ua | 12.334 | 12.36 | +0.026 |
| charge | tt | cathodic_start | 0.0001205 | 0.0001205 | +0 |
| charge | tt | cathodic_end | 0.0002805 | 0.0002805 | +0 |
| charge | tt | anodic_start | 0.0003805 | 0.0003805 | +0 |
| charge | tt | anodic_end | 0.0005405 | 0.0005405 | +0 |
| charge | tt | cathodic_charge | 8.0829e-08 | 8.0748e-08 | -8.1e-11 |
| charge | tt | anodic_charge | -8.083e-08 | -8.0747e-08 | +8.3e-11 |
| charge | tt | cathodic_plateau | 0.00050482 | 0.00050432 | -5e-07 |
| charge | tt | anodic_plateau | -0.00050483 | -0.00050432 | +5.1e-07 |
| charge | tt | cathodic_capacitor | -0.33679 | -0.33645 | +0.00034 |
| charge | tt | anodic_capacitor | -4.7896e-07 | -3.0157e-06 | -2.537e-06 |
| charge | tt | q_cathodic_nc | 80.829 | 80.747 | -0.082 |
| charge | tt | q_anodic_nc | 80.829 | 80.747 | -0.082 |
| charge | tt | mismatch_pct | 0.00047013 | 0.00024769 | -0.0002224 |
| charge | tt | capacitor_cathodic_v | -0.33679 | -0.33645 | +0.00034 |
| charge | tt | capacitor_anodic_v | -4.7896e-07 | -3.0157e-06 | -2.537e-06 |
| charge | tt | cathodic_ua | 504.82 | 504.32 | -0.5 |
| charge | tt | anodic_ua | 504.83 | 504.32 | -0.51 |
| charge | tt | crosscheck_cathodic_pct | 0.001197 | 0.001662 | +0.000465 |
| charge | tt | crosscheck_anodic_pct | 0.001835 | 0.002315 | +0.00048 |
| charge | tt | crosscheck_dev_pct | 0.001835 | 0.002315 | +0.00048 |

Made by `make rc` at 43699b1, finished 2026-12-21 14:01 UTC, in build/rc.

## Supply ripple

The ripple bench puts 100 mV bursts at 100 kHz, 1 MHz and 10 MHz on each rail during a full-scale cathodic phase, and reads the electrode current's amplitude at each frequency in LSBs. It holds no row.

| Corner | vdd5_100khz | vdd5_1mhz | vdd5_10mhz | vdd18_100khz | vdd18_1mhz | vdd18_10mhz | lsb |
|---|---|---|---|---|---|---|---|
| tt | 0.0039 | 0.0173 | 0.0301 | 0.0009 | 0.0007 | 0.0025 | 0.0301 |
| ss_hot_low | 0.0029 | 0.0174 | 0.0425 | 0.0018 | 0.0014 | 0.0025 | 0.0425 |
| ff_cold_high | 0.0161 | 0.0410 | 0.0271 | 0.0003 | 0.0004 | 0.0024 | 0.0410 |
| sf_cold_split | 0.0048 | 0.0196 | 0.0289 | 0.0010 | 0.0006 | 0.0025 | 0.0289 |
| fs_cold_low | 0.0034 | 0.0204 | 0.0329 | 0.0018 | 0.0012 | 0.0026 | 0.0329 |
| fs_cold_high | 0.0060 | 0.0214 | 0.0291 | 0.0007 | 0.0004 | 0.0024 | 0.0291 |
| ff_hot_high | 0.0130 | 0.0237 | 0.0344 | 0.0005 | 0.0005 | 0.0024 | 0.0344 |

Made by `make ripple JOBS=1` at 43699b1, finished 2026-12-21 14:06 UTC, in build/ripple.

## Crossings

The crossings study runs the channel's benches at corners that the lock does not hold. Each row's worst over the crossings stands beside its worst over the locked corners, and doc/crossings.md gives every figure.

| Row | Limit | Worst of the crossings | Crossing | Worst of the lock | Corner | Crossings against the limit | Unit |
|---|---|---|---|---|---|---|---|
| dnl_max | at most 0.5 | 0.0016531 | fs_cold_split18hi | 0.002061 | fs_cold_low | met | LSB |
| dnl_min | at least -0.5 | -0.0014922 | fs_cold_split18hi | -0.001752 | fs_cold_low | met | LSB |
| charge_mismatch | at most 1 | 0.0018788 | fs_hot_split18lo | 0.0020031 | fs_hot_low | met | % |
| fs_droop | at most 1 | 0.22637 | fs_hot_split18lo | 0.21369 | fs_hot_high | met | % |
| supply_step | at most 0.5 | 0.0701 | ff_cold_high_rescap_low | 0.0699 | ff_cold_high | met | LSB |
| quiescent | at most 20 | 13.354 | ff_cold_high_rescap_high | 13.354 | ff_cold_high | met | uA |
| inl_max | at most 0.5 | 0.0015498 | fs_cold_split18hi | 0.0019322 | fs_cold_low | met | LSB |
| inl_min | at least -0.5 | -0.0015498 | fs_cold_split18hi | -0.0019322 | fs_cold_low | met | LSB |
| residual_3k7 | at most 5 | 0.0025038 | fs_hot_split18lo | 0.0028937 | fs_hot_low | met | mV |
| residual_10k | at most 5 | 0.077098 | fs_hot_split18hi | 0.081332 | fs_hot_low | met | mV |
| dac_model | at least -0.5, at most 0.5 | 0.093066 | fs_cold_split18hi | 0.10947 | fs_cold_low | met | LSB |
| bridge_drop | at most 50 | 39.43 | ss_hot_split18lo | 40.669 | ss_hot_high | met | mV |
| bridge_on_cathodic | at most 100 | 5.1848 | ss_hot_low_rescap_high | 5.1835 | ss_hot_low | met | ns |
| bridge_off_cathodic | at most 100 | 2.3022 | ss_hot_split18lo | 2.212 | fs_cold_split | met | ns |
| bridge_on_anodic | at most 100 | 5.2 | ss_hot_low_rescap_low | 5.1989 | ss_hot_low | met | ns |
| bridge_off_anodic | at most 100 | 2.2652 | ss_hot_split18lo | 2.1735 | fs_cold_split | met | ns |
| bridge_on_skew | at least -20, at most 20 | 0.038426 | ff_cold_split18lo | -0.048857 | fs_hot_low | met | ns |
| sink_top | at most 3.5 | 3.1726 | ff_hot_split18lo | 3.0929 | ff_hot_high | met | V |
| supply_step_vdd18 | at most 0.05 | 0.0088 | sf_cold_split18hi | 0.0088 | sf_cold_high | met | LSB |
| charge_crosscheck | at most 0.005 | 0.002079 | ff_hot_split18lo | 0.002149 | fs_hot_high | met | % |
| mismatch_10k | at most 1 | 0.024094 | fs_hot_split18hi | 0.026718 | fs_hot_low | met | % |
| charge_crosscheck_10k | at most 0.005 | 0.001653 | ff_hot_split18lo | 0.001574 | ff_hot_high | met | % |

Made by `make crossings JOBS=3` at 9b6f4d2, started 2026-12-21 13:55 UTC, in build/crossings.

## Area

The row area reads 39627 um2 (at most 100000 um2), the bounding box of the channel's layout. The LEF abstract's outline, 150.75 um by 262.865 um, is the same box. The channel places sink_dac and hbridge as instances.

| Cell | Area (um2) |
|---|---|
| stim_channel | 39627 |
| sink_dac | 26497 |
| hbridge | 7422 |

## Views

views/README.md describes each view and how `make views` rebuilds it.

| File | View | Made by |
|---|---|---|
| views/stim_channel.sym | xschem symbol | gimstimlib.views.symbol |
| views/tb_stim_channel.sch | xschem testbench, one cathodic phase at codes 1 and 32 | gimstimlib.views.testbench |
| views/stim_channel.lef | LEF abstract of the signed-off layout | gimstimlib.views.lef |
| views/stim_channel.va | behavioural Verilog-A model, fitted at tt | written by hand, compiled by OpenVAF |

## Not met or not built

Every row of signoff/pending, quoted, is an item that is not met or not built yet.

| Item | Reason |
|---|---|
| `phase2:cell:cap_dac` | cap_mim_m3_1 unit-capacitor DAC not drawn yet |
| `phase2:cell:strongarm` | StrongARM comparator not drawn yet |
| `phase2:rtl:sar_logic` | SAR logic not written yet |
| `phase2:cell:sar_adc` | 8-bit SAR ADC not assembled yet |
| `phase2:loop:offset_regulation` | offset-regulation loop not closed yet |
| `phase2:cell:reference` | pnp_05v5 and res_xhigh_po reference not drawn yet |
