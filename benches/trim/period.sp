Drawn core at 3 nA: one period at a trim code, for the trim search
* ----------------------------------------------------------------------------
* period.sp   Converter core period at one trim code
* ----------------------------------------------------------------------------

.include circuits/core.spice
.param isense=3n

* trim code bits
.param bit3 = {floor(code / 8)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}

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

* trim pins from the source
Vt3    t3     0      {bit3 * vdd}
Vt2    t2     0      {bit2 * vdd}
Vt1    t1     0      {bit1 * vdd}
Vt0    t0     0      {bit0 * vdd}
Rt3    t3     trim3  1k
Rt2    t2     trim2  1k
Rt1    t1     trim1  1k
Rt0    t0     trim0  1k

* loads: ring mirrors, packetizer start, event qualifier and gate
Xstart rst    vdd    rst_n  0  0  vdd  vdd  q  sky130_fd_sc_hd__dfrtp_1
Xarm   rst    vdd    rst_n  0  0  vdd  vdd  armed  sky130_fd_sc_hd__dfrtn_1
Xgate  rst    armed  0  0  vdd  vdd  ev  sky130_fd_sc_hd__and2_2
Cload  vbn    0      10f
Cload2 vbp    0      10f

Xdut   vint vref rst_n rst vbn vbp trim3 trim2 trim1 trim0 vdd 0  core

.save v(rst) v(vdd)

.control
set num_threads=1

* the second full period after release
* The run pauses at the edges of rst after the power-on hold and ends 20 ns
* after the third rise, so that its length follows the code's period.
stop when time > 6u
tran 10n 1m 0 0.2u
let rises = 0
while rises < 2
  delete all
  stop when v(rst) > 0.9
  resume
  delete all
  stop when v(rst) < 0.9
  resume
  let rises = rises + 1
end
delete all
stop when v(rst) > 0.9
resume
let end_at = time[length(time) - 1] + 20e-9
delete all
stop when time > $&end_at
resume

meas tran rail avg v(vdd) from=2u to=4u
let half = 0.5 * rail
meas tran e2 when v(rst)=$&half rise=2
meas tran e3 when v(rst)=$&half rise=3
let period_us = (e3 - e2) * 1e6
let gain_khz_per_na = 1 / (e3 - e2) / 3e-9 * 1e-12
echo "period_us = $&period_us"
echo "gain_khz_per_na = $&gain_khz_per_na"
rusage all
.endc
.end
