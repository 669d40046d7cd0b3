Design review table
===================

This table follows the findings of the design review of the channel plan, the cases of the second review of the plan, the findings of the review of the bridge, sequencer and rule-check sections, the findings of the review of the channel assembly and the channel benches, the findings of the review of the design steps and the hand-over views that have been built, what the channel benches found themselves, and a finding on the datasheet. Each row gives the failing case, the severity, the fix or the reason for none, and the test or run that covers it. Where the part that will carry the fix is not built yet, the row names that part and its row in signoff/pending.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 22 22

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Supply-step row judged through a 1 us average
     - major
     - A 100 mV step with a 10 ns edge on vdd5 at full scale moves the unfiltered current by 1.2 LSB to 1.9 LSB, while the averaged figure reads 0.03 LSB.
     - The row figure is the unfiltered deviation, with 10 ns edges on vdd18 and 100 ns edges on vdd5. The 10 ns vdd5 case is printed as step_fast_lsb.
     - The supply bench (benches/supply.sp) on the extracted stim_channel, with gimstimlib/checks/supply_figures.py as its post script. In the ``signoff run`` at 9881d3e step_dev_lsb is at most 0.289 LSB (ff_hot_high, vdd18 down step), the vdd5 steps with 100 ns edges at most 0.204 LSB (fs_cold_high), and step_fast_lsb at most 0.469 LSB (fs_cold_low). With the bottom switches' gate rail (row 16), whose closed bottom switch holds the sink node against a vdd5 step, the ``signoff run`` at d0321a8 reads step_dev_lsb at most 0.301 LSB (ff_hot_high, vdd18 down step), the 100 ns vdd5 steps at most 0.070 LSB (ff_cold_high) and step_fast_lsb at most 0.279 LSB (ff_hot_low). tests/test_supply_figures.py reads an injected 8 uA step as 1 LSB. With the code buffers' quiet rail vq18 as well (row 17), the ``signoff run`` at aef52af reads each vdd18 step at most 0.0088 LSB (sf_cold_high), held by the own row supply_step_vdd18 at 0.05 LSB, step_dev_lsb at most 0.070 LSB (ff_cold_high, the 100 ns vdd5 up step) and step_fast_lsb at most 0.279 LSB (ff_hot_low). tests/test_supply.py compares the tt figures with C dV/dt: the vdd18 steps read 1.10 times the wiring from the code lines and vdd18 to e1 (5.65 fF in the extracted netlist, where the code lines cross the electrode tracks) with the code switches' gate charge (205 fF) through the rail's 5.5 us time constant, which adds about 6 %, and the fast vdd5 steps 1.21 and 1.45 times e1's own capacitance to still nets (60 fF from the extracted netlist and the kit's junction and overlap parameters), because the closed bottom switch now holds the sink node. The 100 ns vdd5 steps read about 5 times that estimate, a listed miss, because most of their current comes through the bias (finding 17).
   * - 2
     - Ripple figure read zero by construction
     - major
     - A 1 us boxcar has nulls at 1 MHz and its harmonics, so 1 LSB of ripple current at 1 MHz reads about 0.
     - Single-bin Fourier amplitude over whole periods at 100 kHz, 1 MHz and 10 MHz.
     - The ripple bench (benches/ripple.sp) with the same check, run by ``make ripple`` at tt and the four corners of ``make mc`` outside CI, because one run takes about 50 s of CPU. ``make ripple`` at 9881d3e reads ripple_lsb of 0.120 LSB at tt and at most 0.150 LSB (fs_cold_low), both from vdd5 at 10 MHz, with 44 s to 55 s of CPU per corner. tests/test_supply_figures.py reads an ideal 8 uA, 1 MHz current beside 504 uA as 1.0001 LSB, and the same current through a 1 us boxcar as 0.0000 LSB.
   * - 3
     - Reference current counted twice, cascode bias under-budgeted
     - major
     - At ff, 85 C, 5.5 V a reference hung from vdd5 reads 21 uA against 13 uA drawn.
     - The reference comes from its own bench source and each source is counted once. The bias stack with its p-channel leg is budgeted at 6 uA.
     - The quiescent bench (benches/quiescent.sp) runs idle and one full-scale pulse into 3.7 kOhm and 240 nF on the extracted stim_channel, and counts the vdd5 pin less the magnitude of the electrode current, the vdd18 pin and the reference source once each over windows that start 5 us after each state change. In the ``signoff run`` at 7ab9ea6 the row quiescent reads at most 12.79 uA, at ff_cold_high: 4.79 uA on vdd5, 11 pA on vdd18 and 8 uA from the reference, against the plan's 8 uA, at most 6 uA and under 1 uA. At ff, 85 C, 5.5 V it reads 12.66 uA. tests/test_quiescent.py compares the branches at tt with the reference and with the sizing study's bias stack (4.06 uA at tt, 4.82 uA at most, at ff, -40 C, both rails +10 %).
   * - 4
     - Bench drivers at a fixed 1.8 V hid the vdd18 corners
     - major
     - At ss, 85 C, vdd18 = 1.62 V a fixed 1.8 V drive understates the code switch resistance by 22 %.
     - Every bench drives the channel inputs through a pair of thin-oxide inverters on its own vdd18 rail.
     - benches/driver.sp holds the inverter pair. The DNL, pulse and bridge benches and, through benches/channel.sp, every channel bench drive their inputs with it on the deck's vdd18 rail at all 23 corners. The bridge bench flips all four shifters at sf_cold_split and fs_cold_split on the extracted hbridge, and the output stage part of ``make sizing`` finds the lowest flipping vdd18 at fs, -40 C, vdd5 5.5 V to be 1.05 V. The sink DAC part prints the code switch drop, 0.017 V at ss, 85 C with both rails at -10 %.
   * - 5
     - The level_shifter_lag fault could not give a controlled lag
     - major
     - A latch near its flipping limit lags by microseconds only within about 0.1 % of that limit, so vdd18 at -10 % kills it and +10 % hides it.
     - The planted fault slows the anodic shifter with a current-starved long-channel stage.
     - tests/faults/level_shifter_lag.patch puts a stage ahead of the bot_e2 shifter, through the sizing code, the netlist template and a layout generator of its own: an inverter, a 0.42/20 um 5 V pfet on vdd18 (246 nA at tt) that charges a 2 pF MOS capacitor, and a reset nfet. On the patched, extracted channel, runs of a copy of the charge deck put the bottom switch's closing 4.36 us late at tt, 2.43 us at ff_cold_high (the fastest corner) and 9.84 us at ss_cold_low (the slowest), and the charge bench read 2.71 % at tt and 1.35 % to 6.28 % at the four corners run. The [[fault]] entry requires the row charge_mismatch to fail, and signoff's faults check catches it in the ``signoff run`` at 6b24cf5, where the patched copy reads 1.28 % to 6.29 % at the 23 corners (worst at ss_cold_low). tests/test_level_shifter_lag.py checks that the patch applies and moves only the bot_e2 shifter's input.
   * - 6
     - Sink headroom used up at ss, 85 C, and a grounded diode misses the cascode's body effect
     - minor
     - At ss, 85 C, vdd5 = 4.5 V and a 0.8 V sink node the plan's allowances left 0.01 V to 0.07 V.
     - vcasc comes from a replica stack (diode xrd, replica switch xrs, unit-type device xrb) and the sizing study checks the headroom at ss, 85 C and ss, -40 C with both rails at -10 %.
     - The sizing study leaves 0.228 V at ss, 85 C and 0.389 V at ss, -40 C for the MSB branch, with a mirror margin of at least 0.079 V at every corner. The compliance bench (benches/compliance.sp) prints the MSB mirror and cascode Vds - Vdsat with the sink node of the extracted stim_channel at 0.8 V, from replica devices set to the DAC's node voltages there. In the ``signoff run`` at 7ab9ea6 the least mirror margin is 0.085 V (fs_cold_low) and the least cascode margin 0.185 V (ff_hot_high). tests/test_compliance.py holds the tt margins to the sizing study's within 2 mV.
   * - 7
     - The open interphase lasted 102 us
     - minor
     - The default 1 us gaps before and after a 100 us interphase.
     - The interphase is itself the gap.
     - The Icarus bench tests/rtl/pulse_tb.v, run by tests/test_rtl.py, counts 100 all-open clock periods and measures 100.000 us from the cathodic enables falling to the anodic enables rising at the default durations.
   * - 8
     - The sink node might lose its name after extraction
     - minor
     - ext2spice may name the unpinned sink net after a subcell port.
     - A text label on the sink net in the channel's top cell.
     - stim_channel carries a metal 4 label sink, with no port, on the strap between the two cells. tests/test_stim_channel.py extracts the channel with ``signoff extract`` and requires the net sink on the drains and sources of both the DAC's cascodes and the bottom switches. The compliance bench reads v(xdut.sink) on the extracted channel at all 23 corners.

