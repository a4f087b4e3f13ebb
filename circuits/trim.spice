* ----------------------------------------------------------------------------
* trim.spice   Binary gain trim array on the integrating node
* ----------------------------------------------------------------------------

.subckt trim vint trim3 trim2 trim1 trim0 vss

* unit capacitors
* Every unit is its own instance, so that each draws its own mismatch and the
* layout can place them about a common centroid. A unit is about 3% of the
* capacitance on vint at the reset code, one trim step, and the units carry
* the top plate on vint so that the switches see only the bottom plates.
XU8A vint bottom8 sky130_fd_pr__cap_mim_m3_1  w=1.75 l=1.75                                     $ 7.3 fF at tt
XU8B vint bottom8 sky130_fd_pr__cap_mim_m3_1  w=1.75 l=1.75
XU8C vint bottom8 sky130_fd_pr__cap_mim_m3_1  w=1.75 l=1.75
XU8D vint bottom8 sky130_fd_pr__cap_mim_m3_1  w=1.75 l=1.75
XU8E vint bottom8 sky130_fd_pr__cap_mim_m3_1  w=1.75 l=1.75
XU8F vint bottom8 sky130_fd_pr__cap_mim_m3_1  w=1.75 l=1.75
XU8G vint bottom8 sky130_fd_pr__cap_mim_m3_1  w=1.75 l=1.75
XU8H vint bottom8 sky130_fd_pr__cap_mim_m3_1  w=1.75 l=1.75
XU4A vint bottom4 sky130_fd_pr__cap_mim_m3_1  w=1.75 l=1.75
XU4B vint bottom4 sky130_fd_pr__cap_mim_m3_1  w=1.75 l=1.75
XU4C vint bottom4 sky130_fd_pr__cap_mim_m3_1  w=1.75 l=1.75
XU4D vint bottom4 sky130_fd_pr__cap_mim_m3_1  w=1.75 l=1.75
XU2A vint bottom2 sky130_fd_pr__cap_mim_m3_1  w=1.75 l=1.75
XU2B vint bottom2 sky130_fd_pr__cap_mim_m3_1  w=1.75 l=1.75
XU1  vint bottom1 sky130_fd_pr__cap_mim_m3_1  w=1.75 l=1.75

* fixed unit
* The sixteenth place of the array, tied as part of the integrating
* capacitance, keeps the centroid of every weight at the array's centre.
XU0  vint vss     sky130_fd_pr__cap_mim_m3_1  w=1.75 l=1.75

* bottom-plate switches
* The gates are static. An off unit's bottom plate follows vint up each ramp
* by about 0.55 V, so the switch is sized for leakage at that drain voltage:
* W 0.42, L 4 leaks 0.75 pA at ff and 70 C, a third of L 2. It is still
* under 100 kohm on, which settles 8 units within the reset's first 30 ns.
* When vint is reset an off bottom plate is pushed below vss by what it lost
* up the ramp, and the switch then conducts from vss until the plate is back
* at its start, so no charge is lost from the array over a period.
XS8  bottom8 trim3 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4  bottom4 trim2 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2  bottom2 trim1 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1  bottom1 trim0 vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends trim
