H-bridge switching delays and switch drops with the sink DAC at full scale

xbridge e1 e2 sink top_e1 top_e2 bot_e1 bot_e2 vdd5 vdd18 vss hbridge
xdac sink iref code5 code4 code3 code2 code1 code0 vdd5 vdd18 vss sink_dac

* Supplies
vsupply5 vdd5 0 {vdd5}
vsupply18 vdd18 0 {vdd}
vground vss 0 0

* Load between the electrodes, with a meter for the electrode current. At
* vdd5 4.5 V and 504 uA, 7.2 kOhm puts the sink node near 0.8 V.
vmeter e1 load 0
rload load e2 7.2k

* Reference current from its own source
iref 0 iref 8u
.nodeset v(iref)=1.0

* Drivers, two inverters per input on their own copy of the logic rail
vdrivers vdrive 0 {vdd}
.include $ROOT/benches/driver.sp

* Code 63 for the whole run
xdrive5 vdrive code5 vdrive vss driver
xdrive4 vdrive code4 vdrive vss driver
xdrive3 vdrive code3 vdrive vss driver
xdrive2 vdrive code2 vdrive vss driver
xdrive1 vdrive code1 vdrive vss driver
xdrive0 vdrive code0 vdrive vss driver

* Cathodic path from 0.2 us to 2.2 us, anodic from 2.7 us to 4.7 us
vcathodic cathodic 0 pwl(0 0 0.2u 0 0.202u {vdd} 2.2u {vdd} 2.202u 0)
vanodic anodic 0 pwl(0 0 2.7u 0 2.702u {vdd} 4.7u {vdd} 4.702u 0)
xdrivebe1 cathodic bot_e1 vdrive vss driver
xdrivete2 cathodic top_e2 vdrive vss driver
xdrivete1 anodic top_e1 vdrive vss driver
xdrivebe2 anodic bot_e2 vdrive vss driver

* Integrate with Gear's method. Trapezoidal steps ring on the stiff switch
* gates: at tt with 5 ns steps the top switch drop read 29 mV instead of 25 mV.
* With Gear, 100 ns steps gave the figures of 20 ns steps within 0.02 mV and
* 0.01 ns at ss_hot_low, in a third less CPU time.
.option method=gear

* Logic level for the control script
.csparam vlogic = {vdd}

.control
let half_vdd = vlogic / 2
tran 100n 5u

* Electrode current in each phase, half of it for the edges
meas tran i_cathodic find i(vmeter) at=2.1u
meas tran i_anodic find i(vmeter) at=4.6u
let half_cathodic = i_cathodic / 2
let half_anodic = i_anodic / 2

* Delays from the enable edge at the bridge pin to the last crossing of
* half the current. The bottom switch closes first, and the floating far
* electrode's capacitance then drives a spike through the load that can
* cross half the current a few ns early.
meas tran on_cathodic trig v(bot_e1) val=$&half_vdd rise=1 targ i(vmeter) val=$&half_cathodic fall=last
meas tran off_cathodic trig v(bot_e1) val=$&half_vdd fall=1 targ i(vmeter) val=$&half_cathodic rise=last
meas tran on_anodic trig v(top_e1) val=$&half_vdd rise=1 targ i(vmeter) val=$&half_anodic rise=last
meas tran off_anodic trig v(top_e1) val=$&half_vdd fall=1 targ i(vmeter) val=$&half_anodic fall=last

* Drop across each closed switch near the end of its phase
let across_top_e1 = v(vdd5) - v(e1)
let across_top_e2 = v(vdd5) - v(e2)
let across_bot_e1 = v(e1) - v(sink)
let across_bot_e2 = v(e2) - v(sink)
meas tran top_e2_drop find across_top_e2 at=2.1u
meas tran bot_e1_drop find across_bot_e1 at=2.1u
meas tran top_e1_drop find across_top_e1 at=4.6u
meas tran bot_e2_drop find across_bot_e2 at=4.6u
meas tran sink_cathodic find v(sink) at=2.1u
meas tran sink_anodic find v(sink) at=4.6u

* Figures in ns, mV and uA
let on_cathodic_ns = on_cathodic * 1e9
let off_cathodic_ns = off_cathodic * 1e9
let on_anodic_ns = on_anodic * 1e9
let off_anodic_ns = off_anodic * 1e9
let on_skew_ns = on_anodic_ns - on_cathodic_ns
let drop_top_e1_mv = top_e1_drop * 1e3
let drop_top_e2_mv = top_e2_drop * 1e3
let drop_bot_e1_mv = bot_e1_drop * 1e3
let drop_bot_e2_mv = bot_e2_drop * 1e3
let drops = vector(4)
let drops[0] = drop_top_e1_mv
let drops[1] = drop_top_e2_mv
let drops[2] = drop_bot_e1_mv
let drops[3] = drop_bot_e2_mv
let drop_max_mv = vecmax(drops)
let cathodic_ua = -i_cathodic * 1e6
let anodic_ua = i_anodic * 1e6
print on_cathodic_ns off_cathodic_ns on_anodic_ns off_anodic_ns on_skew_ns
print drop_top_e1_mv drop_top_e2_mv drop_bot_e1_mv drop_bot_e2_mv drop_max_mv
print cathodic_ua anodic_ua sink_cathodic sink_anodic

* Report the CPU time of this ngspice process. ngspice substitutes $name
* even inside quotes, and the sign-off tool cuts a line at " $ " as at a
* comment, so the awk fields are written as "($ 14+$ 15)".
echo cpu_s = `awk '{"getconf CLK_TCK"|getline t; print ($ 14+$ 15)/t}' /proc/$$/stat`
.endc
.end
