Piatik comparator: delay, trip point and hysteresis on integrator ramps
* ----------------------------------------------------------------------------
* comparator.sp   Comparator delay, trip, hysteresis and supply shift
* ----------------------------------------------------------------------------

* supply
Vsrc    src   0     {vdd}
Rfeed   src   vdd   10k
Cstore  vdd   0     1n
Vcmp    vdd   vddc  0

Xbias   vbn   vbp   vdd   0     bias

* threshold
Vref    ref   0     0.6
Rref    ref   inn   1k

* integrator node
* Starts at 0.58 V for the input capacitance point and sits at 1.5 V while
* the rail comes up. Then come ramps from 0 V at the 1 nA slope (4.2017
* mV/us, 1 nA on 238 fF) and at the 5 nA slope, each ending in a 20 ns drop
* to 0 V, and last a slow triangle at 0.5 mV/us for the static trip points.
Vramp   ramp  0     pwl(0 0.58  10n 1.5  30u 1.5  30.02u 0
+                       60u 0  212.32u 0.64  212.34u 0
+                       222u 0  253.417u 0.66  253.437u 0
+                       263u 0  264u 0.57  384u 0.63  504u 0.57  506u 0.57)  ac 1
Rramp   ramp  vint  1k
Xint    vint  0     vdd   0     integrator
Xtrim   vint  vdd   0     0     0     0     trim
Vin     vint  inp   0

Xcmp    inp   inn   out   vbp   vddc  0     comparator

* one-shot trigger input
Xload   out   0     0     vdd   vdd   trig  sky130_fd_sc_hd__inv_1

.save v(vdd) v(inp) v(inn) v(out) i(vcmp) i(vin)

.control
set num_threads=1

* input capacitance at 0.58 V
op
ac dec 2 1k 10k
let cin = imag(i(vin)[0]) / (2 * pi * frequency[0])
let cin_ff = abs(real(cin)) * 1e15
set cin_value = "$&cin_ff"

* corner source
tran 10n 506u 0 50n uic
meas tran rail avg v(vdd) from=100u to=200u
let half = 0.5 * rail

* power-up with the integrator node above the threshold
meas tran out_powerup find v(out) at=28u
meas tran rail_powerup find v(vdd) at=28u

* 1 nA slope
meas tran cross_slow when v(inp)=v(inn) rise=1 td=60u
meas tran rise_slow when v(out)=$&half rise=1 td=60u
meas tran trip_slow find v(inp) at=$&rise_slow
meas tran drop_slow when v(inp)=v(inn) fall=1 td=212u
meas tran fall_slow when v(out)=$&half fall=1 td=212u

* 5 nA slope
meas tran cross_fast when v(inp)=v(inn) rise=1 td=222u
meas tran rise_fast when v(out)=$&half rise=1 td=222u
meas tran drop_fast when v(inp)=v(inn) fall=1 td=253u
meas tran fall_fast when v(out)=$&half fall=1 td=253u

* slow triangle
meas tran rise_static when v(out)=$&half rise=1 td=263u
meas tran trip_up find v(inp) at=$&rise_static
meas tran fall_static when v(out)=$&half fall=1 td=$&rise_static
meas tran trip_down find v(inp) at=$&fall_static

* idle current while integrating
meas tran idle avg i(vcmp) from=100u to=200u

let delay_us = (rise_slow - cross_slow) * 1e6
let delay_fast_us = (rise_fast - cross_fast) * 1e6
let fall_ns = (fall_slow - drop_slow) * 1e9
if (fall_fast - drop_fast) * 1e9 > fall_ns
  let fall_ns = (fall_fast - drop_fast) * 1e9
end
let trip_mv = (trip_slow - 0.6) * 1e3
let static_trip_mv = (trip_up - 0.6) * 1e3
let hysteresis_mv = (trip_up - trip_down) * 1e3
let i_ua = idle * 1e6
set delay_value = "$&delay_us"
set delay_fast_value = "$&delay_fast_us"
set fall_value = "$&fall_ns"
set trip_value = "$&trip_mv"
set static_value = "$&static_trip_mv"
set hysteresis_value = "$&hysteresis_mv"
set current_value = "$&i_ua"
set powerup_value = "$&out_powerup"
set powerup_rail = "$&rail_powerup"

* low source
alter vsrc dc = 1.62
tran 10n 215u 0 50n uic
meas tran rail avg v(vdd) from=100u to=200u
let half = 0.5 * rail
meas tran cross_low when v(inp)=v(inn) rise=1 td=60u
meas tran rise_low when v(out)=$&half rise=1 td=60u
meas tran trip_low find v(inp) at=$&rise_low
let delay_low = rise_low - cross_low
set delay_low_value = "$&delay_low"
set trip_low_value = "$&trip_low"

* high source
alter vsrc dc = 1.98
tran 10n 215u 0 50n uic
meas tran rail avg v(vdd) from=100u to=200u
let half = 0.5 * rail
meas tran cross_high when v(inp)=v(inn) rise=1 td=60u
meas tran rise_high when v(out)=$&half rise=1 td=60u
meas tran trip_high find v(inp) at=$&rise_high
let delay_high = rise_high - cross_high

let delay_shift_ns = abs(delay_high - $delay_low_value) * 1e9
let trip_shift_mv = abs(trip_high - $trip_low_value) * 1e3
echo "delay_us = $delay_value"
echo "delay_fast_us = $delay_fast_value"
echo "fall_ns = $fall_value"
echo "trip_mv = $trip_value"
echo "static_trip_mv = $static_value"
echo "hysteresis_mv = $hysteresis_value"
echo "i_ua = $current_value"
echo "cin_ff = $cin_value"
echo "powerup_out_v = $powerup_value"
echo "powerup_rail_v = $powerup_rail"
echo "delay_shift_ns = $&delay_shift_ns"
echo "trip_shift_mv = $&trip_shift_mv"
rusage
.endc

.end
