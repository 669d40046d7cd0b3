Supply ripple on the channel, 100 mV peak to peak on each rail during a full-scale cathodic phase
.include $ROOT/benches/channel.sp
.include $ROOT/benches/loads.sp

* Code 63 and the cathodic enables, bot_e1 and top_e2, from 1 us
vin_code5 in_code5 0 pwl(0 0 1u 0 1.001u {vdd})
vin_code4 in_code4 0 pwl(0 0 1u 0 1.001u {vdd})
vin_code3 in_code3 0 pwl(0 0 1u 0 1.001u {vdd})
vin_code2 in_code2 0 pwl(0 0 1u 0 1.001u {vdd})
vin_code1 in_code1 0 pwl(0 0 1u 0 1.001u {vdd})
vin_code0 in_code0 0 pwl(0 0 1u 0 1.001u {vdd})
vin_top_e1 in_top_e1 0 0
vin_top_e2 in_top_e2 0 pwl(0 0 1u 0 1.001u {vdd})
vin_bot_e1 in_bot_e1 0 pwl(0 0 1u 0 1.001u {vdd})
vin_bot_e2 in_bot_e2 0 0

* Load, discharged at the start
xload load e2 load_3k7
.ic v(e1)={vdd5} v(e2)={vdd5}

* Burst of whole periods of a 50 mV sine from start. The sine is a PWL of 20
* segments per period, because PWL corners are breakpoints: ngspice then
* steps finely only where a burst runs, which a SIN source would need a small
* maximum step for everywhere. A second copy, delayed by the burst's length,
* cancels the first from its end on.
.subckt ripple_burst plus minus period=1u start=0 periods=4 peak=0.05
vbegin plus middle pwl(0 0 {period*0.05} {peak*0.309017} {period*0.10} {peak*0.587785}
+ {period*0.15} {peak*0.809017} {period*0.20} {peak*0.951057} {period*0.25} {peak}
+ {period*0.30} {peak*0.951057} {period*0.35} {peak*0.809017} {period*0.40} {peak*0.587785}
+ {period*0.45} {peak*0.309017} {period*0.50} 0 {period*0.55} {-peak*0.309017}
+ {period*0.60} {-peak*0.587785} {period*0.65} {-peak*0.809017} {period*0.70} {-peak*0.951057}
+ {period*0.75} {-peak} {period*0.80} {-peak*0.951057} {period*0.85} {-peak*0.809017}
+ {period*0.90} {-peak*0.587785} {period*0.95} {-peak*0.309017} {period} 0) r=0 td={start}
vend minus middle pwl(0 0 {period*0.05} {peak*0.309017} {period*0.10} {peak*0.587785}
+ {period*0.15} {peak*0.809017} {period*0.20} {peak*0.951057} {period*0.25} {peak}
+ {period*0.30} {peak*0.951057} {period*0.35} {peak*0.809017} {period*0.40} {peak*0.587785}
+ {period*0.45} {peak*0.309017} {period*0.50} 0 {period*0.55} {-peak*0.309017}
+ {period*0.60} {-peak*0.587785} {period*0.65} {-peak*0.809017} {period*0.70} {-peak*0.951057}
+ {period*0.75} {-peak} {period*0.80} {-peak*0.951057} {period*0.85} {-peak*0.809017}
+ {period*0.90} {-peak*0.587785} {period*0.95} {-peak*0.309017} {period} 0) r=0
+ td={start + periods * period}
.ends ripple_burst

* Bursts on one rail at a time, slowest first, so that the fine steps of the
* faster ones come last:
*   100 kHz, 5 periods   vdd18 from 11 us, vdd5 from 66 us
*   1 MHz, 10 periods    vdd18 from 121 us, vdd5 from 134 us
*   10 MHz, 10 periods   vdd18 from 147 us, vdd5 from 149 us
* The run ends at 151 us, inside the 160 us phase. Each 10 MHz burst takes
* about 1,800 time points a microsecond.
xripple18_100k disturb18 ripple18_a ripple_burst period=10u start=11u periods=5
xripple18_1meg ripple18_a ripple18_b ripple_burst period=1u start=121u periods=10
xripple18_10meg ripple18_b 0 ripple_burst period=0.1u start=147u periods=10
xripple5_100k disturb5 ripple5_a ripple_burst period=10u start=66u periods=5
xripple5_1meg ripple5_a ripple5_b ripple_burst period=1u start=134u periods=10
xripple5_10meg ripple5_b 0 ripple_burst period=0.1u start=149u periods=10

* Integrate with Gear's method, as the pulse bench does
.option method=gear

.control
tran 1n 151u 0 0.5u

* Electrode current, positive in the cathodic direction, and both rails
let electrode = -i(vmeter)
let rail5 = v(vdd5)
let rail18 = v(vdd18)

* Write the waveform for the post script
set wr_singlescale
set wr_vecnames
wrdata supply_ripple.txt electrode rail5 rail18

* Report the CPU time of this ngspice process. ngspice substitutes $name
* even inside quotes, and the sign-off tool cuts a line at " $ " as at a
* comment, so the awk fields are written as "($ 14+$ 15)".
echo cpu_s = `awk '{"getconf CLK_TCK"|getline t; print ($ 14+$ 15)/t}' /proc/$$/stat`
.endc
.end
