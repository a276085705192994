* gm/Id device tables: sky130_fd_pr__nfet_01v8 and pfet_01v8 at five lengths, one corner,
* temperature, |Vds| and Vsb per run. Vgs is stepped by a loop of op points: a DC sweep does not
* compute the capacitances, the op point's small-signal pass does.
* The runner (heliq/sizing/devices.py) writes setup.spice: .lib corner, .temp, and the .params
* vds vsb l1..l5 wf nf ad as pd ps (S/D geometry as the MOS drawer draws it) from spec/limits.toml,
* with .csparam npts vstep for the loop. Both polarities have their source at 0 V: the nfet's
* gate and drain go positive, the pfet's negative, and each bulk is reverse-biased by vsb.
* Output table.txt, one line per device and point:
*   device vgs id gm gds vth vdsat cgg cgd cdd   (magnitudes as BSIM4 reports them per polarity)
* cgg = cgg + cgso + cgdo + cgbo (intrinsic + overlap), cgd = -cgd + cgdo,
* cdd = cdd + capbd + cgdo (intrinsic, drain junction, overlap).
.include setup.spice

VDN dn 0 {vds}
VDP dp 0 {-vds}
VBN bn 0 {-vsb}
VBP bp 0 {vsb}
VGN gn 0 0
VGP gp 0 0
XN1 dn gn 0 bn sky130_fd_pr__nfet_01v8 L={l1} W={wf*nf} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
XN2 dn gn 0 bn sky130_fd_pr__nfet_01v8 L={l2} W={wf*nf} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
XN3 dn gn 0 bn sky130_fd_pr__nfet_01v8 L={l3} W={wf*nf} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
XN4 dn gn 0 bn sky130_fd_pr__nfet_01v8 L={l4} W={wf*nf} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
XN5 dn gn 0 bn sky130_fd_pr__nfet_01v8 L={l5} W={wf*nf} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
XP1 dp gp 0 bp sky130_fd_pr__pfet_01v8 L={l1} W={wf*nf} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
XP2 dp gp 0 bp sky130_fd_pr__pfet_01v8 L={l2} W={wf*nf} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
XP3 dp gp 0 bp sky130_fd_pr__pfet_01v8 L={l3} W={wf*nf} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
XP4 dp gp 0 bp sky130_fd_pr__pfet_01v8 L={l4} W={wf*nf} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
XP5 dp gp 0 bp sky130_fd_pr__pfet_01v8 L={l5} W={wf*nf} nf={nf} ad={ad} as={as} pd={pd} ps={ps}

.control
echo "device vgs id gm gds vth vdsat cgg cgd cdd" > table.txt
let k = 0
while k < npts
  let vg = k * vstep
  let mvg = -vg
  alter vgn dc = $&vg
  alter vgp dc = $&mvg
  op
  foreach dev xn1.msky130_fd_pr__nfet_01v8 xn2.msky130_fd_pr__nfet_01v8 xn3.msky130_fd_pr__nfet_01v8 xn4.msky130_fd_pr__nfet_01v8 xn5.msky130_fd_pr__nfet_01v8 xp1.msky130_fd_pr__pfet_01v8 xp2.msky130_fd_pr__pfet_01v8 xp3.msky130_fd_pr__pfet_01v8 xp4.msky130_fd_pr__pfet_01v8 xp5.msky130_fd_pr__pfet_01v8
    let id = @m.{$dev}[id]
    let gm = @m.{$dev}[gm]
    let gds = @m.{$dev}[gds]
    let vth = @m.{$dev}[vth]
    let vdsat = @m.{$dev}[vdsat]
    let cgg = @m.{$dev}[cgg] + @m.{$dev}[cgso] + @m.{$dev}[cgdo] + @m.{$dev}[cgbo]
    let cgd = -@m.{$dev}[cgd] + @m.{$dev}[cgdo]
    let cdd = @m.{$dev}[cdd] + @m.{$dev}[capbd] + @m.{$dev}[cgdo]
    echo "$dev $&vg $&id $&gm $&gds $&vth $&vdsat $&cgg $&cgd $&cdd" >> table.txt
  end
  destroy all
  let k = k + 1
end
* the last line: the run got here (heliq.runs.run_ngspice fails a run without this file)
echo done > ngspice.done
.endc
.end
