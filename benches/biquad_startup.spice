* biquad start-up bench (issue 24, spec/limits.toml [biquad.startup]): every bias line, AC-coupled
* gate and output DC current against its settled (.op) value while VDD ramps linearly from 0.
* The runner (heliq/benches/startup.py) writes beside this deck:
*   setup.spice   .lib corner, .temp, .param vdd iref vcn vcp vcqn vcqp von vop iinn iinp tramp,
*                 .options (the biquad benches' reltol)
*   biquad.spice  the netlist under test (subckt biquad and its children)
*   startup.spice the control variables: set nodes = ( ... ) (the nodes written, ngspice's names),
*                 set waves = ( v(vdd) v(...) ... i(von) i(vop) ) (the columns of the wave file),
*                 let tstop / tmax (simulated time and largest step, s)
* Sources: each holds its DC value for the .op and ramps from 0 to it over tramp in the transient
* (ngspice takes a source's dc value for op, its transient function for tran), as in
* biquad_powerup.spice: VDD, the reference current, the controls, the input DC currents and the
* output hold voltages VON / VOP (a following stage's inputs, which come up with the supply).
* Written: startup.txt ("op <node> = <value>" lines after the .op, "iop <source> = <value>" for the
* output currents, last "tlast = <t>", the transient's last time); startup_wave.txt (time, then one
* column per entry of $waves, in that order). Each vector is unset before it is made, so a value
* ngspice does not know writes no line: the runner reads it as missing.
.include setup.spice
.include biquad.spice
.include startup.spice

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
echo "* biquad start-up bench" > startup.txt
op
foreach n $nodes
  unlet op
  let op = v($n)
  echo "op $n = $&op" >> startup.txt
end
unlet ion
unlet iop
let ion = i(von)
let iop = i(vop)
echo "iop von = $&ion" >> startup.txt
echo "iop vop = $&iop" >> startup.txt
destroy all
tran $&tmax $&tstop 0 $&tmax
wrdata startup_wave.txt $waves
unlet tlast
let tlast = time[length(time) - 1]
echo "tlast = $&tlast" >> startup.txt
* the last line: the run got here (heliq.runs.run_ngspice fails a run without this file)
echo done > ngspice.done
.endc
.end
