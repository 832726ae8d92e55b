ORTAF model: block sweeps of one transconductor, its loads and the node capacitors

* The model bench puts the kit header and the cells ahead of this body, in
* place of the includes of the cells that it lists.
.include spice/ortaf_gm_core.spice
.include spice/ortaf_gm_out.spice
.include spice/ortaf_cmfb.spice
.include spice/ortaf_bias.spice
.include spice/ortaf_cint.spice
.include spice/ortaf_gm.spice

* supply, bias and common mode
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vena ena_src 0 {vccd}
Rena ena_src ena 1k
Viref_supply iref_supply 0 3.3
Iref iref_supply iref 10u
Vcm cm_src 0 1.65
Rcm cm_src vcm 1k
XB iref ena trim4 trim3 trim2 trim1 trim0 range vccd vbn vbc vbp vbcp pd pdb rlow rhigh pxp pxn pyp pyn cmc vdda vdda vdda vdda 0 ortaf_bias
.include benches/code.spice
.param trim=16 range=0

* differential input, split evenly about the common mode, 1 kohm per side
* The ramp serves the static curve only. The operating point and the AC runs take DC 0.
Vdiff inp_src inn_src DC 0 AC 1 PWL(0 -0.9 36m 0.9)
Rcp vcm inp_src 1k
Rcn vcm inn_src 1k
Vmip inp_src inp_r 0
Vmin inn_src inn_r 0
Rinp inp_r inp 1k
Rinn inn_r inn 1k

* transconductor and its CMFB, outputs held at the common mode
* Each output and each CMFB input has its own 0 V ammeter.
XDUT inp inn outp outn cmc vbcp vbn vbc vbp pd pdb vdda 0 ortaf_gm
XF fp fn vcm cmc vbn rlow rhigh vdda 0 ortaf_cmfb
Vop hold_p 0 DC 1.65 AC 0
Von hold_n 0 DC 1.65 AC 0 180
Vmgp hold_p outp 0
Vmgn hold_n outn 0
Vmfp hold_p fp 0
Vmfn hold_n fn 0

* second transconductor on the same bias block, as the four in the filter share one
* Its G against the first gives the spread between transconductors, apart from the bias.
Vdiff2 inp2_src inn2_src DC 0 AC 1
Rcp2 vcm inp2_src 1k
Rcn2 vcm inn2_src 1k
Rinp2 inp2_src inp2 1k
Rinn2 inn2_src inn2 1k
XDUT2 inp2 inn2 outp2 outn2 cmc2 vbcp vbn vbc vbp pd pdb vdda 0 ortaf_gm
XF2 outp2 outn2 vcm cmc2 vbn rlow rhigh vdda 0 ortaf_cmfb
Vop2 outp2 0 1.65
Von2 outn2 0 1.65

* node loads, driven in antiphase about the common mode
* MIM arrays, the bias block's park devices, and the ADC load gate into 2 pF
Vnp node_p 0 DC 1.65 AC 0.5
Vnn node_n 0 DC 1.65 AC 0.5 180
Vmcxp node_p cxp 0
Vmcxn node_n cxn 0
Vmcyp node_p cyp 0
Vmcyn node_n cyn 0
XC cxp cxn cyp cyn rlow 0 ortaf_cint
Vmpxp node_p pxp 0
Vmpxn node_n pxn 0
Vmpyp node_p pyp 0
Vmpyn node_n pyn 0
Vmlp node_p lp 0
Vmln node_n ln 0
Vtgn tg_ngate 0 {vdd}
XTGNP lp tg_ngate adcp 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XTGPP lp 0 adcp vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XCADCP adcp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XTGNN ln tg_ngate adcn 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XTGPN ln 0 adcn vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XCADCN adcn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* noise copy: a second transconductor into noiseless 1 Mohm loads
* The loads turn the output current into a voltage without adding noise of their own.
Vndiff nin_src ninn_src DC 0 AC 1
Rncp vcm nin_src 1k noisy=0
Rncn vcm ninn_src 1k noisy=0
Rninp nin_src ninp 1k noisy=0
Rninn ninn_src ninn 1k noisy=0
XNDUT ninp ninn noutp noutn ncmc vbcp vbn vbc vbp pd pdb vdda 0 ortaf_gm
XNF noutp noutn vcm ncmc vbn rlow rhigh vdda 0 ortaf_cmfb
Vnhold nhold 0 1.65
Rnlp noutp nhold 1meg noisy=0
Rnln noutn nhold 1meg noisy=0

.control
set noaskquit

* input-referred noise of the noise copy, first, so that its plot is noise1
noise v(noutp,noutn) vndiff dec 10 100 10meg
setplot noise1
write blocks_noise.raw inoise_spectrum onoise_spectrum

* static curve, V1-V2 from -0.9 V to 0.9 V, as a ramp of 0.05 V/ms
* In the kit's HSPICE-compatible mode every point of a DC sweep went through gmin
* stepping (254 s at ss_cold with the drawn blocks), and the ramp takes seconds. At
* this rate the output lags the input by some 0.03 uV, and G, the offsets and THD
* of the fit equal those of a 5 mV DC sweep.
* The noise copy's loads drop to 1 kohm for the ramp; nothing of it is read here.
alter @rnlp[resistance] = 1k
alter @rnln[resistance] = 1k
save i(vmgp) i(vmgn) v(inp) v(inn)
tran 100u 36m
write blocks_dc.raw i(vmgp) i(vmgn) v(inp) v(inn)
alter @rnlp[resistance] = 1meg
alter @rnln[resistance] = 1meg

* transconductance and input admittance, outputs at AC ground
save all
ac dec 20 1k 100meg
write blocks_ac_in.raw i(vmgp) i(vmgn) i(vmip) i(vmin) v(inp) v(inn) i(vop2) i(von2) v(inp2) v(inn2) i(vmcxp) i(vmcxn) i(vmcyp) i(vmcyn) i(vmpxp) i(vmpxn) i(vmpyp) i(vmpyn) i(vmlp) i(vmln)

* output admittance of the transconductor and input admittance of the CMFB
alter @vdiff[acmag] = 0
alter @vdiff2[acmag] = 0
alter @vop[acmag] = 0.5
alter @von[acmag] = 0.5
ac dec 20 1k 100meg
write blocks_ac_out.raw i(vmgp) i(vmgn) i(vmfp) i(vmfn)

* both AC runs again in the 1 MHz range
alterparam range=1
reset
alter @vdiff[acmag] = 1
alter @vdiff2[acmag] = 1
alter @vop[acmag] = 0
alter @von[acmag] = 0
save all
ac dec 20 1k 100meg
write blocks_ac_in_1m.raw i(vmgp) i(vmgn) i(vmip) i(vmin) v(inp) v(inn) i(vop2) i(von2) v(inp2) v(inn2) i(vmcxp) i(vmcxn) i(vmcyp) i(vmcyn) i(vmpxp) i(vmpxn) i(vmpyp) i(vmpyn) i(vmlp) i(vmln)
alter @vdiff[acmag] = 0
alter @vdiff2[acmag] = 0
alter @vop[acmag] = 0.5
alter @von[acmag] = 0.5
ac dec 20 1k 100meg
write blocks_ac_out_1m.raw i(vmgp) i(vmgn) i(vmfp) i(vmfn)

.endc
.end
