Converter core alone at 3 nA: period, dead time and start level
* ----------------------------------------------------------------------------
* core.sp   Converter core periods and reset start level
* ----------------------------------------------------------------------------

.include circuits/core.spice
.param isense=3n

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

* sensor and threshold
Isens  0      vint   {isense}
Rsens  vint   0      100G
Csens  vint   0      10f
Vref   vrs    0      0.6
Rref   vrs    vref   10k
Vrst   rsts   0      pwl(0 0 5u 0 5.005u {vdd})
Rrst   rsts   rst_n  1k

* loads: ring mirrors, packetizer start, event qualifier and gate
Xstart rst    vdd    rst_n  0  0  vdd  vdd  q  sky130_fd_sc_hd__dfrtp_1
Xarm   rst    vdd    rst_n  0  0  vdd  vdd  armed  sky130_fd_sc_hd__dfrtn_1
Xgate  rst    armed  0  0  vdd  vdd  ev  sky130_fd_sc_hd__and2_2
Cload  vbn    0      10f
Cload2 vbp    0      10f

* trim at its reset code 1000
Rt3    src    trim3  1k
Rt2    0      trim2  1k
Rt1    0      trim1  1k
Rt0    0      trim0  1k

Xdut   vint vref rst_n rst vbn vbp trim3 trim2 trim1 trim0 vdd 0  core

.save v(vint) v(rst) i(vsrc)

.control
tran 10n 260u 0 0.2u
meas tran e1 when v(rst)=0.9 rise=1
meas tran e2 when v(rst)=0.9 rise=2
meas tran e4 when v(rst)=0.9 rise=4
meas tran f2 when v(rst)=0.9 fall=1 from=e2
meas tran vmax max v(vint) from=e1 to=e2
let t_start = f2 + 100n
meas tran vstart find v(vint) at=t_start
let isense_value = 3e-9
let period_us = (e4 - e2)/2*1e6
let gain_khz_per_na = 1/((e4-e2)/2)/isense_value*1e-12
let dead_ns = (f2 - e2)*1e9
let vstart_mv = vstart*1e3
meas tran iavg avg i(vsrc) from=e2 to=e4
let i_ua = -iavg*1e6
print period_us gain_khz_per_na dead_ns vstart_mv i_ua
rusage
.endc
.end
