Converter core: current drawn from vint, held and ramping with the trim array off
* ----------------------------------------------------------------------------
* leakage.sp   Reset switch and trim array leakage from vint
* ----------------------------------------------------------------------------

.include circuits/core.spice

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

* vint held at 0.55 V through the sensor port
* A source takes the sensor's place because a floating vint settles where
* its leakage is zero and would show none.
Vhold  hs     0      0.55
Rhold  hs     vint   10k
Csens  vint   0      10f

* threshold above vint, so the comparator stays low and rst with it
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

* sensor, off while vint is held
Isens  0      vint   0

* trim at code 1111 while vint is held, 0000 for the ramp
* With every unit on, no bottom plate floats in the held run. A floating
* plate is lifted with vint at the release and would leak for seconds,
* which would read here as DC current, while its own share is judged on
* the ramp below.
Vtrim  ts     0      {vdd}
Rt3    ts     trim3  1k
Rt2    ts     trim2  1k
Rt1    ts     trim1  1k
Rt0    ts     trim0  1k

Xdut   vint vref rst_n rst vbn vbp trim3 trim2 trim1 trim0 vdd 0  core

* off-switch replicas
* Copies of a unit's switch with the unit's bottom plate on their drains, so
* that their current is the switch's own on the extracted core too, whose
* devices carry no names. Every unit cell is drawn alike, and the extracted
* netlist names the plate of the one-unit weight alone, so that plate
* stands for all fifteen. The copy with its gate at -0.5 V conducts nothing
* but draws the same charging current of its drain capacitance and the
* solver's gmin, so the difference of the two is the channel's leakage. The
* drain junction's own leakage, under 0.1 pA at ff, is left out with gmin.
Ecopy  drain  0      xdut.xtrim.bottom1  0  1
Vsense drain  switch 0
XR1    switch 0      0      0    sky130_fd_pr__nfet_01v8  w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vshut  shut   0      -0.5
Vcopy  drain  copy   0
XR2    copy   shut   0      0    sky130_fd_pr__nfet_01v8  w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.save v(vint) v(rst) v(vdd) v(vbn) i(vhold) v(xdut.xtrim.bottom1) i(vsense) i(vcopy)

.control
tran 10n 100u 0 0.2u
write leakage.raw v(vint) v(rst) v(vdd) v(vbn) i(vhold)

* settled rail and bias, reset off
let i_hold = 1
let rst_max = 10
let vdd_min = 0
let vdd_max = 10
let vbn_min = 0
let vbn_max = 10
meas tran i_hold  avg i(vhold) from=80u to=100u
meas tran rst_max max v(rst) from=80u to=100u
meas tran vdd_min min v(vdd) from=80u to=100u
meas tran vdd_max max v(vdd) from=80u to=100u
meas tran vbn_min min v(vbn) from=80u to=100u
meas tran vbn_max max v(vbn) from=80u to=100u
if rst_max > 0.1
  echo "error: reset not off while the leakage is measured"
  quit 1
end
if (vdd_max - vdd_min > 1e-3) | (vbn_max - vbn_min > 1e-3) | (vbn_min < 0.3)
  echo "error: rail or bias not settled while the leakage is measured"
  quit 1
end

* The source's own current is negative when vint draws from it.
let leak_pa = -i_hold * 1e12
echo "leak_pa = $&leak_pa"
set reset_leak = "$&leak_pa"

* trim array off, vint ramping at 1 nA from a clean reset to the trip
* An off unit's bottom plate follows vint up the ramp, so its switch leaks
* only then, and a DC bench sees none of it. Of the charge a switch takes
* from its plate, vint gives the share Cu/(Cu + Cbottom), which is the
* plate's swing over vint's in the same ramp, the device's Cu and the
* extracted Cbottom with the drain junction included.
alter isens dc = 1n
alter rhold = 1e15
alter vtrim dc = 0
* The run pauses after the power-on hold and ends 3.1 us after the trip,
* so that a capacitor of the wrong size still trips and is judged by the
* gain rows, while a right one does not simulate the idle time behind it.
stop when time > 6u
tran 10n 1m 0 0.2u
delete all
stop when v(rst) > 0.9
resume
let end_at = time[length(time) - 1] + 3.1e-6
delete all
stop when time > $&end_at
resume
meas tran released when v(rst)=0.9 fall=1
meas tran trip when v(rst)=0.9 rise=1
if trip < released
  echo "error: no trip after the release"
  quit 1
end
let ramp_from = released + 1u
let ramp_to = trip - 1u
meas tran vint_from find v(vint) at=ramp_from
meas tran vint_to find v(vint) at=ramp_to
meas tran bottom_from find v(xdut.xtrim.bottom1) at=ramp_from
meas tran bottom_to find v(xdut.xtrim.bottom1) at=ramp_to
let share = (bottom_to - bottom_from) / (vint_to - vint_from)
let switches = 15 * (i(vsense) - i(vcopy))
meas tran switch_mean avg switches from=ramp_from to=ramp_to
let array_leak_pa = share * switch_mean * 1e12
let leak_total_pa = $reset_leak + array_leak_pa

* plate below vss after the reset
* The plate returns from the trip short of what it lost up the ramp, so the
* reset leaves it below vss and its switch conducts from vss until the next
* ramp. The charge of that return flow over the reset is the ramp's own.
let reset_to = trip + 3u
meas tran bottom_low min v(xdut.xtrim.bottom1) from=trip to=reset_to
meas tran return_charge integ switches from=trip to=reset_to
let bottom_low_mv = bottom_low * 1e3
let return_fc = -return_charge * 1e15
let ramp_fc = switch_mean * (ramp_to - ramp_from) * 1e15
let share_pct = share * 100
print share_pct array_leak_pa leak_total_pa bottom_low_mv return_fc ramp_fc
rusage all
.endc
.end