Cases of the second review
--------------------------

Both cases held for the plan. Neither part is built, so each rule stands in the reason of its row in signoff/pending, which names them case 1 and case 2.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 22 22

   * - #
     - Case
     - Severity
     - Failing case
     - Rule
     - Covered by
   * - 1
     - Amplitude not held for the pulse
     - major
     - A pulse starts at code 63 and the core writes 31 during the interphase. A sequencer that gates its live input then delivers 80.64 nC and 39.68 nC, and about 55 mV stays on 240 nF after 1 ms of shorting. Every bench holds the code constant, so no row sees it.
     - The sequencer captures the code when it accepts start and uses that value in both phases. Its Icarus test changes the input in every state.
     - The Icarus bench tests/rtl/amplitude_tb.v changes the amplitude input 1 ns after every rising edge in every state of six pulses, and writes 31 into the interphase of a pulse started at 63. Both phases carry the captured value. The planted fault sequencer_live_code feeds the live input to the code, and tests/test_rtl.py requires the bench to fail on it.
   * - 2
     - Residual rows pass without shorting
     - major
     - From a discharged load, 1 % mismatch leaves 3.4 mV on 240 nF and 4.1 mV on 100 nF, both under the 5 mV limit, so a dead top switch or a one-clock shorting window passes. Over many pulses the error builds up.
     - The residual bench also starts shorting from a load preset to 100 mV and expects about a third to remain after 1 ms, as the load's RC of 0.89 ms (3.7 kOhm, 240 nF) predicts.
     - The residual bench (benches/residual.sp) runs one pulse into each load, the 1 ms shorting window and 50 us with every switch open. In the CI run at 458244b the stretch rows read at most 0.210 mV (residual_3k7, sf_cold_high) and 0.106 mV (residual_10k, fs_cold_split). The preset scenario moved to the recovery bench (benches/recovery.sp), as finding 14 asks. The 3.7 kOhm load is connected at 110 us with its capacitor at 100 mV, a pulse at amplitude 0 leads to the 1 ms shorting window, and the own row preset_left holds the voltage left 50 us after it between 30 mV and 37 mV at tt and the four extreme corners of ``make mc``. A dead top switch would leave 100 mV and a one-clock window about 100 mV. The ``signoff run`` at 1b1a8db reads 33.18 mV (ff_cold_high) to 33.69 mV (ss_hot_low), and tests/test_recovery.py compares the tt figure on the schematic, 33.420 mV, with 33.423 mV from the load's RC with both top switches (0.9125 ms).

