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

* Amplitude of the pulse, full scale unless a run sets it
.param amplitude = 63
.csparam amplitude_code = {amplitude}

* Clock, start and amplitude for the sequencer. After power-up the
* sequencer shorts the electrodes for 1000 clock periods before it accepts
* start. The clock runs at 50 MHz until 30 us to pass that window in 20 us,
* which no figure reads, and at 1 MHz from then on.
aclock clock_select clk clock
vclock clock_select 0 pwl(0 0 30u 0 30.01u 1)
.model clock d_osc cntl_array=[0 1] freq_array=[50Meg 1Meg]
vstart start_level 0 pwl(0 0 40.2u 0 40.21u 1 41.2u 1 41.21u 0)
vreset reset_level 0 1
vamplitude5 amplitude_level5 0 {floor(amplitude / 32) - 2 * floor(amplitude / 64)}
vamplitude4 amplitude_level4 0 {floor(amplitude / 16) - 2 * floor(amplitude / 32)}
vamplitude3 amplitude_level3 0 {floor(amplitude / 8) - 2 * floor(amplitude / 16)}
vamplitude2 amplitude_level2 0 {floor(amplitude / 4) - 2 * floor(amplitude / 8)}
vamplitude1 amplitude_level1 0 {floor(amplitude / 2) - 2 * floor(amplitude / 4)}
vamplitude0 amplitude_level0 0 {amplitude - 2 * floor(amplitude / 2)}
ainputs [start_level reset_level amplitude_level5 amplitude_level4 amplitude_level3 amplitude_level2
+ amplitude_level1 amplitude_level0] [start rst_n amplitude5 amplitude4 amplitude3 amplitude2
+ amplitude1 amplitude0] input_bridge
.model input_bridge adc_bridge in_low=0.5 in_high=0.5

* Sequencer. d_cosim lists a vector port most significant bit first.
asequencer [clk rst_n start amplitude5 amplitude4 amplitude3 amplitude2 amplitude1 amplitude0]
+ [sequence5 sequence4 sequence3 sequence2 sequence1 sequence0 top_e1 top_e2 bot_e1 bot_e2 busy]
+ sequencer
.model sequencer d_cosim simulation="$ROOT/build/dcosim/sequencer.so"

* Code outputs onto the logic rail
aoutputs [sequence5 sequence4 sequence3 sequence2 sequence1 sequence0]
+ [bit5 bit4 bit3 bit2 bit1 bit0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* Drivers, two inverters per bit on their own copy of the logic rail
vdrivers vdrive 0 {vdd}
.include $ROOT/benches/driver.sp
xdrive5 bit5 code5 vdrive vss driver
xdrive4 bit4 code4 vdrive vss driver
xdrive3 bit3 code3 vdrive vss driver
xdrive2 bit2 code2 vdrive vss driver
xdrive1 bit1 code1 vdrive vss driver
xdrive0 bit0 code0 vdrive vss driver

* Integrate with Gear's method. Trapezoidal steps ring here: at tt the
* anodic plateau read 498.6 uA to 510.9 uA instead of a flat 504.8 uA.
.option method=gear

.control
tran 0.5u 470u 30u

* Sink current, its value in the middle of each phase and half of it
let sink_current = -i(vout)
meas tran cathodic_current find sink_current at=120u
meas tran anodic_current find sink_current at=380u
let half_cathodic = cathodic_current / 2
let half_anodic = anodic_current / 2

* Edges of both phases at half the current
meas tran cathodic_start when sink_current=$&half_cathodic rise=1 td=35u
meas tran cathodic_end when sink_current=$&half_cathodic fall=1 td=120u
meas tran anodic_start when sink_current=$&half_anodic rise=1 td=260u
meas tran anodic_end when sink_current=$&half_anodic fall=1 td=380u

* Charge of each phase, edges included
meas tran cathodic_charge integ sink_current from=35u to=260u
meas tran anodic_charge integ sink_current from=260u to=470u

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
