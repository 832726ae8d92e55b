ORTAF bias lines, supply current and wake-up

.option num_threads=1

* supplies, the loads on their own so that idd holds the bias alone
Vdda vdda 0 {vdd}
Vload vload 0 {vdd}
Vccd vccd 0 pwl(0 {vccd} 11u {vccd} 11.1u 0)
Vref vref 0 {vdd}

* reference current from its own supply
Iref vref iref 10u

* enable through 1 kohm: low, high from 3 us, low from 8 us
Vena enas 0 pwl(0 0 3u 0 3.01u {vccd} 8u {vccd} 8.01u 0)
Rena enas ena 1k

XDUT iref ena vccd vbn vbc vbp vbcp xp xn yp yn cmc1 cmc2 cmc3 cmc4 vdda 0 ortaf_bias

* integrating nodes, held near the common mode only through 1 Gohm
Vcm vcm 0 1.65
CXP xp 0 22p
CXN xn 0 22p
CYP yp 0 11p
CYN yn 0 11p
RXP xp vcm 1g
RXN xn vcm 1g
RYP yp vcm 1g
RYN yn vcm 1g

* four CMFB amplifiers on their cmc lines, each with its two output sources
Vcas dcas 0 {vdd-0.6}
XF1 vcm vcm vcm cmc1 vbn vload 0 ortaf_cmfb
XF2 vcm vcm vcm cmc2 vbn vload 0 ortaf_cmfb
XF3 vcm vcm vcm cmc3 vbn vload 0 ortaf_cmfb
XF4 vcm vcm vcm cmc4 vbn vload 0 ortaf_cmfb
XO1P dcas cmc1 vload vload sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=21 ps=21
XO1N dcas cmc1 vload vload sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=21 ps=21
XO2P dcas cmc2 vload vload sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=21 ps=21
XO2N dcas cmc2 vload vload sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=21 ps=21
XO3P dcas cmc3 vload vload sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=21 ps=21
XO3N dcas cmc3 vload vload sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=21 ps=21
XO4P dcas cmc4 vload vload sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=21 ps=21
XO4N dcas cmc4 vload vload sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=21 ps=21

* four transconductor tails on vbn
Vtail dtail 0 0.4
XT1 dtail vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 nf=8 ad=80 as=80 pd=168 ps=168
XT2 dtail vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 nf=8 ad=80 as=80 pd=168 ps=168
XT3 dtail vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 nf=8 ad=80 as=80 pd=168 ps=168
XT4 dtail vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 nf=8 ad=80 as=80 pd=168 ps=168

* eight NMOS cascodes on vbc, sources held at their working level
Vcs scas 0 1.2
Vcd dncas 0 2.0
XC1 dncas vbc scas 0 sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=2 ad=40 as=40 pd=82 ps=82
XC2 dncas vbc scas 0 sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=2 ad=40 as=40 pd=82 ps=82
XC3 dncas vbc scas 0 sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=2 ad=40 as=40 pd=82 ps=82
XC4 dncas vbc scas 0 sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=2 ad=40 as=40 pd=82 ps=82
XC5 dncas vbc scas 0 sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=2 ad=40 as=40 pd=82 ps=82
XC6 dncas vbc scas 0 sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=2 ad=40 as=40 pd=82 ps=82
XC7 dncas vbc scas 0 sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=2 ad=40 as=40 pd=82 ps=82
XC8 dncas vbc scas 0 sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=2 ad=40 as=40 pd=82 ps=82

* eight PMOS cascodes on vbcp, sources held at their working level
Vps spcas 0 {vdd-0.6}
XP1 vcm vbcp spcas vload sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=4 ad=80 as=80 pd=164 ps=164
XP2 vcm vbcp spcas vload sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=4 ad=80 as=80 pd=164 ps=164
XP3 vcm vbcp spcas vload sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=4 ad=80 as=80 pd=164 ps=164
XP4 vcm vbcp spcas vload sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=4 ad=80 as=80 pd=164 ps=164
XP5 vcm vbcp spcas vload sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=4 ad=80 as=80 pd=164 ps=164
XP6 vcm vbcp spcas vload sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=4 ad=80 as=80 pd=164 ps=164
XP7 vcm vbcp spcas vload sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=4 ad=80 as=80 pd=164 ps=164
XP8 vcm vbcp spcas vload sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=4 ad=80 as=80 pd=164 ps=164

