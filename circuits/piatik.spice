* ----------------------------------------------------------------------------
* piatik.spice   Whole uplink macro
* ----------------------------------------------------------------------------

.include circuits/core.spice
.include build/packetizer/packetizer.spice

* The converter core has its own supply pin, so that the packet path's
* current can be metered apart from it. Both pins are tied at the tag's
* storage capacitor.
.subckt piatik isense vref addr2 addr1 addr0 tx_en frame trim3 trim2 trim1 trim0 rst_n piezo event vdda vddd vss

Xcore  isense vref  rst_n  rst   vbn   vbp   trim3 trim2 trim1 trim0 vdda vss core
Xpkt   clk    rst   tx_en  addr2 addr1 addr0 frame rst_n data ring_en vddd vss packetizer
Xring  ring_en rst_n clk  vbn   vbp   vddd  vss                            ring
Xmod   data   piezo vddd   vss                                              modulator

* event qualifier
* rst is also high through the power-on hold and for one extension after
* rst_n rises. armed is set at the end of that first reset, so event carries
* the comparator's trips only.
Xarm   rst    vddd  rst_n  vss   vss   vddd  vddd  armed                     sky130_fd_sc_hd__dfrtn_1
Xeout  rst    armed vss    vss   vddd  vddd  event                           sky130_fd_sc_hd__and2_2

* estimated wiring between blocks
Cw1    rst    vss   10f
Cw2    clk    vss   8f
Cw3    data   vss   8f
Cw4    ring_en vss  6f
Cw5    vbn    vss   10f
Cw6    vbp    vss   10f
Cw7    piezo  vss   20f

.ends piatik
