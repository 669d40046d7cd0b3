Quiescent current of the channel, idle and one full-scale pulse
.include $ROOT/benches/channel.sp
.include $ROOT/benches/loads.sp

* Quiet supplies
vquiet5 disturb5 0 0
vquiet18 disturb18 0 0

* Sequencer stimulus at full scale
.param amplitude = 63
* No reset within the run
.param reset_at = 1
.include $ROOT/benches/sequencer.sp
.model sequencer d_cosim simulation="$ROOT/build/dcosim/sequencer.so"

* Load of the pulse bench
xload load e2 load_3k7

.csparam logic_half = {vdd / 2}

* Integrate with Gear's method, as the pulse bench does
.option method=gear

.control
* Run to 5 us past the anodic phase, which ends near 540.5 us. Shorting
* draws no current from the channel's pins and is left out.
save all @iref[current]
tran 0.5u 546u

* State changes from the enables at the channel's pins. Idle begins one
* 20 ns gap after the power-up shorting enables fall, so its window starts
* 4.98 us into idle.
meas tran idle_start when v(top_e1)=$&logic_half fall=1
meas tran cathodic_start when v(bot_e1)=$&logic_half rise=1
meas tran interphase_start when v(bot_e1)=$&logic_half fall=1
meas tran anodic_start when v(bot_e2)=$&logic_half rise=1
meas tran anodic_end when v(bot_e2)=$&logic_half fall=1

* Windows from 5 us after each state change to the next
let idle_from = idle_start + 5u
let cathodic_from = cathodic_start + 5u
let interphase_from = interphase_start + 5u
let anodic_from = anodic_start + 5u

* Stop on an empty window. An average from a later time to an earlier one
* reads zero without an error, so a missing or misplaced state change
* would otherwise pass.
if not (idle_from < cathodic_start & cathodic_from < interphase_start & interphase_from < anodic_start & anodic_from < anodic_end)
  echo Error: the enables give an empty quiescent window
  quit 1
end

* Branch currents into the channel. The meter reads the electrode current
* with opposite signs in the two phases, so its magnitude is taken off the
* vdd5 pin that supplies it.
let vdd5_current = -i(vsupply5) - abs(i(vmeter))
let vdd18_current = -i(vsupply18)
let reference_current = @iref[current]

* Average each branch over each window
meas tran idle_vdd5 avg vdd5_current from=$&idle_from to=$&cathodic_start
meas tran idle_vdd18 avg vdd18_current from=$&idle_from to=$&cathodic_start
meas tran idle_ref avg reference_current from=$&idle_from to=$&cathodic_start
meas tran cathodic_vdd5 avg vdd5_current from=$&cathodic_from to=$&interphase_start
meas tran cathodic_vdd18 avg vdd18_current from=$&cathodic_from to=$&interphase_start
meas tran cathodic_ref avg reference_current from=$&cathodic_from to=$&interphase_start
meas tran interphase_vdd5 avg vdd5_current from=$&interphase_from to=$&anodic_start
meas tran interphase_vdd18 avg vdd18_current from=$&interphase_from to=$&anodic_start
meas tran interphase_ref avg reference_current from=$&interphase_from to=$&anodic_start
meas tran anodic_vdd5 avg vdd5_current from=$&anodic_from to=$&anodic_end
meas tran anodic_vdd18 avg vdd18_current from=$&anodic_from to=$&anodic_end
meas tran anodic_ref avg reference_current from=$&anodic_from to=$&anodic_end

* Electrode current in both phases, to show that the pulse ran
let electrode_current = abs(i(vmeter))
meas tran cathodic_electrode avg electrode_current from=$&cathodic_from to=$&interphase_start
meas tran anodic_electrode avg electrode_current from=$&anodic_from to=$&anodic_end

* Window totals in uA
let iq_idle_ua = (idle_vdd5 + idle_vdd18 + idle_ref) * 1e6
let iq_cathodic_ua = (cathodic_vdd5 + cathodic_vdd18 + cathodic_ref) * 1e6
let iq_interphase_ua = (interphase_vdd5 + interphase_vdd18 + interphase_ref) * 1e6
let iq_anodic_ua = (anodic_vdd5 + anodic_vdd18 + anodic_ref) * 1e6

* Keep the largest window with its branches
let iq_ua = iq_idle_ua
let iq_vdd5_ua = idle_vdd5 * 1e6
let iq_vdd18_ua = idle_vdd18 * 1e6
let iq_ref_ua = idle_ref * 1e6
if iq_cathodic_ua > iq_ua
  let iq_ua = iq_cathodic_ua
  let iq_vdd5_ua = cathodic_vdd5 * 1e6
  let iq_vdd18_ua = cathodic_vdd18 * 1e6
  let iq_ref_ua = cathodic_ref * 1e6
end
if iq_interphase_ua > iq_ua
  let iq_ua = iq_interphase_ua
  let iq_vdd5_ua = interphase_vdd5 * 1e6
  let iq_vdd18_ua = interphase_vdd18 * 1e6
  let iq_ref_ua = interphase_ref * 1e6
end
if iq_anodic_ua > iq_ua
  let iq_ua = iq_anodic_ua
  let iq_vdd5_ua = anodic_vdd5 * 1e6
  let iq_vdd18_ua = anodic_vdd18 * 1e6
  let iq_ref_ua = anodic_ref * 1e6
end
print iq_ua iq_vdd5_ua iq_vdd18_ua iq_ref_ua iq_idle_ua iq_cathodic_ua iq_interphase_ua iq_anodic_ua

* Report the CPU time of this ngspice process. ngspice substitutes $name
* even inside quotes, and the sign-off tool cuts a line at " $ " as at a
* comment, so the awk fields are written as "($ 14+$ 15)".
echo cpu_s = `awk '{"getconf CLK_TCK"|getline t; print ($ 14+$ 15)/t}' /proc/$$/stat`
.endc
.end
