DNL and INL of the sink DAC over all 64 codes

* Logic level for the control loop
.csparam vlogic = {vdd}

xdut sink iref code5 code4 code3 code2 code1 code0 vdd5 vdd18 vss sink_dac

* Supplies
vsupply5 vdd5 0 {vdd5}
vsupply18 vdd18 0 {vdd}
vground vss 0 0

* Hold the output at 1.5 V rather than at the 0.8 V limit. Near the
* knee the bench would measure headroom instead of DNL.
vout sink 0 1.5

* Reference current from its own source
iref 0 iref 8u

* Start the reference node near its working point. Without it every op
* at tt fell back to gmin stepping and the run took 16.4 s of CPU, not 4.5 s.
.nodeset v(iref)=1.0

* One unit with its own reference and bias, for the DAC model check. It
* shares only the ideal supplies with the DAC, so its current does not
* depend on the code.
.include $ROOT/build/netlists/unit_mirror.spice
xunit unitout unitref vdd5 vdd18 vss unit_mirror
vunit unitout 0 1.5
iunit 0 unitref 8u
.nodeset v(unitref)=1.0

* Code drivers, two inverters per bit on their own copy of the logic rail.
* A static bench only needs their output levels, which are the rails.
vdrivers vdrive 0 {vdd}
.include $ROOT/benches/driver.sp
xdrive5 bit5 code5 vdrive vss driver
xdrive4 bit4 code4 vdrive vss driver
xdrive3 bit3 code3 vdrive vss driver
xdrive2 bit2 code2 vdrive vss driver
xdrive1 bit1 code1 vdrive vss driver
xdrive0 bit0 code0 vdrive vss driver
vbit5 bit5 0 0
vbit4 bit4 0 0
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0

.control
let code = vector(64)
let current = vector(64)
let unit = vector(64)

* Step through every code
let index = 0
while index < 64
  alter vbit5 dc = vlogic * (floor(index / 32) - 2 * floor(index / 64))
  alter vbit4 dc = vlogic * (floor(index / 16) - 2 * floor(index / 32))
  alter vbit3 dc = vlogic * (floor(index / 8) - 2 * floor(index / 16))
  alter vbit2 dc = vlogic * (floor(index / 4) - 2 * floor(index / 8))
  alter vbit1 dc = vlogic * (floor(index / 2) - 2 * floor(index / 4))
  alter vbit0 dc = vlogic * (index - 2 * floor(index / 2))
  op
  let current[index] = -i(vout)
  let unit[index] = -i(vunit)
  destroy all
  let index = index + 1
end

* Endpoint fit
let lsb = (current[63] - current[0]) / 63
let dnl = (current[1,63] - current[0,62]) / lsb - 1
let inl = (current - current[0]) / lsb - code
let dnl_max = vecmax(dnl)
let dnl_min = vecmin(dnl)
let inl_max = vecmax(inl)
let inl_min = vecmin(inl)
let lsb_ua = lsb * 1e6
let fs_ua = current[63] * 1e6
print dnl_max dnl_min inl_max inl_min lsb_ua fs_ua

* Write the currents for the DAC model check
setscale current code
setscale unit code
set wr_singlescale
set wr_vecnames
wrdata dnl_currents.txt current unit

* Report the CPU time of this ngspice process. ngspice substitutes $name
* even inside quotes, and the sign-off tool cuts a line at " $ " as at a
* comment, so the awk fields are written as "($ 14+$ 15)".
echo cpu_s = `awk '{"getconf CLK_TCK"|getline t; print ($ 14+$ 15)/t}' /proc/$$/stat`
.endc
.end
