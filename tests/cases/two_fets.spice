* Test case: one nfet and one pfet in a subcircuit, biased in saturation by the bench below.
* Used by the op-point reader and by its independent checks (DC slope, AC input admittance).
.subckt pair dn gn dp gp vdd vss
XMN dn gn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XMP dp gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends pair
VDD vdd 0 1.8
VGN gn 0 0.8
VDN dn 0 0.9
VGP gp 0 0.6
VDP dp 0 0.9
X1 dn gn dp gp vdd 0 pair
