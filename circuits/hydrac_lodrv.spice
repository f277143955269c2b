* ============================================================================
* hydrac_lodrv.spice  LO pulse-line driver, three tapered inverters
* ============================================================================
* The line carries the pulse inverted: each cell's switch-gate driver is an
* inverter on it (hydrac_cell).

.subckt hydrac_lodrv in out vdd vss

* first stage, the load that the clock generator's output was drawn for
XMP1 mid1 in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=42.0  l=0.15 ad=12.18 as=12.18 pd=44.32  ps=44.32  nf=4
XMN1 mid1 in   vss  vss  sky130_fd_pr__nfet_01v8 w=14.0  l=0.15 ad=4.06  as=4.06  pd=15.16  ps=15.16  nf=2

* second stage, twice the first
XMP2 mid2 mid1 vdd  vdd  sky130_fd_pr__pfet_01v8 w=84.0  l=0.15 ad=24.36 as=24.36 pd=88.64  ps=88.64  nf=8
XMN2 mid2 mid1 vss  vss  sky130_fd_pr__nfet_01v8 w=28.0  l=0.15 ad=8.12  as=8.12  pd=30.32  ps=30.32  nf=4

* Output stage, twice the second, for about 480 fF of line and gates behind
* 65 ohm: 63 driver inputs of 3.42 um and 130 fF of wire. The pfet is three
* times the nfet because the far-end rise is the slower edge.
XMP3 out  mid2 vdd  vdd  sky130_fd_pr__pfet_01v8 w=168.0 l=0.15 ad=48.72 as=48.72 pd=174.32 ps=174.32 nf=16
XMN3 out  mid2 vss  vss  sky130_fd_pr__nfet_01v8 w=56.0  l=0.15 ad=16.24 as=16.24 pd=60.64  ps=60.64  nf=8

.ends hydrac_lodrv
