Behavioural model beside the extracted channel, code steps and one full-scale pulse
.include $ROOT/benches/channel.sp
.include $ROOT/benches/loads.sp

* Quiet supplies
vquiet5 disturb5 0 0
vquiet18 disturb18 0 0

* The Verilog-A model on the channel's own code and enable pins, with its
* own reference source, meter and load. signoff loads the compiled model
* from build/views/stim_channel.osdi through [spice] osdi.
* The model's switch resistances default to the bridge bench's, whose hbridge
* extraction holds the wiring's resistance. The channel that signoff runs here
* holds capacitance only, so the model takes that netlist's own switch drops
* at tt from the compliance run, 25.696 mV on the top path and 20.523 mV on
* the bottom path at 504.85 uA: without this the bridge's wiring (about 6 mV
* at tt) would read as a model error.
.model stim_channel_model stim_channel ron_top_e1=50.90 ron_top_e2=50.90 ron_bot_e1=40.65 ron_bot_e2=40.65
nmodel model_e1 model_e2 code5 code4 code3 code2 code1 code0 top_e1 top_e2 bot_e1 bot_e2
+ model_iref vdd5 vdd18 vss stim_channel_model
imodel_ref 0 model_iref 8u
vmodel_meter model_e1 model_load 0

* Both into 3.7 kOhm and 240 nF
xload_3k7 load e2 load_3k7
xmodel_load model_load model_e2 load_3k7

* Code steps on the cathodic path from 1 us to 17 us, codes 1, 31, 32 and
* 63 for 4 us each, then code 63. A code step leaves about 17 mV on the
* load's capacitor, the same for the model and the channel.
vin_code5 in_code5 0 pwl(0 0 9u 0 9.01u {vdd})
vin_code4 in_code4 0 pwl(0 0 5u 0 5.01u {vdd} 9u {vdd} 9.01u 0 13u 0 13.01u {vdd})
vin_code3 in_code3 0 pwl(0 0 5u 0 5.01u {vdd} 9u {vdd} 9.01u 0 13u 0 13.01u {vdd})
vin_code2 in_code2 0 pwl(0 0 5u 0 5.01u {vdd} 9u {vdd} 9.01u 0 13u 0 13.01u {vdd})
vin_code1 in_code1 0 pwl(0 0 5u 0 5.01u {vdd} 9u {vdd} 9.01u 0 13u 0 13.01u {vdd})
vin_code0 in_code0 0 pwl(0 0 1u 0 1.01u {vdd} 9u {vdd} 9.01u 0 13u 0 13.01u {vdd})

* Then the pulse at full scale: cathodic from 20 us to 180 us, anodic from
* 200 us to 360 us, each 160 us as from the sequencer
vin_bot_e1 in_bot_e1 0 pwl(0 0 1u 0 1.01u {vdd} 17u {vdd} 17.01u 0 20u 0 20.01u {vdd} 180u {vdd} 180.01u 0)
vin_top_e2 in_top_e2 0 pwl(0 0 1u 0 1.01u {vdd} 17u {vdd} 17.01u 0 20u 0 20.01u {vdd} 180u {vdd} 180.01u 0)
vin_top_e1 in_top_e1 0 pwl(0 0 200u 0 200.01u {vdd} 360u {vdd} 360.01u 0)
vin_bot_e2 in_bot_e2 0 pwl(0 0 200u 0 200.01u {vdd} 360u {vdd} 360.01u 0)

* Start with both loads discharged, as the charge bench does
.ic v(e1)={vdd5} v(e2)={vdd5} v(model_e1)={vdd5} v(model_e2)={vdd5}

* Integrate with Gear's method, as the charge bench does
.option method=gear

.control
* Run to 5 us past the anodic phase
tran 0.5u 365u

* Electrode currents, positive in the cathodic direction from e2 through
* the load to e1
let electrode = -i(vmeter)
let model_electrode = -i(vmodel_meter)

