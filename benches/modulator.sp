Modulator carrier depth with a 2 MHz piezo current
* ----------------------------------------------------------------------------
* modulator.sp   Carrier amplitude, idle and modulated, 1 us bits
* ----------------------------------------------------------------------------

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

* data: a cell output, bits of 1 us from 3 us on
Vbits  bs     0      pulse(0 {vdd} 3u 5n 5n 995n 2u)
Rbits  bs     bits   1k
Xdrv   bits   0      0      vdd    vdd    data   sky130_fd_sc_hd__buf_1

* piezo with its incident current
Cp     piezo  0      62.75p
Rp     piezo  0      3552
Icar   0      piezo  sin(0 10u 2meg)

Xdut   data   piezo  vdd    0      modulator

.save v(piezo) v(data)

.control
tran 2n 9u 0 5n

* last carrier cycle of a 0 bit and of a 1 bit
let idle_max = -1
let idle_min = 1
let mod_max  = -1
let mod_min  = 1
meas tran idle_max max v(piezo) from=6.5u  to=7u
meas tran idle_min min v(piezo) from=6.5u  to=7u
meas tran mod_max  max v(piezo) from=7.45u to=7.95u
meas tran mod_min  min v(piezo) from=7.45u to=7.95u

let amp_idle = (idle_max - idle_min)/2
let amp_mod  = (mod_max - mod_min)/2
if (amp_idle > 0) & (amp_mod > 0)
  let amp_idle_mv = amp_idle*1e3
  let amp_mod_mv  = amp_mod*1e3
  let depth_pct   = 100*(amp_idle - amp_mod)/(amp_idle + amp_mod)
  echo "amp_idle_mv = $&amp_idle_mv"
  echo "amp_mod_mv = $&amp_mod_mv"
  echo "depth_pct = $&depth_pct"
else
  echo "error: carrier amplitude not measured"
end
rusage
.endc
.end
