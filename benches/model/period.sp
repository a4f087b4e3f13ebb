Drawn core at 3 nA: the period that the model is compared with
* ----------------------------------------------------------------------------
* period.sp   Converter core period at 3 nA
* ----------------------------------------------------------------------------

.param isense=3n
.csparam stop = {length}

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

.save v(vint) v(rst) v(vdd)

.control
set num_threads=1

* two periods after the first full one
* The record's length, stop, follows the capacitance measured at vint.
tran 10n $&stop 0 0.2u
meas tran rail avg v(vdd) from=2u to=4u
let half = 0.5 * rail
meas tran e2 when v(rst)=$&half rise=2
meas tran e4 when v(rst)=$&half rise=4
let period_us = (e4 - e2) / 2 * 1e6
let gain_khz_per_na = 1 / ((e4 - e2) / 2) / 3e-9 * 1e-12
echo "period_us = $&period_us"
echo "gain_khz_per_na = $&gain_khz_per_na"
rusage
.endc
.end
