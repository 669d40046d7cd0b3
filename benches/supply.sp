Supply steps on the channel, 100 mV on each rail during a full-scale cathodic phase
.include $ROOT/benches/channel.sp
.include $ROOT/benches/loads.sp

* Code 63 and the cathodic enables, bot_e1 and top_e2, from 1 us. The inputs
* stay at {vdd} while the logic rail steps, as the sequencer's bridges do in
* the other benches.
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

* Steps of 100 mV, 20 us apart, each up and then down:
*   21 us and 41 us   vdd18 and the drivers' rail, 10 ns edges
*   61 us and 81 us   vdd5, 100 ns edges (step_dev_lsb with the above)
*   101 us and 121 us vdd5, 10 ns edges (step_fast_lsb)
* The phase would run 160 us. The run ends 20 us after the last edge, at
* 141 us, when the load's capacitor has taken 0.3 V.
vstep18 disturb18 0 pwl(0 0 21u 0 21.01u 0.1 41u 0.1 41.01u 0)
vstep5 disturb5 0 pwl(0 0 61u 0 61.1u 0.1 81u 0.1 81.1u 0 101u 0 101.01u 0.1 121u 0.1 121.01u 0)

* Integrate with Gear's method, as the pulse bench does
.option method=gear

.control
* The edges are PWL corners, which ngspice steps onto. A maximum step of
* 0.1 us instead of 0.5 us gave the same six deviations to four decimals at
* six corners and took twice the CPU time.
tran 1n 141u 0 0.5u

* Electrode current, positive in the cathodic direction from e2 through the
* load to e1, and both rails at the channel's pins
let electrode = -i(vmeter)
let rail5 = v(vdd5)
let rail18 = v(vdd18)

* Write the waveform for the post script
set wr_singlescale
set wr_vecnames
wrdata supply_steps.txt electrode rail5 rail18

* Report the CPU time of this ngspice process. ngspice substitutes $name
* even inside quotes, and the sign-off tool cuts a line at " $ " as at a
* comment, so the awk fields are written as "($ 14+$ 15)".
echo cpu_s = `awk '{"getconf CLK_TCK"|getline t; print ($ 14+$ 15)/t}' /proc/$$/stat`
.endc
.end