* cascode replicas at 2.5 uA; 100 Mohm keeps each source defined while powered down
Vrd drep 0 2.0
XRN drep vbc srn 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=21 ps=21
Irn srn 0 2.5u
Rrn srn scas 100meg
XRP vcm vbcp srp vload sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=41 ps=41
Irp vref srp 2.5u
Rrp srp spcas 100meg

.control
set noaskquit
save v(vbn) v(vbc) v(vbp) v(vbcp) v(cmc1) v(srn) v(srp) v(ena) v(xp) v(yp)
+ i(vdda) i(vload) i(vccd)
tran 5n 14u 0 20n
echo "progress: transient done"

* supply currents: powered down, active, powered down without VCCD
let isum = -i(vdda) - i(vload) - i(vccd)
let ibias = -i(vdda)
meas tran ipd find isum at=2.9u
meas tran idd find ibias at=7.9u
meas tran ipd_novccd find isum at=13.9u
meas tran iact find isum at=7.9u

* bias lines at the end of the active phase
meas tran vdd_level find v(vdda) at=7.9u
meas tran vbn_v find v(vbn) at=7.9u
meas tran vbc_v find v(vbc) at=7.9u
meas tran vbp_v find v(vbp) at=7.9u
meas tran vbcp_v find v(vbcp) at=7.9u
meas tran vcmc_v find v(cmc1) at=7.9u
meas tran vbc_src_v find v(srn) at=7.9u
meas tran vbcp_src_v find v(srp) at=7.9u
meas tran ena_rise when v(ena)=0.7 rise=1
echo "progress: levels measured"

* time from ENA rising until every line stays within 1% of its final value
let tlast = 0
let valid = 1
foreach line vbn vbc vbp vbcp
  let final = $line_v
  let excess = abs(v($line) - final) - 0.01*final
  let tline = -1
  meas tran tline when excess=0 fall=last from=3u to=7.9u
  if tline < 3u
    echo "error: $line never settled"
    let valid = 0
  end
  if tline > tlast
    let tlast = tline
  end
end
let excess = abs(v(cmc1) - vcmc_v) - 0.01*vcmc_v
let tcmc = -1
meas tran tcmc when excess=0 fall=last from=3u to=7.9u
echo "progress: settling measured"

* report
let ipd_ua = 1e6*ipd
let ipd_novccd_ua = 1e6*ipd_novccd
let idd_ua = 1e6*idd
let iactive_ua = 1e6*iact
let vbcp_drop_v = vdd_level - vbcp_src_v
let tsettle_us = 1e6*(tlast - ena_rise)
let tcmc_us = 1e6*(tcmc - ena_rise)
if vbn_v > 0.5 & vbc_v > 1.5 & vbp_v > 0.5 & vbcp_v > 0.5 & vbc_src_v > 0.5 & vbcp_src_v > 0.5
  echo "vbn_v = $&vbn_v"
  echo "vbc_v = $&vbc_v"
  echo "vbp_v = $&vbp_v"
  echo "vbcp_v = $&vbcp_v"
  echo "vbc_src_v = $&vbc_src_v"
  echo "vbcp_src_v = $&vbcp_src_v"
  echo "vbcp_drop_v = $&vbcp_drop_v"
else
  echo "error: a bias line is missing"
end
if idd > 1u & iact > idd
  echo "idd_ua = $&idd_ua"
  echo "iactive_ua = $&iactive_ua"
else
  echo "error: no active current"
end
echo "ipd_ua = $&ipd_ua"
echo "ipd_novccd_ua = $&ipd_novccd_ua"
if valid > 0 & ena_rise > 2.9u
  echo "tsettle_us = $&tsettle_us"
else
  echo "error: wake-up not measured"
end
if tcmc > ena_rise
  echo "tsettle_cmc_us = $&tcmc_us"
end
.endc

.end
