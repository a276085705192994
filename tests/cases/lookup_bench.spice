* Test case: one device sized by heliq.sizing.devices.lookup, biased at the looked-up |Vgs| and
* the table's |Vds|; the test passes pol (1 nfet, -1 pfet), wf, nf, l, vgs, vds, ad, as, pd, ps
* as .params. Both polarities are drawn; the one not under test sits off (gate at its source).
.param on_n={pol > 0 ? 1 : 0} on_p={pol < 0 ? 1 : 0}
VDD vdd 0 1.8
VGN gn 0 {on_n * vgs}
VDN dn 0 {vds}
VGP gp 0 {1.8 - on_p * vgs}
VDP dp 0 {1.8 - vds}
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8 L={l} W={wf*nf} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
XMP dp gp vdd vdd sky130_fd_pr__pfet_01v8 L={l} W={wf*nf} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
