* OTA noise fixture, readout configuration

* supplies and references
vnoise_vdd noise_vdd 0 {vdd}
inoise_iref noise_vdd noise_iref 1u
xnoise_bias noise_vdd 0 noise_iref noise_vcmin noise_vcmi noise_vcmo_bias noise_ib_gm noise_ib noise_ib_dac bias
vnoise_bgm noise_ib_gm noise_vdd 0
vnoise_vcmo noise_vcmo 0 {vdd/2}

* trim DAC at code 16, half unit off, as after the search
vnoise_bit_on noise_bit_on 0 {vdd}
vnoise_bit_off noise_bit_off 0 0
xnoise_dac noise_vdd 0 noise_ib_dac noise_bit_off noise_bit_on noise_bit_off noise_bit_on noise_bit_off noise_bit_on noise_bit_off noise_bit_on noise_bit_on noise_bit_off noise_bit_off noise_bit_on noise_trimp noise_trimn trimdac

* CMFB in its cm1 phase
vnoise_cm1 noise_cm1 0 {vdd}
vnoise_cm1b noise_cm1_b 0 0
vnoise_cm2 noise_cm2 0 0
vnoise_cm2b noise_cm2_b 0 {vdd}

* readout: CB, OB.b and OA.a on the summing nodes, CA integrating
vnoise_rdb noise_rd_b 0 {vdd}
vnoise_rdbb noise_rd_b_b 0 0
vnoise_ica noise_int_ca 0 {vdd}
vnoise_icab noise_int_ca_b 0 0
vnoise_off noise_off 0 0
vnoise_on noise_on 0 {vdd}

* transconductor outputs held at VCMI
vnoise_gp noise_gp noise_vcmi 0
vnoise_gn noise_gn noise_vcmi 0

* input-referred source: a 0 V source in series with the positive OTA input
vnoise_in noise_inp noise_sump dc 0 ac 1
xnoise_ota noise_vdd 0 noise_inp noise_sumn noise_outp noise_outn noise_vcmo noise_ib noise_trimp noise_trimn noise_cm1 noise_cm1_b noise_cm2 noise_cm2_b ota

* capacitor array and its switches
xnoise_smp noise_vdd 0 noise_gp noise_gn noise_sump noise_sumn noise_outp noise_outn noise_vcmi noise_vcmo
+ noise_off noise_on noise_int_ca noise_int_ca_b noise_off noise_on noise_off noise_on
+ noise_off noise_on noise_rd_b noise_rd_b_b noise_off noise_on noise_off noise_on noise_off noise_on sampler

* SAR model behind a closed transmission gate, comparator input estimate
xnoise_sgpn noise_outp noise_vdd noise_sarp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xnoise_sgpp noise_outp 0 noise_sarp noise_vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xnoise_csarp noise_sarp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xnoise_sgnn noise_outn noise_vdd noise_sarn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xnoise_sgnp noise_outn 0 noise_sarn noise_vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xnoise_csarn noise_sarn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
cnoise_cmpp noise_outp 0 30f
cnoise_cmpn noise_outn 0 30f

* Bench-only DC paths. The summing nodes and the CMFB node have no DC path in this static
* configuration, so 1e12 H inductors (noiseless, over 6e12 ohm above 1 Hz) close them at DC.
* The summing nodes follow the opposite output shifted to VCMI, the CMFB node follows the
* switched-capacitor steady state.
enoise_shp noise_dcp noise_outn noise_vcmi noise_vcmo 1
lnoise_dcp noise_dcp noise_sump 1e12
enoise_shn noise_dcn noise_outp noise_vcmi noise_vcmo 1
lnoise_dcn noise_dcn noise_sumn 1e12
enoise_ctl noise_ectl 0 vol='v(xnoise_ota.vbn) + (v(noise_outp) + v(noise_outn))/2 - v(noise_vcmo)'
lnoise_ctl noise_ectl xnoise_ota.ctrl 1e12

* starting point for the default solver, which .noise needs
.nodeset v(noise_outp)={vdd/2} v(noise_outn)={vdd/2} v(noise_sump)=0.55 v(noise_sumn)=0.55
.nodeset v(noise_trimp)=0.4 v(noise_trimn)=0.4
