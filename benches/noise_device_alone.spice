* Each device checked, alone: its terminals held by sources at the voltages of the circuit's op
* point, the noise current into its first terminal (a transistor's drain, a resistor's first end)
* made a voltage by a CCVS of 1 V/A, its density at each check frequency.
* The runner (heliq/benches/noise_check.py) writes beside this deck:
*   setup.spice    .lib, .temp
*   devices.spice  per device k: VT<k>_<j> (one source per terminal j, at its op voltage; VT<k>_1
*                  carries ac 1, the noise analysis's input), the
*                  instance line XD<k> as in the netlist, HO<k> o<k> 0 VT<k>_0 1; and a .control
*                  block: nf and the vector fl (the check frequencies), set ks = ( 0 1 ... ),
*                  set fets = ( ... ) (the transistors' BSIM instances, for their currents)
* Written: alone.txt ("id instance amperes", "n k f density A/sqrt(Hz)").
.include setup.spice
.include devices.spice

.control
op
echo "* devices alone" > alone.txt
foreach d $fets
  let i = @{$d}[id]
  echo "id $d $&i" >> alone.txt
end
destroy all
foreach k $ks
  let j = 0
  while j < nf
    let f = fl[j]
    noise v(o{$k}) vt{$k}_1 lin 1 $&f $&f
    setplot noise1
    let s = onoise_spectrum
    echo "n $k $&f $&s" >> alone.txt
    destroy all
    let j = j + 1
  end
end
* the last line: the run got here (heliq.runs.run_ngspice fails a run without this file)
echo done > ngspice.done
.endc
.end
