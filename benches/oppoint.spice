* Operating point of a circuit and its biasing bench, every transistor's parameters saved.
* The runner (heliq/sizing/oppoint.py) writes beside this deck:
*   setup.spice   .lib corner and .temp
*   circuit.spice the circuit and its bench (sources), as given
*   saves.spice   one .save @m.<path>.m<model>[<param>] per transistor and parameter it reads
* Output: op.raw, an ASCII raw file of the saved values. A vector ngspice cannot give makes
* the write fail, and the runner raises on the missing file.
.include setup.spice
.include circuit.spice
.include saves.spice
.control
op
set filetype=ascii
write op.raw
* the last line: the run got here (heliq.runs.run_ngspice fails a run without this file)
echo done > ngspice.done
.endc
.end
