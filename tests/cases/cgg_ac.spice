* Test case: total gate capacitance of both devices of two_fets.spice from the AC input
* admittance, Cgg = Im(Y)/w with drain, source and bulk at AC ground (independent of the op
* point's charge-model capacitances). The test writes setup.spice (.lib, .temp) beside this deck.
.include setup.spice
.include two_fets.spice
.control
alter vgn ac = 1
ac lin 1 1e6 1e6
let cggn = imag(-i(vgn)) / (2 * pi * 1e6)
echo "cgg_n $&cggn" > meas.txt
alter vgn ac = 0
alter vgp ac = 1
ac lin 1 1e6 1e6
let cggp = imag(-i(vgp)) / (2 * pi * 1e6)
echo "cgg_p $&cggp" >> meas.txt
.endc
.end
