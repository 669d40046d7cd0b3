Charge balance of the channel, one biphasic pulse from the sequencer
.include $ROOT/benches/channel.sp
.include $ROOT/benches/loads.sp

* Quiet supplies
vquiet5 disturb5 0 0
vquiet18 disturb18 0 0

* Full scale into 3.7 kOhm and 240 nF. The residual bench measures the
* charges of code 32 into the 10 kOhm load in its own run of that pulse.
.param amplitude = 63
xload_3k7 load e2 load_3k7

* No reset within the run
.param reset_at = 1

* Start with the load discharged. With every switch open the operating
* point leaves both electrodes floating, and the load's capacitor then
* starts at whatever leakage sets, a few mV on the extracted channel.
.ic v(e1)={vdd5} v(e2)={vdd5}

* Sequencer stimulus
.include $ROOT/benches/sequencer.sp
.model sequencer d_cosim simulation="$ROOT/build/dcosim/sequencer.so"

.csparam logic_half = {vdd / 2}

* Integrate with Gear's method, as the pulse bench does
.option method=gear

.control
* Run to 5 us past the anodic phase, which ends near 540.5 us. The
* shorting window belongs to the residual bench.
tran 0.5u 546u

* Phase edges from the enables at the channel's pins
meas tran cathodic_start when v(bot_e1)=$&logic_half rise=1
meas tran cathodic_end when v(bot_e1)=$&logic_half fall=1
meas tran anodic_start when v(bot_e2)=$&logic_half rise=1
meas tran anodic_end when v(bot_e2)=$&logic_half fall=1

* Charge windows. Each takes its phase with both edges: the cathodic one
* from 1 us before its start to the middle of the interphase, the anodic
* one from there to the end of the run.
let cathodic_from = cathodic_start - 1u
let middle = (cathodic_end + anodic_start) / 2
let run_end = 546u
if not (cathodic_from > 0 & middle > cathodic_end & anodic_end < run_end)
  echo Error: the enables give no complete pulse
  quit 1
end

* Electrode current, positive in the cathodic direction from e2 through
* the load to e1, and the load capacitor's voltage
let electrode = -i(vmeter)
let capacitor = v(xload_3k7.mid) - v(e2)

* Charge of each phase
meas tran cathodic_charge integ electrode from=$&cathodic_from to=$&middle
meas tran anodic_charge integ electrode from=$&middle to=$&run_end

* Plateau current from 5 us after each phase starts to 5 us before it ends
let cathodic_plateau_from = cathodic_start + 5u
let cathodic_plateau_to = cathodic_end - 5u
let anodic_plateau_from = anodic_start + 5u
let anodic_plateau_to = anodic_end - 5u
meas tran cathodic_plateau avg electrode from=$&cathodic_plateau_from to=$&cathodic_plateau_to
meas tran anodic_plateau avg electrode from=$&anodic_plateau_from to=$&anodic_plateau_to

* Capacitor voltage where each phase ends
meas tran cathodic_capacitor find capacitor at=$&cathodic_end
meas tran anodic_capacitor find capacitor at=$&anodic_end

* Write the waveform for the charge cross-check, named after the load
set wr_singlescale
set wr_vecnames
let bottom_e1 = v(bot_e1)
let bottom_e2 = v(bot_e2)
wrdata charge_3k7.txt electrode capacitor bottom_e1 bottom_e2

* Figures in nC, %, V and uA; the anodic charge flows the other way
let q_cathodic_nc = cathodic_charge * 1e9
let q_anodic_nc = -anodic_charge * 1e9
let mismatch_pct = 100 * abs(q_cathodic_nc - q_anodic_nc) / ((q_cathodic_nc + q_anodic_nc) / 2)
let capacitor_cathodic_v = cathodic_capacitor
let capacitor_anodic_v = anodic_capacitor
let cathodic_ua = cathodic_plateau * 1e6
let anodic_ua = -anodic_plateau * 1e6
print q_cathodic_nc q_anodic_nc mismatch_pct capacitor_cathodic_v capacitor_anodic_v cathodic_ua anodic_ua

* Report the CPU time of this ngspice process. ngspice substitutes $name
* even inside quotes, and the sign-off tool cuts a line at " $ " as at a
* comment, so the awk fields are written as "($ 14+$ 15)".
echo cpu_s = `awk '{"getconf CLK_TCK"|getline t; print ($ 14+$ 15)/t}' /proc/$$/stat`
.endc
.end