* Current of each code over the last microsecond of its step
meas tran code1 avg electrode from=4u to=5u
meas tran code31 avg electrode from=8u to=9u
meas tran code32 avg electrode from=12u to=13u
meas tran code63 avg electrode from=16u to=17u
meas tran model_code1 avg model_electrode from=4u to=5u
meas tran model_code31 avg model_electrode from=8u to=9u
meas tran model_code32 avg model_electrode from=12u to=13u
meas tran model_code63 avg model_electrode from=16u to=17u

* Charge of each phase, from 1 us before its start to the middle of the
* interphase and from there to the end of the run
meas tran cathodic_charge integ electrode from=19u to=190u
meas tran anodic_charge integ electrode from=190u to=365u
meas tran model_cathodic_charge integ model_electrode from=19u to=190u
meas tran model_anodic_charge integ model_electrode from=190u to=365u

* Electrode voltages where each phase's enables start to fall
meas tran cathodic_e1 find v(e1) at=180u
meas tran cathodic_e2 find v(e2) at=180u
meas tran anodic_e1 find v(e1) at=360u
meas tran anodic_e2 find v(e2) at=360u
meas tran model_cathodic_e1 find v(model_e1) at=180u
meas tran model_cathodic_e2 find v(model_e2) at=180u
meas tran model_anodic_e1 find v(model_e1) at=360u
meas tran model_anodic_e2 find v(model_e2) at=360u

* Figures in uA, nC and V; the anodic charge flows the other way
let code1_ua = code1 * 1e6
let code31_ua = code31 * 1e6
let code32_ua = code32 * 1e6
let code63_ua = code63 * 1e6
let model_code1_ua = model_code1 * 1e6
let model_code31_ua = model_code31 * 1e6
let model_code32_ua = model_code32 * 1e6
let model_code63_ua = model_code63 * 1e6
let q_cathodic_nc = cathodic_charge * 1e9
let q_anodic_nc = -anodic_charge * 1e9
let model_q_cathodic_nc = model_cathodic_charge * 1e9
let model_q_anodic_nc = -model_anodic_charge * 1e9
print code1_ua code31_ua code32_ua code63_ua model_code1_ua model_code31_ua model_code32_ua model_code63_ua
print q_cathodic_nc q_anodic_nc model_q_cathodic_nc model_q_anodic_nc
print cathodic_e1 cathodic_e2 anodic_e1 anodic_e2
print model_cathodic_e1 model_cathodic_e2 model_anodic_e1 model_anodic_e2

* Largest differences of the model from the channel, currents in LSBs of
* 8 uA and charges in % of the channel's
let current_diffs = vector(4)
let current_diffs[0] = abs(model_code1 - code1) / 8u
let current_diffs[1] = abs(model_code31 - code31) / 8u
let current_diffs[2] = abs(model_code32 - code32) / 8u
let current_diffs[3] = abs(model_code63 - code63) / 8u
let charge_diffs = vector(2)
let charge_diffs[0] = 100 * abs(model_q_cathodic_nc - q_cathodic_nc) / q_cathodic_nc
let charge_diffs[1] = 100 * abs(model_q_anodic_nc - q_anodic_nc) / q_anodic_nc
let voltage_diffs = vector(4)
let voltage_diffs[0] = 1000 * abs(model_cathodic_e1 - cathodic_e1)
let voltage_diffs[1] = 1000 * abs(model_cathodic_e2 - cathodic_e2)
let voltage_diffs[2] = 1000 * abs(model_anodic_e1 - anodic_e1)
let voltage_diffs[3] = 1000 * abs(model_anodic_e2 - anodic_e2)
let current_diff_lsb = vecmax(current_diffs)
let charge_diff_pct = vecmax(charge_diffs)
let end_voltage_diff_mv = vecmax(voltage_diffs)
print current_diff_lsb charge_diff_pct end_voltage_diff_mv

* Report the CPU time of this ngspice process. ngspice substitutes $name
* even inside quotes, and the sign-off tool cuts a line at " $ " as at a
* comment, so the awk fields are written as "($ 14+$ 15)".
echo cpu_s = `awk '{"getconf CLK_TCK"|getline t; print ($ 14+$ 15)/t}' /proc/$$/stat`
.endc
.end
