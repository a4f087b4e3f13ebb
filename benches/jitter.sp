Piatik comparator: period jitter at 3 nA, estimated from .noise
* ----------------------------------------------------------------------------
* jitter.sp   Comparator period jitter at 3 nA from .noise
* ----------------------------------------------------------------------------

* An estimate: ngspice has no periodic noise analysis and its devices are
* silent in transient, so the comparator's input noise is taken from .noise
* at a held input and turned into time through the integrator's slope. The
* reset's kT/C and the sensor's own shot noise are not included.

* sensor current, its period, extracted wiring on vint
.csparam isense = 3n
.csparam period = 48u
.csparam wiring = 43.9f

* supply
Vsrc    src   0     {vdd}
Rfeed   src   vdd   10k
Cstore  vdd   0     1n

Xbias   vbn   vbp   vdd   0     bias

* threshold
Vref    ref   0     0.6
Rref    ref   inn   1k

* integrator node
* The source is replaced by a ramp for the trip and delay, then held below
* the rising trip for the operating point of the noise analysis.
Vhold   hold  0     dc 0.58  pwl(0 0.58  60u 0.61)  ac 1
Vprobe  hold  ramp  0
Rramp   ramp  vint  1k
Csens   vint  0     10f
Xint    vint  0     vdd   0     integrator
Xtrim   vint  vdd   0     0     0     0     trim
Vin     vint  inp   0

Xcmp    inp   inn   out   vbp   vdd   0     comparator

* one-shot trigger input
Xload   out   0     0     vdd   vdd   trig  sky130_fd_sc_hd__inv_1

* Between the two trips the comparator has two operating points. The
* nodeset steers every operating point to the untripped one, which the
* ramp comes from. With b and out alone, ss still landed tripped.
.nodeset v(xcmp.b)=0  v(xcmp.a)=0.5  v(xcmp.s2)={vdd}  v(out)=0  v(vbp)=0.8  v(vbn)=0.55

.control
set num_threads=1

* integrator node capacitance
* Integrator, comparator input and the 10 fF sensor at 1 kHz, plus the
* wiring that the drawn core adds.
op
ac dec 2 1k 10k
let c_vint = imag(i(vprobe)[0]) / (2 * pi * frequency[0]) + wiring
let ramp_end = 65u + 0.04 * c_vint / isense
let record_end = ramp_end + 2u
set capacitance = "$&c_vint"

* static trip, then the 3 nA slope
* A slow ramp to 0.61 V finds the rising trip, a drop below the falling
* trip resets the latch, and a ramp at the slope of 3 nA on vint follows.
alter vhold pwl = [ 0 0.58  60u 0.61  60.02u 0.58  65u 0.58  $&ramp_end 0.62 ]
tran 10n $&record_end 0 50n
meas tran rail avg v(vdd) from=50u to=60u
let half = 0.5 * rail
meas tran rise_static when v(out)=$&half rise=1
meas tran trip_static find v(inp) at=$&rise_static
meas tran cross when v(inp)=v(inn) rise=1 td=65u
meas tran rise when v(out)=$&half rise=1 td=65u
let delay = rise - cross
if delay <= 0
  echo "error: no comparator delay at the 3 nA slope"
  quit 1
end

* noise band
* Input noise slower than one period shifts successive trips alike and
* leaves the period alone. Above 1 / (2 delay), the noise bandwidth of
* averaging over the delay, the comparator does not follow its input.
let band_low = 1 / period
let band_high = 1 / (2 * delay)
let hold_level = trip_static - 5m
set half = "$&half"
set delay = "$&delay"
set band_low = "$&band_low"
set band_high = "$&band_high"

* input noise below the rising trip
* Below the trip the second stage and the inverter are saturated, so the
* noise is referred to the input from node b of the first stage.
alter vhold dc = $&hold_level
op
if v(out) > $half
  echo "error: the held operating point is the tripped one"
  quit 1
end
noise v(xcmp.b) vhold dec 20 $band_low $band_high

* jitter
let sigma_v = inoise_total
let jitter = sigma_v * $capacitance / isense
let c_vint_ff = $capacitance * 1e15
let delay_us = $delay * 1e6
let band_khz = $band_high * 1e-3
let noise_uv = sigma_v * 1e6
let jitter_ns = jitter * 1e9
let jitter_ppm = jitter / period * 1e6
echo "c_vint_ff = $&c_vint_ff"
echo "delay_us = $&delay_us"
echo "band_khz = $&band_khz"
echo "noise_uv = $&noise_uv"
echo "jitter_ns = $&jitter_ns"
echo "jitter_ppm = $&jitter_ppm"
rusage
.endc

.end
