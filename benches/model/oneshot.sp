Model parameters: one-shot delay and extension into its loads
* ----------------------------------------------------------------------------
* oneshot.sp   One-shot rise delay and reset extension
* ----------------------------------------------------------------------------

* supply
Vsrc   src    0     {vdd}
Rfeed  src    vdd   10k
Cstore vdd    0     1n

Xbias  vbn    vbp   vdd   0     bias

* power-on hold released at 5 us, then two trigger pulses with 5 ns edges
Vrn    rns    0     pwl(0 0 5u 0 5.005u {vdd})
Rrn    rns    rst_n 1k
Vtrig  trs    0     pwl(0 0 10u 0 10.005u {vdd} 10.5u {vdd} 10.505u 0 20u 0 20.005u {vdd} 21u {vdd} 21.005u 0)
Rtrig  trs    trig  1k

Xdut   trig   rst_n rst  vbn vdd 0  oneshot

* loads: reset switch, packetizer start, event qualifier and gate, wiring
Xint   vint   rst   vdd  0    integrator
Xtrim  vint   vdd   0    0    0    0    trim
Cvint  vint   0     200f
Xstart rst    vdd   rst_n  0  0  vdd  vdd  q  sky130_fd_sc_hd__dfrtp_1
Xarm   rst    vdd   rst_n  0  0  vdd  vdd  armed  sky130_fd_sc_hd__dfrtn_1
Xgate  rst    armed 0  0  vdd  vdd  ev  sky130_fd_sc_hd__and2_2
Cwire  rst    0     10f

.save v(vdd) v(trig) v(rst)

.control
set num_threads=1
tran 1n 25u 0 5n
meas tran rail avg v(vdd) from=8u to=9.9u
let half = 0.5 * rail
meas tran trig_rise1 when v(trig)=$&half rise=1 td=9u
meas tran rst_rise1  when v(rst)=$&half rise=1 td=9u
meas tran trig_fall1 when v(trig)=$&half fall=1 td=9u
meas tran rst_fall1  when v(rst)=$&half fall=1 td=9u
meas tran trig_rise2 when v(trig)=$&half rise=1 td=19u
meas tran rst_rise2  when v(rst)=$&half rise=1 td=19u
meas tran trig_fall2 when v(trig)=$&half fall=1 td=19u
meas tran rst_fall2  when v(rst)=$&half fall=1 td=19u
let delay_ns = (rst_rise2 - trig_rise2) * 1e9
let extension_ns = (rst_fall2 - trig_fall2) * 1e9
let extension_short_ns = (rst_fall1 - trig_fall1) * 1e9
echo "delay_ns = $&delay_ns"
echo "extension_ns = $&extension_ns"
echo "extension_short_ns = $&extension_short_ns"
rusage
.endc
.end
