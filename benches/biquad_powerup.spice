* biquad power-up bench: every bias line and high-impedance node at its .op value, then a transient
* in which VDD ramps from 0 and every source that comes from the supply ramps with it; the
* transient's settled values against the .op (heliq/benches/powerup.py gates them).
* The runner (heliq/benches/powerup.py) writes beside this deck:
*   setup.spice   .lib corner, .temp, .param vdd iref vcn vcp vcqn vcqp von vop iinn iinp tramp, .options
*                 (integration method and reltol of spec/limits.toml [biquad.powerup])
*   biquad.spice  the netlist under test (subckt biquad and its children)
*   powerup.spice the control variables: set nodes = ( ... ) (the nodes written), set waves = ( v(...) ... )
*                 (the same as vectors), let tc0 / tc1 / tend (the check times and the end of the
*                 settling run, s), let tstep / tsim / tmax (print step, simulated time, largest step).
*                 tsim runs two largest steps past tend: ngspice shortens its last step to land on
*                 tsim and the values at that point jump by up to ~0.1 mV (seen on the AC-coupled
*                 qamp nodes), so every transient value is measured at an exact time before it.
* Sources: each holds its DC value for the .op and ramps linearly from 0 to it over tramp in the
* transient (ngspice takes a source's dc value for op, its transient function for tran).
*   IREF_RAMP  the reference current of biquad_points.spice (IREF) scaled by the VDD ramp
*   VCN VCP VCQN VCQP, VON VOP (the outputs held at a following stage's input voltage), IINN IINP (the
*   input DC currents into the pins, 0 unless the runner is told otherwise): scaled by the ramp too.
* Written to powerup.txt (nothing else decides the verdict), 13 digits a value: a line "node <name>"
* before each node's values, each value a line "<key> = <value>": op (after the .op), c0, c1, ce
* (the transient at tc0, tc1, tend); last "tlast = <t>", the time of the transient's last point (a
* run that stopped early ends before tsim). Each vector is unset before it is made, so a node
* ngspice does not know, or a failed measure, writes no line: the runner reads it as missing.
* powerup_wave.txt: the transient of every node (time, then one column a node in the order of nodes),
* from which the runner reads when each node entered its .op's tolerance band.
.include setup.spice
.include biquad.spice
.include powerup.spice

VDD vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
IREF_RAMP vdd ibias dc {iref} pwl(0 0 {tramp} {iref})
VCN vcn 0 dc {vcn} pwl(0 0 {tramp} {vcn})
VCP vcp 0 dc {vcp} pwl(0 0 {tramp} {vcp})
VCQN vcqn 0 dc {vcqn} pwl(0 0 {tramp} {vcqn})
VCQP vcqp 0 dc {vcqp} pwl(0 0 {tramp} {vcqp})
IINN 0 iinn dc {iinn} pwl(0 0 {tramp} {iinn})
IINP 0 iinp dc {iinp} pwl(0 0 {tramp} {iinp})
VON ion 0 dc {von} pwl(0 0 {tramp} {von})
VOP iop 0 dc {vop} pwl(0 0 {tramp} {vop})
X1 vdd 0 iinn iinp ion iop vcn vcp vcqn vcqp ibias biquad

.control
set wr_singlescale
set numdgt = 13
echo "* biquad power-up bench" > powerup.txt
op
foreach n $nodes
  echo "node $n" >> powerup.txt
  unlet op
  let op = v($n)
  print op >> powerup.txt
end
destroy all
tran $&tstep $&tsim 0 $&tmax
foreach n $nodes
  echo "node $n" >> powerup.txt
  unlet c0
  unlet c1
  unlet ce
  meas tran c0 find v($n) at=$&tc0
  meas tran c1 find v($n) at=$&tc1
  meas tran ce find v($n) at=$&tend
  print c0 >> powerup.txt
  print c1 >> powerup.txt
  print ce >> powerup.txt
end
wrdata powerup_wave.txt $waves
unlet tlast
let tlast = time[length(time) - 1]
print tlast >> powerup.txt
* the last line: the run got here (heliq.runs.run_ngspice fails a run without this file)
echo done > ngspice.done
.endc
.end
