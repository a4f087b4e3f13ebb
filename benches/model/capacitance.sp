Model parameter: capacitance at vint of the drawn core over the ramp
* ----------------------------------------------------------------------------
* capacitance.sp   Small-signal capacitance at vint against its level
* ----------------------------------------------------------------------------

.param code = 8
.param probe_hz = 1k
.csparam probe_hz = {probe_hz}

* trim code bits
.param bit3 = {floor(code / 8)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

* vint held by a source, with the sensor's own 10 fF beside it
Vhold  vint   0      0     ac 1
Csens  vint   0      10f

* threshold above vint and reset released, so the switch stays off
Vref   vrs    0      0.6
Rref   vrs    vref   10k
Vrst   rst_n  0      {vdd}

* loads: ring mirrors, packetizer start, event qualifier and gate
Xstart rst    vdd    rst_n  0  0  vdd  vdd  q  sky130_fd_sc_hd__dfrtp_1
Xarm   rst    vdd    rst_n  0  0  vdd  vdd  armed  sky130_fd_sc_hd__dfrtn_1
Xgate  rst    armed  0  0  vdd  vdd  ev  sky130_fd_sc_hd__and2_2
Cload  vbn    0      10f
Cload2 vbp    0      10f

* trim pins from the source, at the reset code 1000 unless code is given
Vt3    t3     0      {bit3 * vdd}
Vt2    t2     0      {bit2 * vdd}
Vt1    t1     0      {bit1 * vdd}
Vt0    t0     0      {bit0 * vdd}
Rt3    t3     trim3  1k
Rt2    t2     trim2  1k
Rt1    t1     trim1  1k
Rt0    t0     trim0  1k

Xdut   vint vref rst_n rst vbn vbp trim3 trim2 trim1 trim0 vdd 0  core

.control
set num_threads=1
let levels = vector(14) * 0.05 - 0.05
let levels[13] = 0.575
let index = 0
while index < length(levels)
  setplot const
  let level = levels[index]
  alter vhold dc = $&level
  op
  let rst_v = v(rst)
  let vbn_v = v(vbn)
  set rst_text = "$&rst_v"
  set vbn_text = "$&vbn_v"
  ac lin 1 $&probe_hz $&probe_hz
  let c_ff = imag(-i(vhold)) / (2 * pi * probe_hz) * 1e15
  set c_text = "$&c_ff"
  setplot const
  echo "point level_v=$&level c_ff=$c_text rst_v=$rst_text vbn_v=$vbn_text"
  let index = index + 1
end
rusage
.endc
.end
