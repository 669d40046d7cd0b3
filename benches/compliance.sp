Full-scale compliance of the channel
.include $ROOT/benches/channel.sp

* Code 63 with the cathodic path on: bot_e1 and top_e2
vin_code5 in_code5 0 {vdd}
vin_code4 in_code4 0 {vdd}
vin_code3 in_code3 0 {vdd}
vin_code2 in_code2 0 {vdd}
vin_code1 in_code1 0 {vdd}
vin_code0 in_code0 0 {vdd}
vin_top_e1 in_top_e1 0 0
vin_top_e2 in_top_e2 0 {vdd}
vin_bot_e1 in_bot_e1 0 {vdd}
vin_bot_e2 in_bot_e2 0 0

* Source in place of the load, e2 above e1
vforce e2 load 0

.csparam rail5 = {vdd5}

.control
let stop = rail5 - 0.3
dc vforce 0 $&stop 0.02
let sink = v(xdut.sink)
let current = -i(vmeter)
wrdata compliance.txt sink current
let top = vecmax(sink)
print top
echo cpu_s = `awk '{"getconf CLK_TCK"|getline t; print ($ 14+$ 15)/t}' /proc/$$/stat`
.endc
.end
