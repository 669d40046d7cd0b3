Sink DAC pulse from the phase sequencer under d_cosim

xdut sink iref code5 code4 code3 code2 code1 code0 vdd5 vdd18 vss sink_dac

* Supplies
vsupply5 vdd5 0 {vdd5}
vsupply18 vdd18 0 {vdd}
vground vss 0 0

* Sink held at 1.5 V, as in the DNL bench
vout sink 0 1.5

* Reference current from its own source
iref 0 iref 8u
.nodeset v(iref)=1.0

* Sequencer stimulus, full scale unless a run sets the amplitude
.param amplitude = 63
* No reset within the run
.param reset_at = 1
.include $ROOT/benches/sequencer.sp
.model sequencer d_cosim simulation="$ROOT/build/dcosim/sequencer.so"
.csparam amplitude_code = {amplitude}

* Drivers, two inverters per bit on their own copy of the logic rail. The
* enables on in_top_e1 to in_bot_e2 drive nothing here.
vdrivers vdrive 0 {vdd}
.include $ROOT/benches/driver.sp
xdrive_code5 in_code5 code5 vdrive vss driver
xdrive_code4 in_code4 code4 vdrive vss driver
xdrive_code3 in_code3 code3 vdrive vss driver
xdrive_code2 in_code2 code2 vdrive vss driver
xdrive_code1 in_code1 code1 vdrive vss driver
xdrive_code0 in_code0 code0 vdrive vss driver

* Integrate with Gear's method. Trapezoidal steps ring here: at tt the
* anodic plateau read 498.6 uA to 510.9 uA instead of a flat 504.8 uA.
.option method=gear

.control
tran 0.5u 550u 110u

* Sink current, its value in the middle of each phase and half of it
let sink_current = -i(vout)
meas tran cathodic_current find sink_current at=200u
meas tran anodic_current find sink_current at=460u
let half_cathodic = cathodic_current / 2
let half_anodic = anodic_current / 2

* Edges of both phases at half the current
meas tran cathodic_start when sink_current=$&half_cathodic rise=1 td=115u
meas tran cathodic_end when sink_current=$&half_cathodic fall=1 td=200u
meas tran anodic_start when sink_current=$&half_anodic rise=1 td=340u
meas tran anodic_end when sink_current=$&half_anodic fall=1 td=460u

* Charge of each phase, edges included
meas tran cathodic_charge integ sink_current from=115u to=340u
meas tran anodic_charge integ sink_current from=340u to=550u

* Figures in us, nC and uA
let cathodic_us = (cathodic_end - cathodic_start) * 1e6
let interphase_us = (anodic_start - cathodic_end) * 1e6
let anodic_us = (anodic_end - anodic_start) * 1e6
let q_cathodic_nc = cathodic_charge * 1e9
let q_anodic_nc = anodic_charge * 1e9
let cathodic_ua = cathodic_current * 1e6
let anodic_ua = anodic_current * 1e6
let amplitude = amplitude_code
print cathodic_us interphase_us anodic_us q_cathodic_nc q_anodic_nc cathodic_ua anodic_ua amplitude

* Report the CPU time of this ngspice process. ngspice substitutes $name
* even inside quotes, and the sign-off tool cuts a line at " $ " as at a
* comment, so the awk fields are written as "($ 14+$ 15)".
echo cpu_s = `awk '{"getconf CLK_TCK"|getline t; print ($ 14+$ 15)/t}' /proc/$$/stat`
.endc
.end
