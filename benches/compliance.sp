Full-scale compliance of the channel
.include $ROOT/benches/channel.sp

* Quiet supplies
vquiet5 disturb5 0 0
vquiet18 disturb18 0 0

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

* Replicas of one finger of the MSB mirror unit and one of the MSB cascode,
* on bench sources. Devices of an extracted netlist are renumbered, so their
* own Vdsat cannot be read there. After the sweep the sources take the node
* voltages found at a 0.8 V sink node, and an op reads the replicas' Vdsat.
* tests/test_compliance.py holds their W and L to the sizing's fingers.
xmirror_replica mirror_drain mirror_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
vmirror_drain mirror_drain 0 0
vmirror_gate mirror_gate 0 0
xcascode_replica cascode_drain cascode_gate cascode_source vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1
vcascode_drain cascode_drain 0 0
vcascode_gate cascode_gate 0 0
vcascode_source cascode_source 0 0

.csparam rail5 = {vdd5}

.control
* Sweep the forced voltage from 0 V, where the sink node is highest, to
* 0.3 V below the rail, which takes the sink node below 0.6 V. Steps of
* 50 mV give 85 to 105 points, 73 to 94 of them from 0.8 V up. The last of
* those lies within 50 mV of 0.8 V. In the 23-corner schematic run the
* current fell by at most 2.0 uA/V there, so the spread reads up to about
* 0.02 % low.
let stop = rail5 - 0.3
dc vforce 0 $&stop 0.05

* Write the sink voltage and electrode current for the post script
set wr_singlescale
set wr_vecnames
let sink = v(xdut.sink)
let current = -i(vmeter)
wrdata compliance.txt sink current

* Spread from the start of the sweep to the 0.8 V crossing, as a second
* computation beside the post script's
let sink_limit = 0.8
meas dc force_at_limit when v(xdut.sink)=$&sink_limit fall=1
meas dc current_max max current from=0 to=$&force_at_limit
meas dc current_min min current from=0 to=$&force_at_limit
let fs_droop_meas_pct = 100 * (current_max - current_min) / current_max
print fs_droop_meas_pct

* MSB branch node voltages at the 0.8 V crossing
meas dc mirror_drain_v find v(xdut.xdac.d5) when v(xdut.sink)=$&sink_limit fall=1
meas dc cascode_source_v find v(xdut.xdac.c5) when v(xdut.sink)=$&sink_limit fall=1
meas dc vcasc_v find v(xdut.xdac.vcasc) when v(xdut.sink)=$&sink_limit fall=1
meas dc mirror_gate_v find v(iref) when v(xdut.sink)=$&sink_limit fall=1

* Drops from the channel's pins to the sink node at the 0.8 V crossing. On
* the capacitance-only netlist they are the switches' own, and `make rc`
* reads the wiring's share as the rise with wiring resistance.
let top_path = v(vdd5) - v(e2)
let bottom_path = v(e1) - v(xdut.sink)
meas dc top_path_v find top_path when v(xdut.sink)=$&sink_limit fall=1
meas dc bottom_path_v find bottom_path when v(xdut.sink)=$&sink_limit fall=1
let top_path_mv = top_path_v * 1000
let bottom_path_mv = bottom_path_v * 1000
print top_path_mv bottom_path_mv

* Set the replicas there and read their Vdsat
alter vmirror_drain dc = $&mirror_drain_v
alter vmirror_gate dc = $&mirror_gate_v
alter vcascode_drain dc = $&sink_limit
alter vcascode_gate dc = $&vcasc_v
alter vcascode_source dc = $&cascode_source_v
let cascode_vds_v = sink_limit - cascode_source_v
set mirror_vds = $&mirror_drain_v
set cascode_vds = $&cascode_vds_v
op
let mirror_vdsat = @m.xmirror_replica.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let cascode_vdsat = @m.xcascode_replica.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let mirror_margin_v = $mirror_vds - mirror_vdsat
let cascode_margin_v = $cascode_vds - cascode_vdsat
print mirror_vdsat cascode_vdsat mirror_margin_v cascode_margin_v

* Report the CPU time of this ngspice process. ngspice substitutes $name
* even inside quotes, and the sign-off tool cuts a line at " $ " as at a
* comment, so the awk fields are written as "($ 14+$ 15)".
echo cpu_s = `awk '{"getconf CLK_TCK"|getline t; print ($ 14+$ 15)/t}' /proc/$$/stat`
.endc
.end
