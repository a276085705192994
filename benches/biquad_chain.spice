* two-stage bench: two biquads in a straight chain (spec [biquad.interface]), one corner,
* temperature, reference current and control setting per run.
* The runner (heliq/benches/chain.py) writes beside this deck:
*   setup.spice   .lib corner, .temp, .param vdd iref iinn iinp vcn vcp vcqn vcqp vnset vpset;
*                 .csparam fstart fstop npd (AC grid)
*   biquad.spice  the netlist under test (subckt biquad and its children)
*   chain.spice   a .control block: nhold (output re-solves) and set devs = ( ... ) (the saturated
*                 devices of both stages whose Vds - Vdsat is written)
* Connection (straight): X1's IOUTN -> X2's IINN, X1's IOUTP -> X2's IINP, each through a 0 V sense
* source (VSN, VSP) whose current is the current INTO stage 2's pin.
* Stage 1's inputs: the driver model, two named DC sources (iinn into IINN, iinp into IINP: what a
* driving identical stage gives), each with AC 0.5 (1 A AC in all, as the single-stage bench).
* Stage 2's outputs: held by VON / VOP at first at vnset / vpset, then (nhold times) re-set to the
* DC voltages of X2's IINN / IINP and the op re-solved: what a third identical stage presents.
* Each stage has its own VDD source (same value) and its own reference current source (same value,
* drawn from its stage's VDD): a stage's power is VDD x the current of its own VDD source.
* Written: op.txt lines
*   "op vcn vcp vcqn vcqp p1 p2 v1n v1p v2n v2p isn isp ion iop von vop jn jp"
*     (p: power of each stage; v1n..v2p: DC at each stage's IINN / IINP; isn, isp: DC into X2's
*     IINN / IINP; ion, iop: DC into X2's IOUTN / IOUTP; von, vop: where they were held; jn, jp:
*     the driver model's DC into X1's IINN / IINP)
*   "m device vds-vdsat" for every device of devs;
* ac_1.txt: frequency, re, im of stage 1's transfer (current into stage 2 over the input), then
* of each half (2 x the current into X2's IINN, into X2's IINP);
* ac_2.txt: frequency, re, im of stage 2's transfer (current into X2's IOUTN and IOUTP over the
* current into X2's IINN and IINP), then of each half (into IOUTN over into IINN; IOUTP over IINP).
.include setup.spice
.include biquad.spice
.include chain.spice

VDD1 vdd1 0 {vdd}
VDD2 vdd2 0 {vdd}
IREF1 vdd1 ib1 {iref}
IREF2 vdd2 ib2 {iref}
VCN vcn 0 {vcn}
VCP vcp 0 {vcp}
VCQN vcqn 0 {vcqn}
VCQP vcqp 0 {vcqp}
* the driver model (a driving identical stage's DC, spec [biquad.interface] drive_ratio)
IINN 0 a_iinn dc {iinn} ac 0.5
IINP 0 a_iinp dc {iinp} ac 0.5
X1 vdd1 0 a_iinn a_iinp x1n x1p vcn vcp vcqn vcqp ib1 biquad
VSN x1n b_iinn 0
VSP x1p b_iinp 0
X2 vdd2 0 b_iinn b_iinp ion iop vcn vcp vcqn vcqp ib2 biquad
VON ion 0 {vnset}
VOP iop 0 {vpset}
* the interface levels as a starting guess (the op of a stage fed DC by its driver can otherwise
* fall into a state with the Gm3 loop off)
.nodeset v(a_iinn)={vnset} v(a_iinp)={vpset} v(b_iinn)={vnset} v(b_iinp)={vpset}

.control
set wr_singlescale
op
* (a fixed count by repeat: a vector made by let lives in the plot of the last analysis, so a
* while-loop counter is lost at the next op)
repeat $&nhold
  let vn = v(b_iinn)
  let vp = v(b_iinp)
  alter von dc = $&vn
  alter vop dc = $&vp
  op
end
let a = v(vcn)
let b = v(vcp)
let cn = v(vcqn)
let cp = v(vcqp)
let p1 = -i(vdd1) * v(vdd1)
let p2 = -i(vdd2) * v(vdd2)
let v1n = v(a_iinn)
let v1p = v(a_iinp)
let v2n = v(b_iinn)
let v2p = v(b_iinp)
let isn = i(vsn)
let isp = i(vsp)
let jon = -i(von)
let jop = -i(vop)
let hon = v(ion)
let hop = v(iop)
let jn = @iinn[dc]
let jp = @iinp[dc]
echo "op $&a $&b $&cn $&cp $&p1 $&p2 $&v1n $&v1p $&v2n $&v2p $&isn $&isp $&jon $&jop $&hon $&hop $&jn $&jp" > op.txt
foreach d $devs
  let m = @m.{$d}[vds] - @m.{$d}[vdsat]
  echo "m $d $&m" >> op.txt
end
ac dec $&npd $&fstart $&fstop
let h = i(vsn) + i(vsp)
let hn = 2 * i(vsn)
let hp = 2 * i(vsp)
wrdata ac_1.txt h hn hp
let h = -(i(von) + i(vop)) / (i(vsn) + i(vsp))
let hn = -i(von) / i(vsn)
let hp = -i(vop) / i(vsp)
wrdata ac_2.txt h hn hp
* the last line: the run got here (heliq.runs.run_ngspice fails a run without this file)
echo done > ngspice.done
.endc
.end
