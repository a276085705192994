* biquad drift-under-signal bench (issue 24, item 3): every bias line and gate under a large tone
* against its value without signal. The .op (the tone's sources at their DC) gives each node's
* no-signal value; the transient starts from it with the tone on (the 1 % THD amplitude, split
* equally into IINN and IINP as the DR bench drives it) and runs tstop (at least drift_tau_count
* time constants of the slowest line, heliq/benches/drift.py); each node's mean over the last
* tavg is its value under signal.
* The runner (heliq/benches/drift.py) writes beside this deck:
*   setup.spice  .lib corner, .temp, .param vdd iref vcn vcp vcqn vcqp von vop iinn iinp amp ftone, .options
*   biquad.spice the netlist under test
*   drift.spice  set nodes = ( ... ), let tstop / tmax / tavg0 (the start of the averaging window)
* Written: drift.txt ("op <node> = <V>" after the .op, "avg <node> = <V>" after the transient,
* last "tlast = <t>"); a value ngspice does not know writes no line: the runner reads it as missing.
.include setup.spice
.include biquad.spice
.include drift.spice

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
.nodeset v(iinn)={von} v(iinp)={vop}
X1 vdd 0 iinn iinp ion iop vcn vcp vcqn vcqp ibias biquad

.control
set numdgt = 13
echo "* biquad drift under signal" > drift.txt
op
foreach n $nodes
  unlet op
  let op = v($n)
  echo "op $n = $&op" >> drift.txt
end
destroy all
tran $&tmax $&tstop 0 $&tmax
foreach n $nodes
  unlet avg
  meas tran avg AVG v($n) from=$&tavg0 to=$&tstop
  echo "avg $n = $&avg" >> drift.txt
end
unlet tlast
let tlast = time[length(time) - 1]
echo "tlast = $&tlast" >> drift.txt
* the last line: the run got here (heliq.runs.run_ngspice fails a run without this file)
echo done > ngspice.done
.endc
.end
