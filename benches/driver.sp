* Input driver, two thin-oxide inverters on their own copy of the logic rail
* They use 0.5 um gates. With 0.15 um gates every op point of the DNL bench
* at ff and sf, -40 C, vdd18 1.98 V fell back to gmin stepping and a run took
* 27 s to 37 s of CPU on the extracted netlist.
.subckt driver in out vdrive vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5
xp1 mid in vdrive vdrive sky130_fd_pr__pfet_01v8 w=1 l=0.5
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5
xp2 out mid vdrive vdrive sky130_fd_pr__pfet_01v8 w=4 l=0.5
.ends driver
