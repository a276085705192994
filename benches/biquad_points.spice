* biquad bench: operating point and AC response at a list of (VCN, VCP) control points, one
* corner, temperature and bias current per run.
* The runner (heliq/benches/biquad.py) writes beside this deck:
*   setup.spice   .lib corner, .temp, .param vdd iref vnset vpset, .options reltol; .csparam fstart
*                 fstop npd (AC grid)
*   biquad.spice  the netlist under test (subckt biquad and its children)
*   points.spice  a .control block: npt, nhold, vectors vcn_l / vcp_l / vcqn_l / vcqp_l (the points), von_l / vop_l
*                 (the output hold voltages), jn_l / jp_l (the driver model's DC into IINN / IINP),
*                 set devs = ( ... ) (the saturated devices whose Vds - Vdsat is written)
* Input: 1 A AC in all, half into IINN and half into IINP; DC from the driver model (the interface,
* spec [biquad.interface]: an identical stage's output DC). Outputs: IOUTN and IOUTP held by sources
* at von_l / vop_l; then, nhold times, the holds re-set to the DC voltage of IINN and IINP (what a
* following identical stage presents), the driver DC re-set to the mean of itself and the output DC
* it copies, and the op re-solved. The output current is the sum into IOUTN and IOUTP.
* Written per point k: op.txt lines "pt k vcn vcp power v(iinn) v(iinp) i(ioutn) i(ioutp) von vop
* i(iinn) i(iinp)" (the last four: where the outputs were held, the driver DC into each input) and
* "m k device vds-vdsat"; ac_k.txt columns frequency, re, im of the output current, then re, im
* of each half (2 x the current into IOUTN, into IOUTP: each half's gain from its half of the input).
.include setup.spice
.include biquad.spice
.include points.spice

VDD vdd 0 {vdd}
IREF vdd ibias {iref}
VCN vcn 0 0
VCP vcp 0 0
VCQN vcqn 0 0
VCQP vcqp 0 0
* the driver model: an identical stage's output DC into each input (set per point, then re-set)
IINN 0 iinn dc 0 ac 0.5
IINP 0 iinp dc 0 ac 0.5
VON ion 0 0.3
VOP iop 0 1.5
* the interface levels as a starting guess (setup.spice: vnset, vpset): the op of a stage fed DC by
* its driver can otherwise fall into a state with the Gm3 loop off
.nodeset v(iinn)={vnset} v(iinp)={vpset}
X1 vdd 0 iinn iinp ion iop vcn vcp vcqn vcqp ibias biquad

.control
set wr_singlescale
echo "* bench op points" > op.txt
let k = 0
while k < npt
  let a = vcn_l[k]
  let b = vcp_l[k]
  let cn = vcqn_l[k]
  let cp = vcqp_l[k]
  let vn = von_l[k]
  let vp = vop_l[k]
  let jn = jn_l[k]
  let jp = jp_l[k]
  alter iinn dc = $&jn
  alter iinp dc = $&jp
  alter vcn dc = $&a
  alter vcp dc = $&b
  alter vcqn dc = $&cn
  alter vcqp dc = $&cp
  alter von dc = $&vn
  alter vop dc = $&vp
  op
  * re-hold the outputs at the inputs' DC and re-set the driver model to the stage's own output DC
  * (the mean of the last input and output: the output DC falls by what the input DC rises, so the
  * mean lands on the fixed point); a fixed count by repeat (a let-vector lives in the plot of the
  * last analysis, so a while-loop counter would be lost at the next op)
  repeat $&nhold
    let vn = v(iinn)
    let vp = v(iinp)
    let jn = (@iinn[dc] + i(von)) / 2
    let jp = (@iinp[dc] + i(vop)) / 2
    alter von dc = $&vn
    alter vop dc = $&vp
    alter iinn dc = $&jn
    alter iinp dc = $&jp
    op
  end
  let jn = @iinn[dc]
  let jp = @iinp[dc]
  let p = -i(vdd) * v(vdd)
  let vn = v(iinn)
  let vp = v(iinp)
  let hn = v(ion)
  let hp = v(iop)
  let cn = -i(von)
  let cp = -i(vop)
  echo "pt $&k $&a $&b $&p $&vn $&vp $&cn $&cp $&hn $&hp $&jn $&jp" >> op.txt
  foreach d $devs
    let m = @m.{$d}[vds] - @m.{$d}[vdsat]
    echo "m $&k $d $&m" >> op.txt
  end
  ac dec $&npd $&fstart $&fstop
  let h = -(i(von) + i(vop))
  let hn = -2 * i(von)
  let hp = -2 * i(vop)
  set kk = "$&k"
  wrdata ac_{$kk}.txt h hn hp
  destroy all
  let k = k + 1
end
* the last line: the run got here (heliq.runs.run_ngspice fails a run without this file)
echo done > ngspice.done
.endc
.end
