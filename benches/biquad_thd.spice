* biquad distortion bench: a sine input current at one amplitude, the output current's harmonics.
* The runner (heliq/benches/dr.py) writes setup.spice (.lib, .temp, .param vdd iref vcn vcp vcqn vcqp von
* vop amp ftone, .csparam tstep tstart tstop ftone) and biquad.spice beside this deck. The input is
* amp peak in all, half into IINN and half into IINP, in phase. Outputs held at von / vop.
* The output current is made a voltage by two CCVS of 1 V/A in series (nout).
* The output is interpolated onto the tstep grid (option interp): a uniform grid from tstart + tstep
* to tstop, a whole number of tone periods, for the runner's own DFT.
* Written: four.txt (ngspice's Fourier table of v(nout) over the last period of the tone) and
* tran_out.txt (wrdata: time, v(nout) over the periods kept, tstart to tstop).
.include setup.spice
.include biquad.spice

VDD vdd 0 {vdd}
IREF vdd ibias {iref}
VCN vcn 0 {vcn}
VCP vcp 0 {vcp}
VCQN vcqn 0 {vcqn}
VCQP vcqp 0 {vcqp}
IINN 0 iinn dc {iinn} sin({iinn} {amp/2} {ftone})
IINP 0 iinp dc {iinp} sin({iinp} {amp/2} {ftone})
VON ion 0 {von}
VOP iop 0 {vop}
* the interface levels as a starting guess: the op of a stage fed DC by its driver can otherwise
* fall into a state with the Gm3 loop off (IOUTN is held at a next IINN, IOUTP at a next IINP)
.nodeset v(iinn)={von} v(iinp)={vop}
X1 vdd 0 iinn iinp ion iop vcn vcp vcqn vcqp ibias biquad
HN hn 0 VON 1
HO nout hn VOP 1

.control
set nfreqs=10
option interp
tran $&tstep $&tstop $&tstart
fourier $&ftone v(nout) > four.txt
wrdata tran_out.txt v(nout)
* the last line: the run got here (heliq.runs.run_ngspice fails a run without this file)
echo done > ngspice.done
.endc
.end
