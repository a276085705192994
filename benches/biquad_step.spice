* biquad step bench: the transient response of the output current to a small input current step,
* at one control setting: the independent check of f0 and Q (ringing frequency and decay).
* The runner (heliq/benches/biquad.py) writes setup.spice (.lib, .temp, .param vdd iref vcn vcp
* vcqn vcqp von vop istep t0, .csparam tstep tstop t0 nhold) and biquad.spice beside this deck.
* Outputs held as in biquad_points.spice (at von / vop, then nhold re-solves at IINN / IINP).
* Written: step.txt (time, output current) and step_meas.txt (t_step: when the step starts).
.include setup.spice
.include biquad.spice

VDD vdd 0 {vdd}
IREF vdd ibias {iref}
VCN vcn 0 {vcn}
VCP vcp 0 {vcp}
VCQN vcqn 0 {vcqn}
VCQP vcqp 0 {vcqp}
IINN 0 iinn dc {iinn} pulse({iinn} {iinn+istep/2} {t0} 0.1n 0.1n 1 2)
IINP 0 iinp dc {iinp} pulse({iinp} {iinp+istep/2} {t0} 0.1n 0.1n 1 2)
VON ion 0 {von}
VOP iop 0 {vop}
* the interface levels as a starting guess: the op of a stage fed DC by its driver can otherwise
* fall into a state with the Gm3 loop off (IOUTN is held at a next IINN, IOUTP at a next IINP)
.nodeset v(iinn)={von} v(iinp)={vop}
X1 vdd 0 iinn iinp ion iop vcn vcp vcqn vcqp ibias biquad

.control
set wr_singlescale
op
* (a fixed count by repeat: a vector made by let lives in the plot of the last analysis, so a
* while-loop counter is lost at the next op)
repeat $&nhold
  let vn = v(iinn)
  let vp = v(iinp)
  alter von dc = $&vn
  alter vop dc = $&vp
  op
end
tran $&tstep $&tstop
let y = -(i(von) + i(vop))
wrdata step.txt y
echo "t_step $&t0" > step_meas.txt
* the last line: the run got here (heliq.runs.run_ngspice fails a run without this file)
echo done > ngspice.done
.endc
.end
