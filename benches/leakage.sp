Converter core: current drawn from vint held below the threshold
* ----------------------------------------------------------------------------
* leakage.sp   Reset switch leakage from vint at 0.55 V
* ----------------------------------------------------------------------------

.include circuits/core.spice

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

* vint held at 0.55 V through the sensor port
* A source takes the sensor's place because a floating vint settles where
* its leakage is zero and would show none.
Vhold  hs     0      0.55
Rhold  hs     vint   10k
Csens  vint   0      10f

* threshold above vint, so the comparator stays low and rst with it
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

.save v(vint) v(rst) v(vdd) v(vbn) i(vhold)

.control
tran 10n 100u 0 0.2u
write leakage.raw v(vint) v(rst) v(vdd) v(vbn) i(vhold)

* settled rail and bias, reset off
let i_hold = 1
let rst_max = 10
let vdd_min = 0
let vdd_max = 10
let vbn_min = 0
let vbn_max = 10
meas tran i_hold  avg i(vhold) from=80u to=100u
meas tran rst_max max v(rst) from=80u to=100u
meas tran vdd_min min v(vdd) from=80u to=100u
meas tran vdd_max max v(vdd) from=80u to=100u
meas tran vbn_min min v(vbn) from=80u to=100u
meas tran vbn_max max v(vbn) from=80u to=100u
if rst_max > 0.1
  echo "error: reset not off while the leakage is measured"
  quit 1
end
if (vdd_max - vdd_min > 1e-3) | (vbn_max - vbn_min > 1e-3) | (vbn_min < 0.3)
  echo "error: rail or bias not settled while the leakage is measured"
  quit 1
end

* The source's own current is negative when vint draws from it.
let leak_pa = -i_hold * 1e12
echo "leak_pa = $&leak_pa"
rusage
.endc
.end
