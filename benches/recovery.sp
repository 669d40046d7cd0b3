Recovery of the channel: shorting from a preset load, and the reset shorting window
.include $ROOT/benches/channel.sp
.include $ROOT/benches/loads.sp

* Quiet supplies
vquiet5 disturb5 0 0
vquiet18 disturb18 0 0

* Scenario of the run:
*   0  preset: the 3.7 kOhm load's capacitor starts at 100 mV and a pulse at
*      amplitude 0 leads to the 1 ms shorting window with no charge delivered
*   1  reset at the end of a full cathodic phase, code 63 into 3.7 kOhm
*   2  the same reset at code 38 into 10 kOhm
.param scenario = 0
.param use_10k = {scenario > 1.5 ? 1 : 0}
.param amplitude = {scenario < 0.5 ? 0 : (scenario < 1.5 ? 63 : 38)}

* The cathodic phase ends near 280.5 us, so rst_n falls 0.2 us before it
.param reset_at = {scenario < 0.5 ? 1 : 280.3u}

* Loads as in the residual bench, the one not in use behind 1 TOhm
rselect_3k7 load in_3k7 {use_10k > 0.5 ? 1e12 : 1e-3}
rselect_10k load in_10k {use_10k > 0.5 ? 1e-3 : 1e12}
xload_10k in_10k e2 load_10k

* In the preset scenario the 3.7 kOhm load is connected only at 110 us, after
* the power-up shorting window, which would otherwise discharge it first. Its
* capacitor starts at 100 mV with the e1 side low.
.param connected = {scenario < 0.5 ? 0 : 1}
sconnect in_3k7 in_3k7_connected connect 0 connect_switch
vconnect connect 0 pwl(0 {connected} 110u {connected} 110.01u 1)
.model connect_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
xload_3k7 in_3k7_connected e2 load_3k7
.param preset = {scenario < 0.5 ? 0.1 : 0}
.ic v(e1)={vdd5} v(e2)={vdd5} v(in_3k7_connected)={vdd5 - preset} v(xload_3k7.mid)={vdd5 - preset}

* Sequencer stimulus
.include $ROOT/benches/sequencer.sp
.model sequencer d_cosim simulation="$ROOT/build/dcosim/sequencer.so"

.csparam logic_half = {vdd / 2}
.csparam scenario = {scenario}
.csparam reset_time = {reset_at}

* Integrate with Gear's method, as the pulse bench does
.option method=gear

.control
* The shorting window ends near 1541.5 us after the preset pulse, and the
* reset shorting window near 5285.5 us. Each run ends 53.5 us later.
if scenario = 0
  let run_end = 1595u
else
  let run_end = 5339u
end
tran 0.5u $&run_end

* Electrode voltage, and the last shorting window from the top_e2 enable
let electrode_voltage = v(e1) - v(e2)
meas tran window_start when v(top_e2)=$&logic_half rise=last
meas tran window_end when v(top_e2)=$&logic_half fall=last
let left_at = window_end + 50u
if not (window_end > 1000u & left_at < run_end)
  echo Error: the enables give no shorting window that ends inside the run
  quit 1
end
meas tran left_voltage find electrode_voltage at=$&left_at
let window_us = (window_end - window_start) * 1e6

* Voltage at the start of the case and what is left 50 us after the window
if scenario = 0
  meas tran start_voltage find electrode_voltage at=115u
  let preset_start_mv = abs(start_voltage) * 1000
  let preset_left_mv = abs(left_voltage) * 1000
  print preset_start_mv preset_left_mv window_us
else
  let start_at = reset_time + 1u
  meas tran start_voltage find electrode_voltage at=$&start_at
  let reset_start_mv = abs(start_voltage) * 1000
  let reset_left_mv = abs(left_voltage) * 1000
  print reset_start_mv reset_left_mv window_us
end

* Report the CPU time of this ngspice process. ngspice substitutes $name
* even inside quotes, and the sign-off tool cuts a line at " $ " as at a
* comment, so the awk fields are written as "($ 14+$ 15)".
echo cpu_s = `awk '{"getconf CLK_TCK"|getline t; print ($ 14+$ 15)/t}' /proc/$$/stat`
.endc
.end
