Cost of a packet: the recorded clk and data drivers into their pins' capacitance
* ----------------------------------------------------------------------------
* drivers.sp   Kit inverters playing packet_path's clk and data alone
* ----------------------------------------------------------------------------

.include benches/cost/record_clk.spi
.include benches/cost/record_data.spi

* clock=0 and data=0 hold each signal low
.param clock=1 data=1

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

* clk into seven flip-flop clock pins (1.79 fF each in the tt Liberty)
Bclkb  clkb   0      v = {vdd} - {clock} * v(clk_rec)
Xclk   clkb   0      0      vdd    vdd    clk    sky130_fd_sc_hd__inv_1
Cclk   clk    0      20.5f

* data into the modulator's driver input
Bdatab datab  0      v = {vdd} - {data} * v(data_rec)
Xdata  datab  0      0      vdd    vdd    data   sky130_fd_sc_hd__inv_1
Cdata  data   0      11f

.save v(clk) v(data)

.control
set wr_singlescale
set wr_vecnames
tran 10n 40u 0 50n
wrdata drivers.txt v(clk) v(data)
rusage all
.endc
.end
