Cost of a packet: modulator and piezo driven by a recorded data over the packet_path window
* ----------------------------------------------------------------------------
* modulator.sp   Modulator fed packet_path's data through a kit inverter
* ----------------------------------------------------------------------------

.include benches/cost/record_data.spi

* active=0 holds data low
.param active=1

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

* data
Binv   datab  0      v = {vdd} - {active} * v(data_rec)
Xinv   datab  0      0      vdd    vdd    data   sky130_fd_sc_hd__inv_1
Cw2    data   0      8f

* modulator and piezo
Xmod   data   piezo  vdd    0      modulator
Cp     piezo  0      62.75p
Rp     piezo  0      3552

.save v(data) v(piezo)

.control
set wr_singlescale
set wr_vecnames
tran 10n 40u 0 50n
wrdata modulator.txt v(data) v(piezo)
rusage all
.endc
.end
