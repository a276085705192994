* Test case: gm of both devices of two_fets.spice as the slope of a DC sweep of the gate
* (+-5 mV central difference), independent of the op point's small-signal gm.
* The test writes setup.spice (.lib, .temp) beside this deck.
.include setup.spice
.include two_fets.spice
.control
dc vgn 0.795 0.805 0.005
let gmn = (i(vdn)[0] - i(vdn)[2]) / 0.01
echo "gm_n $&gmn" > meas.txt
dc vgp 0.595 0.605 0.005
let gmp = (i(vdp)[0] - i(vdp)[2]) / 0.01
echo "gm_p $&gmp" >> meas.txt
.endc
.end
