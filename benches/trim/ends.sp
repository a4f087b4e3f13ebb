Drawn core at one trim code: linearity from 1 to 5 nA and supply shift
* ----------------------------------------------------------------------------
* ends.sp   Converter core at an end code, currents and sources
* ----------------------------------------------------------------------------

.include circuits/core.spice
.param code=0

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
Isens  0      vint   3n
Rsens  vint   0      100G
Csens  vint   0      10f
Vref   vrs    0      0.6
Rref   vrs    vref   10k
Vrst   rsts   0      pwl(0 0 5u 0 5.005u {vdd})
Rrst   rsts   rst_n  1k

* trim pins from the source, which the control block steps
Bt3    t3     0      v = {bit3} * v(src)
Bt2    t2     0      v = {bit2} * v(src)
Bt1    t1     0      v = {bit1} * v(src)
Bt0    t0     0      v = {bit0} * v(src)
Rt3    t3     trim3  1k
Rt2    t2     trim2  1k
Rt1    t1     trim1  1k
Rt0    t0     trim0  1k

* loads: ring mirrors, packetizer start, event qualifier and gate
Xstart rst    vdd    rst_n  0  0  vdd  vdd  q  sky130_fd_sc_hd__dfrtp_1
Xarm   rst    vdd    rst_n  0  0  vdd  vdd  armed  sky130_fd_sc_hd__dfrtn_1
Xgate  rst    armed  0  0  vdd  vdd  event  sky130_fd_sc_hd__and2_2
Cload  vbn    0      10f
Cload2 vbp    0      10f

Xdut   vint vref rst_n rst vbn vbp trim3 trim2 trim1 trim0 vdd 0  core

.save v(event)
.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* currents at the corner's source, then 3 nA at each source limit
* Each run pauses at the edges of event after 6 us, past the power-on hold,
* and ends 20 ns after the second conversion's rise.
compose currents values 1e-9 2e-9 3e-9 4e-9 5e-9 3e-9 3e-9
compose lengths  values 1.6e-3 0.8e-3 0.55e-3 0.42e-3 0.34e-3 0.55e-3 0.55e-3
let sources = vector(7)
let sources = sources * 0 + supply
let sources[5] = 1.62
let sources[6] = 1.98
let index = 0
while index < length(currents)
  let current = currents[index]
  let record  = lengths[index]
  let source  = sources[index]
  alter isens dc = $&current
  alter vsrc dc = $&source
  alter vrst pwl = [ 0 0 5u 0 5.005u $&source ]
  delete all
  stop when time > 6u
  tran 10n $&record 0 0.5u
  delete all
  stop when v(event) > 0.9
  resume
  delete all
  stop when v(event) < 0.9
  resume
  delete all
  stop when v(event) > 0.9
  resume
  let end_at = time[length(time) - 1] + 20e-9
  delete all
  stop when time > $&end_at
  resume
  let index = index + 1
  wrdata ends_{$&index}.txt v(event)
end

rusage all
.endc
.end
