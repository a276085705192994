* gm_stage post-layout bench: transconductance and the pole at OUT (with C_fixed),
* schematic and extracted-RC netlists side by side in one run.
* The runner writes setup.spice (.lib, .temp and the bias .params from spec/limits.toml)
* and copies both netlists beside this deck.
* Bias: GP = GN = VG (the paper's merged Rm node), VCP = 0 V and VCN = VDD (widest Gm),
* OUT held at VOUT: by a source for Gm (A), through a 100 H choke for the pole (B) and for the
* output admittance (C: the gates AC-quiet, 1 A AC driven into OUT; G = Re(Y) at 10 kHz, where the
* choke adds only an imaginary part, C = Im(Y)/w at 1 MHz, where its 1/wL is 1e-7 of wC).
.include setup.spice
.include gm_stage.spice
.include gm_stage_rc.spice
.param lchoke=100

VDD vdd 0 {vsup}
VCP vcp 0 {vcp}
VCN vcn 0 {vcn}
VG  g   0 dc {vg} ac 1
VMID mid 0 {vout}

* A: short-circuit transconductance
XSA vdd 0 g g vcp vcn outsa gm_stage
VOSA outsa 0 {vout}
XEA vdd 0 g g vcp vcn outea gm_stage_rc
VOEA outea 0 {vout}

* B: open-circuit output, pole at OUT
XSB vdd 0 g g vcp vcn outsb gm_stage
LSB outsb mid {lchoke}
XEB vdd 0 g g vcp vcn outeb gm_stage_rc
LEB outeb mid {lchoke}

* C: output admittance
VGQ gq 0 {vg}
XSC vdd 0 gq gq vcp vcn outsc gm_stage
LSC outsc mid {lchoke}
ISC 0 outsc dc 0 ac 1
XEC vdd 0 gq gq vcp vcn outec gm_stage_rc
LEC outec mid {lchoke}
IEC 0 outec dc 0 ac 1

.control
op
ac dec 100 1k 10G
let gms = mag(i(vosa))
let gme = mag(i(voea))
meas ac gm_sch find gms at=1e5
meas ac gm_ext find gme at=1e5
let zs = mag(v(outsb))
let ze = mag(v(outeb))
meas ac z0_sch find zs at=1e4
meas ac z0_ext find ze at=1e4
let zns = zs / z0_sch
let zne = ze / z0_ext
meas ac fp_sch when zns=0.70711 fall=1
meas ac fp_ext when zne=0.70711 fall=1
let ys = 1 / v(outsc)
let ye = 1 / v(outec)
let gys = real(ys)
let gye = real(ye)
let cys = imag(ys) / (2 * pi * frequency)
let cye = imag(ye) / (2 * pi * frequency)
meas ac g_sch find gys at=1e4
meas ac g_ext find gye at=1e4
meas ac c_sch find cys at=1e6
meas ac c_ext find cye at=1e6
echo "gm_sch $&gm_sch" > meas.txt
echo "gm_ext $&gm_ext" >> meas.txt
echo "fp_sch $&fp_sch" >> meas.txt
echo "fp_ext $&fp_ext" >> meas.txt
echo "av0_sch $&z0_sch" >> meas.txt
echo "av0_ext $&z0_ext" >> meas.txt
echo "g_sch $&g_sch" >> meas.txt
echo "g_ext $&g_ext" >> meas.txt
echo "c_sch $&c_sch" >> meas.txt
echo "c_ext $&c_ext" >> meas.txt
* the last line: the run got here (heliq.runs.run_ngspice fails a run without this file)
echo done > ngspice.done
.endc
.end
