Piatik bias start-up inside the converter core
* ----------------------------------------------------------------------------
* core_startup.sp   Core's bias start-up after a source step
* ----------------------------------------------------------------------------

.include circuits/core.spice

* supply step from zero
Vsrc    src   0     pwl(0 0 10n {vdd})
Rfeed   src   vdd   10k
Cstore  vdd   0     1n

* vint held below the threshold, reset released with the source
* No conversion runs, because each reset couples into vbn through the
* one-shot's mirror and would read as unsettled bias.
Vhold   hs    0     0.3
Rhold   hs    vint  10k
Csens   vint  0     10f
Vref    vrs   0     0.6
Rref    vrs   vref  10k
Rrst    vdd   rst_n 1k
Xstart  rst   vdd   rst_n 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
Xarm    rst   vdd   rst_n 0 0 vdd vdd armed sky130_fd_sc_hd__dfrtn_1
Xgate   rst   armed 0 0 vdd vdd ev sky130_fd_sc_hd__and2_2

Vbias   vdd   vddb  0
* trim at its reset code 1000
Rt3    src    trim3  1k
Rt2    0      trim2  1k
Rt1    0      trim1  1k
Rt0    0      trim0  1k

Xdut    vint  vref  rst_n rst vbn vbp trim3 trim2 trim1 trim0 vddb 0  core

* ring loads
* The ring's four-unit sink, which the reset joins to vbn, as one device of
* the same area, and ten units on vbp as margin for a PMOS mirror.
XLRN    drn   vbn   0     0     sky130_fd_pr__nfet_01v8  w=6.4 l=3.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
Vrn     drn   0     0
XLRP    drp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8  w=10  l=2  ad=2.9   as=2.9   pd=20.58 ps=20.58
Vrp     vdd   drp   0

* Iref copy
* A unit NMOS whose drain is held at vbn copies Iref, so the settling seen
* is that of the reference and not of a mirror's drain voltage.
Ecopy   dcopy 0     vbn   0     1
Vcopy   dcopy dref  0
XLC     dref  vbn   0     0     sky130_fd_pr__nfet_01v8  w=1   l=2  ad=0.29  as=0.29  pd=2.58  ps=2.58

.save v(vdd) i(vcopy) i(vbias)

.control
set num_threads=1
tran 20n 100u 0 0.2u uic

* final values
let rail_end = -1
let iref_end = -1
let ibias_end = -1
meas tran rail_end avg v(vdd) from=95u to=100u
meas tran iref_end avg i(vcopy) from=95u to=100u
meas tran ibias_end avg i(vbias) from=95u to=100u
if rail_end < 0 or ibias_end < 0 or iref_end < -0.5
  echo "error: final rail, Iref or supply current not measured"
  quit 1
end

* rail at 90 percent
let rail_below = v(vdd) lt 0.9 * rail_end
let rail_time = vecmax(rail_below * time)

* Iref settled within 5 percent
* A bias that never leaves its zero state gets the record's length.
let time_us = 100
if iref_end > 20e-9
  let outside = abs(i(vcopy) - iref_end) gt 0.05 * iref_end
  let settle_time = vecmax(outside * time)
  let time_us = 0
  if settle_time > rail_time
    let time_us = (settle_time - rail_time) * 1e6
  end
end

let iref_na = iref_end * 1e9
let i_core_ua = ibias_end * 1e6
let rail_us = rail_time * 1e6
echo "time_us = $&time_us"
echo "iref_na = $&iref_na"
echo "i_core_ua = $&i_core_ua"
echo "rail_90_us = $&rail_us"
rusage
.endc

.end
