* Channel bench harness
* The channel with its supplies, reference source, input drivers and
* electrode meter. A bench drives the in_* nets between 0 and {vdd} and
* connects its load, or a source, from node load to e2. ngspice finds the
* drivers beside this file.
xdut e1 e2 code5 code4 code3 code2 code1 code0 top_e1 top_e2 bot_e1 bot_e2 iref vdd5 vdd18 vss
+ stim_channel

* Supplies. Each rail stands on a disturbance node, disturb5 or disturb18,
* which the bench ties to ground or drives with its steps or ripple. The
* drivers share disturb18, as the digital core's drivers share vdd18.
vsupply5 vdd5 disturb5 {vdd5}
vsupply18 vdd18 disturb18 {vdd}
vground vss 0 0

* Reference current from its own source
iref 0 iref 8u
.nodeset v(iref)=1.0

* Drivers, two inverters per input on their own copy of the logic rail
vdrivers vdrive disturb18 {vdd}
.include driver.sp
xdrive_code5 in_code5 code5 vdrive vss driver
xdrive_code4 in_code4 code4 vdrive vss driver
xdrive_code3 in_code3 code3 vdrive vss driver
xdrive_code2 in_code2 code2 vdrive vss driver
xdrive_code1 in_code1 code1 vdrive vss driver
xdrive_code0 in_code0 code0 vdrive vss driver
xdrive_top_e1 in_top_e1 top_e1 vdrive vss driver
xdrive_top_e2 in_top_e2 top_e2 vdrive vss driver
xdrive_bot_e1 in_bot_e1 bot_e1 vdrive vss driver
xdrive_bot_e2 in_bot_e2 bot_e2 vdrive vss driver

* Electrode current meter, positive from e1 into the load
vmeter e1 load 0
