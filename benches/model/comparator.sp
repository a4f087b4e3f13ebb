Model parameters: comparator trip, hysteresis and delays on ramps
* ----------------------------------------------------------------------------
* comparator.sp   Comparator trip and delays at the 1 and 5 nA slopes
* ----------------------------------------------------------------------------

* slope_slow and slope_fast (V/s) come from the measured capacitance

* supply
Vsrc    src   0     {vdd}
Rfeed   src   vdd   10k
Cstore  vdd   0     1n

Xbias   vbn   vbp   vdd   0     bias

* threshold
Vref    ref   0     0.6
Rref    ref   inn   10k

* integrator node
* A ramp from 0 V at each slope up to 0.66 V, each ending in a 20 ns drop
* to 0 V, then a slow triangle at 0.5 mV/us for the static trip points.
.param top = 0.66
.param t_slow = {top / slope_slow}
.param t_fast = {top / slope_fast}
.param s1 = 10u
.param s2 = {s1 + t_slow}
.param s3 = {s2 + 10u}
.param s4 = {s3 + t_fast}
.param s5 = {s4 + 10u}
.csparam s1 = {s1}
.csparam s2 = {s2}
.csparam s3 = {s3}
.csparam s4 = {s4}
.csparam s5 = {s5}
Vramp   ramp  0     pwl(0 0  {s1} 0  {s2} {top}  {s2 + 20n} 0
+                       {s3} 0  {s4} {top}  {s4 + 20n} 0
+                       {s5} 0.57  {s5 + 1u} 0.57  {s5 + 121u} 0.63  {s5 + 241u} 0.57)
Rramp   ramp  vint  1k
Xint    vint  0     vdd   0     integrator
Xtrim   vint  vdd   0     0     0     0     trim

* one-shot as the load, held in reset so that its output stays quiet
Xone    out   0     rst   vbn   vdd   0     oneshot

Xcmp    vint  inn   out   vbp   vdd   0     comparator

.save v(vdd) v(vint) v(out)

.control
set num_threads=1
let stop = s5 + 242u
let t_static = s5 + 1u
let t_drop_slow = s2 - 1u
let t_drop_fast = s4 - 1u
tran 10n $&stop 0 50n
meas tran rail avg v(vdd) from=2u to=9u
let half = 0.5 * rail

* static trip points on the slow triangle
meas tran rise_static when v(out)=$&half rise=1 td=$&t_static
meas tran trip_up find v(vint) at=$&rise_static
meas tran fall_static when v(out)=$&half fall=1 td=$&rise_static
meas tran trip_down find v(vint) at=$&fall_static

* delays from the static trip point
meas tran cross_slow when v(vint)=$&trip_up rise=1 td=$&s1
meas tran rise_slow when v(out)=$&half rise=1 td=$&s1
meas tran cross_fast when v(vint)=$&trip_up rise=1 td=$&s3
meas tran rise_fast when v(out)=$&half rise=1 td=$&s3
meas tran drop_slow when v(vint)=$&trip_down fall=1 td=$&t_drop_slow
meas tran fall_slow when v(out)=$&half fall=1 td=$&t_drop_slow
meas tran drop_fast when v(vint)=$&trip_down fall=1 td=$&t_drop_fast
meas tran fall_fast when v(out)=$&half fall=1 td=$&t_drop_fast

let delay_slow_ns = (rise_slow - cross_slow) * 1e9
let delay_fast_ns = (rise_fast - cross_fast) * 1e9
let fall_slow_ns = (fall_slow - drop_slow) * 1e9
let fall_fast_ns = (fall_fast - drop_fast) * 1e9
let trip_mv = trip_up * 1e3
let hysteresis_mv = (trip_up - trip_down) * 1e3
echo "trip_mv = $&trip_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "delay_slow_ns = $&delay_slow_ns"
echo "delay_fast_ns = $&delay_fast_ns"
echo "fall_slow_ns = $&fall_slow_ns"
echo "fall_fast_ns = $&fall_fast_ns"
rusage
.endc
.end
