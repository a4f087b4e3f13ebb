Converter core: capacitance from rst to vint
* ----------------------------------------------------------------------------
* coupling.sp   Reset line coupling into the integrating node
* ----------------------------------------------------------------------------

.include circuits/core.spice

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

* vint held below the threshold, rst driven with the reset off
Vhold  vint   0      dc 0.3 ac 0
Vref   vref   0      0.6
Vrstn  rst_n  0      {vdd}
Vrst   rst    0      dc 0 ac 1

* ring mirror loads
Cload  vbn    0      10f
Cload2 vbp    0      10f

* trim at its reset code 1000
Rt3    src    trim3  1k
Rt2    0      trim2  1k
Rt1    0      trim1  1k
Rt0    0      trim0  1k

Xdut   vint vref rst_n rst vbn vbp trim3 trim2 trim1 trim0 vdd 0  core

.control
* The current that rst pushes into the held vint at 1 MHz is j w C, with the
* reset switch's own overlap included.
ac lin 1 1meg 1meg
let rst_vint_ff = imag(i(vhold)) / (2 * pi * 1e6) * 1e15
print rst_vint_ff
rusage
.endc
.end
