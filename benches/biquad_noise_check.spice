* biquad noise check, the circuit side: the op point's terminal voltages and currents of the devices
* checked, and each device's transfer from a current injected across it (drain to source; a
* resistor's two ends) to the output current, at each check frequency.
* The runner (heliq/benches/noise_check.py) writes beside this deck:
*   setup.spice   .lib, .temp, .param vdd iref vcn vcp vcqn vcqp von vop
*   biquad.spice  the netlist under test
*   check.spice   one current source per device checked (IJ<k> a b dc 0 ac 0, on the hierarchical
*                 nets of the device's terminals) and a .control block: nf and the vector fl (the
*                 check frequencies), set injs = ( ... ), set nodes = ( ... ) (every terminal net),
*                 set fets = ( ... ) (the checked transistors' BSIM instances)
* The bench is the noise bench's (benches/biquad_noise.spice): outputs held at von / vop; the
* input sources carry no AC here, so the only excitation of a run is the one injection switched on.
* Written: op.txt ("v net volts", "id instance amperes") and transfer.txt ("z source f |Iout/Iinj|").
.include setup.spice
.include biquad.spice
.include check.spice

VDD vdd 0 {vdd}
IREF vdd ibias {iref}
VCN vcn 0 {vcn}
VCP vcp 0 {vcp}
VCQN vcqn 0 {vcqn}
VCQP vcqp 0 {vcqp}
IINN 0 iinn dc {iinn}
IINP 0 iinp dc {iinp}
.nodeset v(iinn)={von} v(iinp)={vop}
VON ion 0 {von}
VOP iop 0 {vop}
X1 vdd 0 iinn iinp ion iop vcn vcp vcqn vcqp ibias biquad

.control
op
echo "* op point of the noise check" > op.txt
foreach n $nodes
  let v = v($n)
  echo "v $n $&v" >> op.txt
end
foreach d $fets
  let i = @{$d}[id]
  echo "id $d $&i" >> op.txt
end
destroy all
echo "* transfers" > transfer.txt
foreach s $injs
  alter $s acmag = 1
  let k = 0
  while k < nf
    let f = fl[k]
    ac lin 1 $&f $&f
    let z = mag(i(von) + i(vop))
    echo "z $s $&f $&z" >> transfer.txt
    destroy all
    let k = k + 1
  end
  alter $s acmag = 0
end
* the last line: the run got here (heliq.runs.run_ngspice fails a run without this file)
echo done > ngspice.done
.endc
.end
