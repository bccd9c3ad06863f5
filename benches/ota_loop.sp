OTA differential loop gain in readout and hold, Tian probes

.param vcmo={vdd/2} readout=1 cfreset=0 path=1e-3

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
* bias cell: VCMI and the OTA's and trim DAC's currents, the transconductor's share idles into vdd
iref_bias vdd iref_bias 1u
xbias vdd vss iref_bias vcmin_bias vcmi vcmo_bias ib_gm_bias ib bias_dac bias
vbias_gm ib_gm_bias vdd 0
vvcmo vcmo 0 pwl(0 {vcmo} 150u {vcmo} 150.1u {vcmo+0.05})

* trim DAC at code 16, half unit off, as after the search
vbit_on bit_on 0 {vdd}
vbit_off bit_off 0 0
xdac vdd vss bias_dac bit_off bit_on bit_off bit_on bit_off bit_on bit_off bit_on bit_on bit_off bit_off bit_on trimp trimn trimdac

* CMFB phases, cm1 first
vcm1 cm1 0 pulse({vdd} 0 5u 2n 2n 4.95u 10u)
vcm1b cm1_b 0 pulse(0 {vdd} 5u 2n 2n 4.95u 10u)
vcm2 cm2 0 pulse(0 {vdd} 5.05u 2n 2n 4.9u 10u)
vcm2b cm2_b 0 pulse({vdd} 0 5.05u 2n 2n 4.9u 10u)

* sampler requests: readout reads CB, OB.b and OA.a while CA integrates, hold only integrates,
* Cf reset opens the loop and shorts the outputs
vrdb rd_b 0 {vdd*readout}
vrdbb rd_b_b 0 {vdd*(1-readout)}
vica int_ca 0 {vdd}
vicab int_ca_b 0 0
vrda rd_a 0 0
vrdab rd_a_b 0 {vdd}
vioa int_oa 0 0
vioab int_oa_b 0 {vdd}
viob int_ob 0 0
viobb int_ob_b 0 {vdd}
vicb int_cb 0 0
vicbb int_cb_b 0 {vdd}
vrsa rs_a 0 0
vrsab rs_a_b 0 {vdd}
vrsb rs_b 0 0
vrsbb rs_b_b 0 {vdd}
vcfr cfr 0 {vdd*cfreset}
vcfrb cfr_b 0 {vdd*(1-cfreset)}

* transconductor outputs held at VCMI
vgp gp vcmi 0
vgn gn vcmi 0

* cells that a configuration listing only the OTA leaves to the deck
.include $ROOT/cells/bias.spice
.include $ROOT/cells/sampler.spice
.include $ROOT/cells/trimdac.spice
.include $ROOT/cells/ota.spice

* OTA, outputs on the probe side
xota vdd vss sump sumn xp xn vcmo ib trimp trimn cm1 cm1_b cm2 cm2_b ota

* Tian probes, antisymmetric for the differential loop
vprp outp xp dc 0 ac 0
vprn outn xn dc 0 ac 0 180
iprp 0 xp dc 0 ac 0
iprn 0 xn dc 0 ac 0 180

* capacitor array and its switches
xsmp vdd vss gp gn sump sumn outp outn vcmi vcmo int_oa int_oa_b int_ca int_ca_b int_ob int_ob_b int_cb int_cb_b rd_a rd_a_b rd_b rd_b_b rs_a rs_a_b rs_b rs_b_b cfr cfr_b sampler

* SAR model behind a closed transmission gate
xsgpn outp vdd sarp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsgpp outp vss sarp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsarp sarp vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xsgnn outn vdd sarn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsgnp outn vss sarn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsarn sarn vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* comparator input estimate
ccmpp outp 0 30f
ccmpn outn 0 30f

* Bench-only DC paths. The summing nodes have no DC path in hold and the CMFB node none at all,
* so 1e12 H inductors close them at DC only (above 1 Hz each is over 6e12 ohm). Resistors would
* lose to the junction gmin of the switches. The summing nodes follow the opposite output shifted
* to VCMI, and the CMFB node follows the switched-capacitor steady state (vbn plus the output
* common-mode error). The transient opens the paths with path=1e16, because the inductors stall it.
eshp dcp outn vcmi vcmo 1
rdcp dcp dcpl {path}
ldcp dcpl sump 1e12
eshn dcn outp vcmi vcmo 1
rdcn dcn dcnl {path}
ldcn dcnl sumn 1e12
ectl ectl 0 vol='v(xota.vbn) + (v(outp) + v(outn))/2 - v(vcmo)'
rctl ectl ectll {path}
lctl ectll xota.ctrl 1e12

* guide the transient's first operating point, where the CMFB node has no DC path
.nodeset v(xota.ctrl)=0.6

.save v(xp) v(xn) v(outp) v(outn) v(sump) v(sumn) i(vprp) i(vprn) v(xota.tail) v(xota.ctrl) v(trimp) v(trimn) v(vdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* readout operating point
alterparam readout=1
alterparam cfreset=0
reset
op
let tail_vsd = v(vdd) - v(xota.tail)
let out_cm = (v(outp) + v(outn))/2
let in_cm = (v(sump) + v(sumn))/2
echo "tail_vsd_readout_v = $&tail_vsd"
echo "out_cm_readout_v = $&out_cm"
echo "in_cm_readout_v = $&in_cm"

* readout, voltage injection
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
ac dec 20 1 1g
let v_x = (v(xp) - v(xn))/2
let i_x = (i(vprp) - i(vprn))/2
let in_d = v(sump) - v(sumn)
wrdata readout_vrun.dat v_x i_x in_d

* readout, current injection
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
ac dec 20 1 1g
let v_x = (v(xp) - v(xn))/2
let i_x = (i(vprp) - i(vprn))/2
let in_d = v(sump) - v(sumn)
wrdata readout_crun.dat v_x i_x in_d

* hold operating point
alterparam readout=0
alterparam cfreset=0
reset
op
let tail_vsd = v(vdd) - v(xota.tail)
let out_cm = (v(outp) + v(outn))/2
let in_cm = (v(sump) + v(sumn))/2
echo "tail_vsd_hold_v = $&tail_vsd"
echo "out_cm_hold_v = $&out_cm"
echo "in_cm_hold_v = $&in_cm"

* hold, voltage injection
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
ac dec 20 1 1g
let v_x = (v(xp) - v(xn))/2
let i_x = (i(vprp) - i(vprn))/2
let in_d = v(sump) - v(sumn)
wrdata hold_vrun.dat v_x i_x in_d

* hold, current injection
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
ac dec 20 1 1g
let v_x = (v(xp) - v(xn))/2
let i_x = (i(vprp) - i(vprn))/2
let in_d = v(sump) - v(sumn)
wrdata hold_crun.dat v_x i_x in_d

* CMFB alone, Cf reset: start from a floating CMFB node, then VCMO rises 50 mV at 150 us
alterparam readout=0
alterparam cfreset=1
alterparam path=1e16
reset
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
tran 10n 250u 0 50n
let out_cm = (v(outp) + v(outn))/2
let tail_vsd = v(vdd) - v(xota.tail)
wrdata cm_step.dat out_cm tail_vsd

.endc

.end
