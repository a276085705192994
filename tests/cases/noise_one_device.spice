* Test case: the drain-current noise of one device alone, at a given Vgs and Vds (the test writes
* setup.spice: .lib, .temp, .param vgs vds; and device.spice: the instance line as XD d g 0 0).
* The drain current is made a voltage by a CCVS of 1 V/A; noise1.raw holds its density.
.include setup.spice
VG g 0 dc {vgs} ac 1
VD d 0 {vds}
.include device.spice
H1 out 0 VD 1
.control
noise v(out) VG dec 20 1e5 1e8
setplot noise1
set filetype=ascii
write noise1.raw
.endc
.end
