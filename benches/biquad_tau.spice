* biquad line time-constant bench (issue 24): the start-up time checked by a second method. At the
* op point of one setting, an AC current of 1 A is injected into one line at a time (the others'
* sources at 0); the line's impedance |Z(f)| falls to 1/sqrt(2) of its low-frequency value at
* f3, and the line's time constant is 1 / (2 pi f3) (its filter resistor and the diode behind it,
* into the line's capacitance). The runner (heliq/benches/drift.py) writes beside this deck:
*   setup.spice  .lib corner, .temp, .param vdd iref vcn vcp vcqn vcqp von vop iinn iinp, .options
*   biquad.spice the netlist under test
*   tau.spice    one source IJ<k> 0 <line> dc 0 ac 0 per line, and a .control block:
*                set ks = ( 1 2 ... ), set lines = ( ... ) (the same order; ngspice lists count from 1),
*                let fstart / fstop / npd
* Written: tau.txt ("z0 <line> = <ohm>", "f3 <line> = <Hz>"); a failed measure writes no line.
.include setup.spice
.include biquad.spice
.include tau.spice

VDD vdd 0 {vdd}
IREF vdd ibias {iref}
VCN vcn 0 {vcn}
VCP vcp 0 {vcp}
VCQN vcqn 0 {vcqn}
VCQP vcqp 0 {vcqp}
IINN 0 iinn dc {iinn}
IINP 0 iinp dc {iinp}
VON ion 0 {von}
VOP iop 0 {vop}
.nodeset v(iinn)={von} v(iinp)={vop}
X1 vdd 0 iinn iinp ion iop vcn vcp vcqn vcqp ibias biquad

.control
echo "* biquad line time constants" > tau.txt
foreach k $ks
  alter @ij{$k}[acmag] = 1
  ac dec $&npd $&fstart $&fstop
  let z = vm($lines[$k])
  let z0 = z[0]
  let zc = z0 / sqrt(2)
  unlet f3
  meas ac f3 when z = $&zc fall = 1
  echo "z0 $lines[$k] = $&z0" >> tau.txt
  echo "f3 $lines[$k] = $&f3" >> tau.txt
  destroy all
  alter @ij{$k}[acmag] = 0
end
* the last line: the run got here (heliq.runs.run_ngspice fails a run without this file)
echo done > ngspice.done
.endc
.end
