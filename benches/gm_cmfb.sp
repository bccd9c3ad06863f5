Transconductor output common-mode loop, Tian probe
* supplies and bias
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias vdd 0 iref vcmin vcmi vcmo ib_gm ib_ota ib_dac bias
Vota ib_ota vdd 0
Vdac ib_dac vdd 0

* input at 0.6 V through the source impedance
Vin_src in_src 0 0.6
Rsp in_src inp 10k
Rsn in_src inn 10k

* switch drives: input connected, calibration short open
Vser ser 0 {vdd}
Vserb ser_b 0 0
Vsh sh 0 0
Vshb sh_b 0 {vdd}

* transconductor with the loop broken between cm_sense and cm_gate
Xgm vdd 0 inp inn outp outn vcmin vcmi ib_gm ser ser_b sh sh_b cm_sense cm_gate gm
Vprobe cm_gate cm_sense dc 0 ac 1
Iprobe 0 cm_sense dc 0 ac 0

* next stage: one 7.5 pF capacitor per side through its integrate switch
XSWP outp vdd capp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSWN outn vdd capn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCP capp 0 sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47 mult=4 m=4
XCN capn 0 sky130_fd_pr__cap_mim_m3_1 w=30.47 l=30.47 mult=4 m=4

* bench-only DC path for the differential mode, which integrates; it leaves the common mode alone
Rdm outp outn 1G

.control
ac dec 20 1 100meg
alter Vprobe ac=0
alter Iprobe ac=1
ac dec 20 1 100meg
let v_vrun = ac1.v(cm_sense)
let i_vrun = ac1.i(vprobe)
let v_crun = ac2.v(cm_sense)
let i_crun = ac2.i(vprobe)
wrdata gm_cmfb_probe.txt v_vrun i_vrun v_crun i_crun
op
let out_cm_mv = 1000*((v(outp)+v(outn))/2-v(vcmi))
echo "out_cm_mv = $&out_cm_mv"
.endc
.end