Review of the bridge, sequencer and rule-check sections
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 22 22

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 9
     - The level shifter's worst corner was the kit's easiest
     - major
     - In the kit's sections fs is the slow nfet with the fast pfet, so a shifter sized to a ratio of 3 at sf_cold_split has about 1.7 at fs with the same rails.
     - The locked limits gain fs_cold_split (fs, -40 C, vdd18 1.62 V, vdd5 5.5 V). The ratio budget is 3 there and above 2 with vdd18 100 mV lower.
     - The sink DAC's rows (DNL, DAC model) and the sizing study run at all 23 corners, fs_cold_split among them. The output stage part of ``make sizing`` prints the shifter's pull-down to pull-up ratio at all 23 corners and with vdd18 100 mV lower. Its lowest values are 6.63 and 5.30, both at fs_cold_split, and the rendered shifter still flips there down to vdd18 = 1.05 V. The bridge bench (benches/bridge.sp, rows bridge_on_cathodic to bridge_on_skew) runs the extracted hbridge with its four shifters at all 23 corners, and every shifter flips at fs_cold_split with on-delays of 2.95 ns and 2.97 ns in the ``signoff run`` at 7ab9ea6.
   * - 10
     - The guard-ring rule would fail on the clean layout
     - major
     - The replica unit xrb and the leg xln have their gates on the bias net but sit outside the array's ring.
     - The rule requires the ring around each instance of the mirror_array cell, and the shield figure leaves named gate hook-ups out.
     - The sink DAC's layout has the parts that the rule reads. The array is an instance of mirror_array with its own closed tap ring, the bias net runs in bias_route from the array's spine to the iref pin, and the short joins to the gates of xrb and xln and to the drain of xcref are the cells bias_hookup_gates and bias_hookup_xcref. The layout rule check (gimstimlib/checks/layout_rules.py, run by signoff as the command bench layout_rules) reads 0 unringed arrays and 98.96 % shielded on the clean sink_dac, and the faults guard_ring_removed and bias_shield_removed fail its rows guard_ring and bias_shield. A second command bench, layout_rules_channel, reads the whole bias route that the channel carries, 87.1 um of it in the channel's top cell: 0 unringed arrays and 99.51 % shielded in the ``signoff run`` at aef52af. Its tests include a two-array case with either ring missing.
   * - 11
     - A reset in mid-pulse left unbalanced charge on the electrodes
     - major
     - A reset at the end of a full-scale cathodic phase leaves 0.336 V on 240 nF, and four later pulses to get under 5 mV.
     - Reset clears the code and every enable at once, and after the release the sequencer runs a gap, a full shorting window and a gap before idle.
     - The Icarus bench tests/rtl/reset_tb.v asserts the reset in the first, a middle and the last period of every state of a pulse and of the recovery. The enables and the code are zero 1 ns after each assertion, and after each release shorting starts on the third rising edge, lasts the reset window of 5000 periods and is followed by one gap before idle. The recovery bench resets the extracted channel at the end of a full cathodic phase, see finding 15.
   * - 12
     - The skew budget bounded on-delay less off-delay
     - minor
     - The code falls on the same edge as the enables, so the bridge's off-delay does not end the phase.
     - The budget is the difference of the two paths' on-delays, at most 20 ns.
     - The output stage part of ``make sizing`` prints both paths' on-delays on the hbridge schematic at all 23 corners. They differ by at most 0.02 ns (tt_cold_low). The bridge bench holds the difference of the two paths' on-delays, measured to the electrode current, to 20 ns in the row bridge_on_skew on the extracted hbridge at all 23 corners. In the ``signoff run`` at 7ab9ea6 it reads -0.047 ns to +0.040 ns.
   * - 13
     - The CI budget left out the fault runs
     - minor
     - msb_short_unit and level_shifter_lag re-simulate a row at every corner.
     - The budget counts them, and each closing note gives the CI time on 2 cores.
     - The CI time on 2 cores is measured by .ci/run, which prints it.

