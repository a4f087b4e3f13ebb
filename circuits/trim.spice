* ----------------------------------------------------------------------------
* trim.spice   Binary gain trim array on the integrating node
* ----------------------------------------------------------------------------

.subckt trim vint trim3 trim2 trim1 trim0 vss

* unit cells
* A unit MIM about 3% of the capacitance on vint at the reset code, one trim
* step, with its own switch from its bottom plate to vss. Each weight is that
* many whole cells, so that its bottom-plate capacitance, which an off unit
* leaves on vint in series with the unit, scales with the weight as the
* units do. Every unit is its own instance and draws its own mismatch.
*
* The switches' gates are static. An off unit's bottom plate follows vint up
* each ramp by about 0.55 V, so the switch is sized for leakage at that drain
* voltage: W 0.42, L 4 leaks 0.75 pA at ff and 70 C, a third of L 2. It is
* still under 100 kohm on, so a unit settles within a few ns of the reset.
* When vint is reset, an off plate that leaked down the ramp is pushed below
* vss by what it lost, and its switch then conducts from vss until the plate
* is back, so the array keeps its charge over a period.

XU8A  vint      bottom8a                      sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75                $ 7.3 fF at tt
XS8A  bottom8a  trim3     vss       vss       sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8B  vint      bottom8b                      sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
XS8B  bottom8b  trim3     vss       vss       sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8C  vint      bottom8c                      sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
XS8C  bottom8c  trim3     vss       vss       sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8D  vint      bottom8d                      sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
XS8D  bottom8d  trim3     vss       vss       sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8E  vint      bottom8e                      sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
XS8E  bottom8e  trim3     vss       vss       sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8F  vint      bottom8f                      sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
XS8F  bottom8f  trim3     vss       vss       sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8G  vint      bottom8g                      sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
XS8G  bottom8g  trim3     vss       vss       sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8H  vint      bottom8h                      sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
XS8H  bottom8h  trim3     vss       vss       sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU4A  vint      bottom4a                      sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
XS4A  bottom4a  trim2     vss       vss       sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU4B  vint      bottom4b                      sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
XS4B  bottom4b  trim2     vss       vss       sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU4C  vint      bottom4c                      sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
XS4C  bottom4c  trim2     vss       vss       sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU4D  vint      bottom4d                      sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
XS4D  bottom4d  trim2     vss       vss       sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2A  vint      bottom2a                      sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
XS2A  bottom2a  trim1     vss       vss       sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2B  vint      bottom2b                      sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
XS2B  bottom2b  trim1     vss       vss       sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1   vint      bottom1                       sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
XS1   bottom1   trim0     vss       vss       sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fixed unit
* The sixteenth place of the array, part of the integrating capacitance,
* completes the centroid of the 8, 4 and 2 weights.
XU0   vint      vss                           sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75

.ends trim
