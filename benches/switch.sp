Modulator switch on-resistance with 10 uA into the piezo
* ----------------------------------------------------------------------------
* switch.sp   Modulator switch on-resistance, data high then low
* ----------------------------------------------------------------------------

.param   idc=10u  rp=3552
.csparam idc={idc} rp={rp}

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

* data high for 4 us, then low
Vdata  ds     0      pwl(0 {vdd} 4u {vdd} 4.005u 0)
Rdata  ds     data   1k

* piezo with a dc current
Cp     piezo  0      62.75p
Rp     piezo  0      {rp}
Idc    0      piezo  {idc}

Xdut   data   piezo  vdd    0      modulator

.save v(piezo) v(data)

.control
tran 5n 8u
let vhigh = -1
let vlow  = -1
meas tran vhigh avg v(piezo) from=3u to=4u
meas tran vlow  avg v(piezo) from=7u to=8u

if (vhigh > 0) & (vlow > vhigh)
  let ron  = 1/(idc/vhigh - idc/vlow)
  let rm   = 1/(idc/vlow - 1/rp)
  let vhigh_mv = vhigh*1e3
  let vlow_mv  = vlow*1e3
  echo "ron_ohm = $&ron"
  echo "rm_ohm = $&rm"
  echo "vhigh_mv = $&vhigh_mv"
  echo "vlow_mv = $&vlow_mv"
else
  echo "error: piezo levels not measured"
end
rusage
.endc
.end
