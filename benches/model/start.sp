Model parameter: vint at the end of a reset, drawn core at 5 nA
* ----------------------------------------------------------------------------
* start.sp   Integrator start level after reset
* ----------------------------------------------------------------------------

.csparam stop = {length}

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

* sensor at 5 nA and threshold
Isens  0      vint   5n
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
tran 10n $&stop 0 0.1u
meas tran rail avg v(vdd) from=2u to=4u
let half = 0.5 * rail
meas tran rise2 when v(rst)=$&half rise=2
meas tran fall2 when v(rst)=$&half fall=1 td=$&rise2
let t1 = fall2 + 200n
let t2 = fall2 + 400n
meas tran v1 find v(vint) at=$&t1
meas tran v2 find v(vint) at=$&t2

* The ramp is traced back to the instant rst falls, so that the level
* holds the switch's charge injection and none of the ramp.
let start_mv = (2 * v1 - v2) * 1e3
echo "start_mv = $&start_mv"
rusage
.endc
.end