Review of the channel assembly and the channel benches
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 22 22

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 14
     - The CI budget gave the long channel benches half the CPU time they need
     - major
     - At about 8.5 s of CPU per simulated ms, a charge deck through each load's full sequence, a residual bench with its preset and reset cases and a quiescent deck through its shorting window add up to 49 min on 2 cores before any build.
     - The charge deck stops 5 us after each load's anodic phase, the quiescent deck after the first pulse's anodic phase, and the preset and reset cases move to a recovery bench at five corners.
     - The quiescent and charge decks stop at 546 us, 5.5 us after the anodic enables fall, and every channel bench prints its CPU time as cpu_s. The compliance bench is one DC sweep of 85 to 105 points. The charge bench runs only the 3.7 kOhm load, so the 40 mismatch samples cost one pulse each. The residual bench's 10 kOhm analysis measures that load's charges for the own rows mismatch_10k and charge_crosscheck_10k, so CI simulates the 10 kOhm pulse once at each corner. The residual bench simulates 1.595 ms for each load and took 34 s to 43 s of CPU per corner in the CI run at 458244b on 2 cores, above the plan's 30 s. The recovery bench took 23 s, 46 s and 51 s for its three scenarios at tt there. The CI run at 458244b took 2,440 s on 2 cores with the recovery rows at tt only, and the one at 032d931 took 2,489 s with them at five corners, where the recovery bench took 118 s to 151 s of CPU per corner.
   * - 15
     - One shorting window after a reset leaves 11 to 36 times the residual limit
     - minor
     - A reset at the end of a full cathodic phase leaves 0.336 V on 240 nF, and 1 ms of shorting leaves 114 mV. Code 38 into 10 kOhm leaves 180 mV.
     - After a reset and at power-up the sequencer shorts for 5000 clock periods, which takes 0.486 V below 5 mV.
     - rtl/sequencer.v runs a reset window of RESET_SHORTING (5000) periods after the synchronised release of rst_n, and so at power-up, and refuses at elaboration a duration of 0 or above 65,536 periods. tests/rtl/reset_tb.v measures the window after a reset in every state and during the window itself: 5000 periods each time, with every start pulse inside it ignored, and 7 periods with the parameter at 7. tests/test_rtl.py elaborates each duration at 0 and 65,537 (refused) and at 1 and 65,536 (accepted) with Icarus and Verilator. The recovery bench resets the extracted channel at the end of a full cathodic phase. In the ``signoff run`` at 1b1a8db the reset leaves 336.4 mV to 336.5 mV (code 63, 3.7 kOhm) and 486.5 mV to 486.8 mV (code 38, 10 kOhm), and the own row reset_left reads 1.35 mV to 3.48 mV after the window (ss_hot_low, 10 kOhm, the largest) at tt and the four extreme corners, against 5 mV. tests/test_recovery.py compares the tt figures on the schematic, 1.4024 mV and 3.4298 mV, with 1.4035 mV and 3.4480 mV from the loads' RC.
   * - 16
     - The cascodes' impact-ionisation current lifts the full-scale current when the sink node tops out near 4 V
     - major
     - At sf, -40 C, vdd5 5.5 V the sink node reaches 4.02 V and the current rises by 0.88 % against the 1 % row, while the spread from 0.8 V to 2.5 V is 0.15 %.
     - The bottom switches' output inverters run from a gate rail vgate, 0.95 V to 1.44 V below vdd5 over the corners, made in hbridge from a diode-connected pfet, a chain of three long nfets on vdd18 (141 nA to 563 nA), and a 1,760 um2 MOS capacitor under three 30 um by 26 um MIM capacitors, 9.8 pF in all at ff_hot_high. The bottom switch grew from 40 um to 60 um to keep its drop. gimstimlib/sizing/gate_rail.py sizes the rail and prints it at every corner.
     - The compliance bench on the extracted stim_channel at all 23 corners and the own row sink_top (at most 3.5 V). Before the rail, in the ``signoff run`` at 7ab9ea6, fs_droop was at most 0.904 % (sf_cold_split, sink node up to 4.03 V) and the charge mismatch at most 0.188 % (``signoff run`` at 6b24cf5). With the rail, in the ``signoff run`` at d0321a8 on the extracted channel, the sink node tops out at 3.093 V (ff_hot_high), fs_droop is at most 0.214 % and droop_25_pct at most 0.183 % (both fs_hot_high), the charge mismatch at most 0.0020 % (fs_hot_low) and 0.00004 % to 0.0014 % over the 40 mismatch samples, the bridge drop at most 40.67 mV (ss_hot_high) and the quiescent current at most 13.35 uA (ff_cold_high, 0.56 uA more than before for the rail's bias). The fault gate_rail_shorted shorts vgate to vdd5 in the layout and the schematic, and must fail sink_top, which read 4.08 V at ff_hot_high with it in a copy of the tree.

Review of the design steps
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 22 22

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 21
     - With the gate rail, the sink top is highest at ff hot, not ff cold
     - minor
     - A 1/4 um pfet diode at 300 nA drops 1.233 V at ff, -40 C and 1.073 V at ff, 85 C. With 504 uA, vdd5 at 5.5 V and a 60 um bottom switch the sink tops out at 2.94 V and 3.14 V, so a rail sized to 3.1 V at ff_cold_high puts ff_hot_high near 3.3 V.
     - The rail is sized against ff_hot_high for the sink top and ss_hot_low for the drop. The bias chain's current follows vdd18 and the process, which deepens the drop at ff and eases it at ss.
     - The rail table of ``python -m gimstimlib.sizing --part rail`` (sink top 3.091 V at ff_hot_high on the schematic, 2.845 V at ff_cold_high) and the compliance bench's sink_top_v on the extracted channel, 3.093 V at ff_hot_high in the ``signoff run`` at d0321a8, against the own row sink_top at 3.5 V.
   * - 22
     - The symbol's testbench could not fail for a reversed code bus or swapped electrodes
     - minor
     - Code 63 is 111111 in either bit order, and swapping e1 and e2 keeps the charge's magnitude, so "80.64 nC within 1 %" passes both.
     - The testbench views/tb_stim_channel.sch runs codes 1 and 32 (1.28 nC and 40.96 nC per cathodic phase) and checks the current's direction at e1.
     - tests/test_views_symbol.py netlists the testbench with xschem in batch mode and runs it on the channel's schematic at tt: 1.2826 nC and 41.0453 nC (+0.20 % and +0.21 %), with the current from e2 through the load into e1. A copy of the symbol with code0 and code5 exchanged reads 41.05 nC at code 1 and 1.28 nC at code 32, one with e1 and e2 exchanged reads -1.28 nC and -41.05 nC, and both fail the charge check and the pin-order test. Exchanging two pins' names alone changes no net, so only the pin-order test catches it.

Findings of the channel benches
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 22 22

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 17
     - A step on vdd5 reached the mirror through vcasc
     - major
     - Found by the supply bench, not by a review. A 100 mV step on vdd5 with 100 ns edges moved the electrode current by 0.78 LSB at tt and 0.99 LSB at ff_cold_low, against the 0.5 LSB row, where the plan estimated 0.05 LSB from the sink node's capacitance. The sink node lifted vcasc by 14 mV through the cascodes' overlap capacitance, the cascodes' sources and the mirror drains followed, and the mirror gate moved by 1.3 mV, which at about 5.9 mS of mirror transconductance (hand figure) is about 7 uA. The node voltages come from a probe of a copy of the tt run.
     - sink_dac holds vcasc with a 4.7 pF MOS capacitor (nfet_g5v0d10v5, 70 um by 8 um, 3 fingers) right of the mirror array, inside the cell's outline. Ideal capacitors of 2 pF, 4 pF and 6 pF were tried first in copies of the runs at four corners, outside signoff. 4 pF left 0.22 LSB at the cold corners.
     - The supply bench at all 23 corners, see row 1. At tt vcasc now rises 2 mV and the mirror gate 0.2 mV under the 100 ns step (probed in a copy of the tt run), and the step reads 0.149 LSB. With the bottom switches' gate rail (row 16) the sink node stays behind the closed bottom switch, and the 100 ns steps read at most 0.070 LSB (ff_cold_high) in the ``signoff run`` at aef52af. Three more ways to lower the bias's impedance against vdd5 were tried as ideal elements on the schematic at tt, ff_cold_high, ff_hot_low and fs_cold_high (``signoff sim --schematic``, before the quiet rail). A second 4.7 pF on vcasc cut the 100 ns steps by 26 % to 39 % (0.065 to 0.040 LSB at ff_cold_high) and the fast ones by 7 %. 2 pF from the p-channel leg's gate to vdd5 cut the 100 ns steps by 4 % to 27 %. 10 pF on the mirror gate cut them by 10 % to 30 % and raised the vdd18 steps by 8 % to 9 %. None was drawn, because the steps already meet the 0.1 LSB target of step_dev_lsb.

Findings on the datasheet
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 22 22

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 23
     - Supply order unstated
     - major
     - vdd5 up without vdd18 lifts vcasc to vdd5 and puts most of it across xsref and xrs.
     - The datasheet requires vdd18 first, with a 60 us lead.
     - tests/test_datasheet.py checks the text. No bench powers up.
