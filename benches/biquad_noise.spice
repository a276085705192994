* biquad noise bench: the output current noise density at one setting, swept past the band.
* The runner (heliq/benches/dr.py) writes setup.spice (.lib, .temp, .param vdd iref vcn vcp vcqn vcqp von vop,
* .csparam nstart nstop npd ftail0 ftail1 ntail) and biquad.spice beside this deck. Outputs held at von / vop (no re-solve).
* The output current (into IOUTN plus into IOUTP) is made a voltage by two CCVS of 1 V/A in series.
* The sweep (dec npd from nstart to nstop) runs one grid point past the band's top: a dec sweep
* never lands on its stop, so the runner integrates the density over the band with its ends
* interpolated onto the band edges.
* A second run (lin, ntail points from ftail0 = the band's top to ftail1 = the sweep's last point)
* gives ngspice's integral over the part of the sweep past the band.
* Written: noise1.raw (ASCII: the output noise density, A/sqrt(Hz), in all and per device and noise
* source: the noise summary) and noise_meas.txt (onoise_total: ngspice's own integral, A rms, over the
* whole sweep; onoise_tail: over the tail past the band; together they cross-check the runner's
* integral over the band).
.include setup.spice
.include biquad.spice

VDD vdd 0 {vdd}
IREF vdd ibias {iref}
VCN vcn 0 {vcn}
VCP vcp 0 {vcp}
VCQN vcqn 0 {vcqn}
VCQP vcqp 0 {vcqp}
IINN 0 iinn dc {iinn} ac 0.5
IINP 0 iinp dc {iinp} ac 0.5
VON ion 0 {von}
VOP iop 0 {vop}
* the interface levels as a starting guess: the op of a stage fed DC by its driver can otherwise
* fall into a state with the Gm3 loop off (IOUTN is held at a next IINN, IOUTP at a next IINP)
.nodeset v(iinn)={von} v(iinp)={vop}
X1 vdd 0 iinn iinp ion iop vcn vcp vcqn vcqp ibias biquad
HN hn 0 VON 1
HO nout hn VOP 1

.control
noise v(nout) IINN dec $&npd $&nstart $&nstop 1
setplot noise1
set filetype=ascii
write noise1.raw
setplot noise2
let tot = onoise_total
echo "onoise_total $&tot" > noise_meas.txt
destroy all
noise v(nout) IINN lin $&ntail $&ftail0 $&ftail1 1
setplot noise2
let tail = onoise_total
echo "onoise_tail $&tail" >> noise_meas.txt
* the last line: the run got here (heliq.runs.run_ngspice fails a run without this file)
echo done > ngspice.done
.endc
.end
