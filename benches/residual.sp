Residual voltage of the channel after shorting, one pulse into each load
.include $ROOT/benches/channel.sp
.include $ROOT/benches/loads.sp

* Quiet supplies
vquiet5 disturb5 0 0
vquiet18 disturb18 0 0

* Load of each analysis. The first is full scale into 3.7 kOhm and 240 nF,
* the second, after alterparam, code 32 into 10 kOhm, 100 nF and 10 MOhm,
* whose charges this bench measures in place of the charge bench.
* Both loads hang from node load, the one not in use behind 1 TOhm. A
* netlist .if would choose one, but in ngspice 45 it stopped the kit's model
* parameters from resolving.
.param use_10k = 0
.param amplitude = {63 - 31 * use_10k}
rselect_3k7 load in_3k7 {use_10k > 0.5 ? 1e12 : 1e-3}
rselect_10k load in_10k {use_10k > 0.5 ? 1e-3 : 1e12}
xload_3k7 in_3k7 e2 load_3k7
xload_10k in_10k e2 load_10k

* Start with the load discharged
.ic v(e1)={vdd5} v(e2)={vdd5}

* Sequencer stimulus, no reset within the run
.param reset_at = 1
.include $ROOT/benches/sequencer.sp
.model sequencer d_cosim simulation="$ROOT/build/dcosim/sequencer.so"

.csparam logic_half = {vdd / 2}

* Integrate with Gear's method, as the pulse bench does
.option method=gear

.control
* The pulse starts near 120.5 us and the shorting window ends near
* 1541.5 us, after which every switch is open. The run ends 53.5 us later.
* The 3.7 kOhm analysis prints its load's current at 200 us, in the
* cathodic phase, and the 10 kOhm one its plateau currents, to show which
* load and code each ran.
let run_end = 1595u

* 3.7 kOhm load
tran 0.5u 1595u
meas tran shorting_end when v(top_e2)=$&logic_half fall=last
let residual_at = shorting_end + 50u
if not (shorting_end > 1000u & residual_at < run_end)
  echo Error: the enables give no shorting window that ends inside the run
  quit 1
end
let electrode_voltage = v(e1) - v(e2)
let electrode = -i(vmeter)
meas tran residual_3k7 find electrode_voltage at=$&residual_at
let residual_3k7_mv = abs(residual_3k7) * 1000
let shorting_end_3k7_us = shorting_end * 1e6
meas tran cathodic_3k7 find electrode at=200u
let cathodic_3k7_ua = cathodic_3k7 * 1e6
print residual_3k7_mv shorting_end_3k7_us cathodic_3k7_ua

* 10 kOhm load
alterparam use_10k = 1
reset
tran 0.5u 1595u
meas tran shorting_end when v(top_e2)=$&logic_half fall=last
let residual_at = shorting_end + 50u
if not (shorting_end > 1000u & residual_at < run_end)
  echo Error: the enables give no shorting window that ends inside the run
  quit 1
end
let electrode_voltage = v(e1) - v(e2)
let electrode = -i(vmeter)
meas tran residual_10k find electrode_voltage at=$&residual_at
let residual_10k_mv = abs(residual_10k) * 1000
let shorting_end_10k_us = shorting_end * 1e6
print residual_10k_mv shorting_end_10k_us

* Charge of each phase into the 10 kOhm load, which the charge bench leaves
* to this analysis: windows as in the charge bench, the cathodic one from
* 1 us before its start to the middle of the interphase, the anodic one from
* there to 5.5 us after its end
meas tran cathodic_start when v(bot_e1)=$&logic_half rise=1
meas tran cathodic_end when v(bot_e1)=$&logic_half fall=1
meas tran anodic_start when v(bot_e2)=$&logic_half rise=1
meas tran anodic_end when v(bot_e2)=$&logic_half fall=1
let cathodic_from = cathodic_start - 1u
let middle = (cathodic_end + anodic_start) / 2
let anodic_to = anodic_end + 5.5u
if not (cathodic_from > 0 & middle > cathodic_end & anodic_to < shorting_end)
  echo Error: the enables give no complete pulse before the shorting window ends
  quit 1
end
let capacitor = v(xload_10k.mid) - v(e2)
meas tran cathodic_charge integ electrode from=$&cathodic_from to=$&middle
meas tran anodic_charge integ electrode from=$&middle to=$&anodic_to
let cathodic_plateau_from = cathodic_start + 5u
let cathodic_plateau_to = cathodic_end - 5u
let anodic_plateau_from = anodic_start + 5u
let anodic_plateau_to = anodic_end - 5u
meas tran cathodic_plateau avg electrode from=$&cathodic_plateau_from to=$&cathodic_plateau_to
meas tran anodic_plateau avg electrode from=$&anodic_plateau_from to=$&anodic_plateau_to
meas tran cathodic_capacitor find capacitor at=$&cathodic_end
meas tran anodic_capacitor find capacitor at=$&anodic_end

* Write the waveform for the charge cross-check
set wr_singlescale
set wr_vecnames
let bottom_e1 = v(bot_e1)
let bottom_e2 = v(bot_e2)
wrdata charge_10k.txt electrode capacitor bottom_e1 bottom_e2

* Figures in nC, %, V and uA; the anodic charge flows the other way
let q_cathodic_10k_nc = cathodic_charge * 1e9
let q_anodic_10k_nc = -anodic_charge * 1e9
let mismatch_10k_pct = 100 * abs(q_cathodic_10k_nc - q_anodic_10k_nc) / ((q_cathodic_10k_nc + q_anodic_10k_nc) / 2)
let capacitor_cathodic_10k_v = cathodic_capacitor
let capacitor_anodic_10k_v = anodic_capacitor
let cathodic_10k_ua = cathodic_plateau * 1e6
let anodic_10k_ua = -anodic_plateau * 1e6
print q_cathodic_10k_nc q_anodic_10k_nc mismatch_10k_pct capacitor_cathodic_10k_v capacitor_anodic_10k_v
print cathodic_10k_ua anodic_10k_ua

* Report the CPU time of this ngspice process. ngspice substitutes $name
* even inside quotes, and the sign-off tool cuts a line at " $ " as at a
* comment, so the awk fields are written as "($ 14+$ 15)".
echo cpu_s = `awk '{"getconf CLK_TCK"|getline t; print ($ 14+$ 15)/t}' /proc/$$/stat`
.endc
.end
