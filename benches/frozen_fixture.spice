* Tusra charge-transfer loop held in one phase for AC and noise analysis
* The clock lines are held at the levels of phi2 (phase = 2) or phi1 (phase = 1).
* Nodes that only hold charge get 100 Mohm to the level they are charged to;
* that leaves the loop untouched above about 100 kHz.
.param vcm=0.56 vrefp=0.96 vrefm=0.16 phase=2 code=3 boost=0.8 vgp_level=0.35 vgn_level=0.55
* A 1 Tohm shunt on every node lets Newton settle the held phase at ss_cold. Its
* conductance lies far below that of every hold.
.option rshunt=1e12

* supplies, references and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdig}
Vssa vssa 0 0
Vssd vssd 0 0
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 100
Vrefp vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 100
Vrefm vrefm_source 0 {vrefm}
Rrefm vrefm_source vrefm 100
Ibias ibias 0 20u
Rbias ibias 0 1meg
Vinp inp_source 0 dc {vcm} ac 0
Rinp inp_source inp 50
Vinn inn_source 0 {vcm}
Rinn inn_source inn 50

* top-plate level and its copy for the top-plate bootstrap, as in tusra_refbias
Xvtop vdda vssa ibias vtop tusra_vtop
Xvtopcopy vdda vssa ibias vtopcopy tusra_vtop

* clock levels
Vphi1 phi1 0 {vdig*(phase==1)}
Vphi1b phi1_b 0 {vdig*(phase!=1)}
Vphi1e phi1e 0 {vdig*(phase==1)}
Vphi1eb phi1e_b 0 {vdig*(phase!=1)}
Vphi2 phi2 0 {vdig*(phase==2)}
Vphi2b phi2_b 0 {vdig*(phase!=2)}
Vphi2e phi2e 0 {vdig*(phase==2)}
Vphi2eb phi2e_b 0 {vdig*(phase!=2)}

* latched decisions of the sub-ADC for the code under test
Vd0 d0 0 {vdig*(code>0)}
Vd1 d1 0 {vdig*(code>1)}
Vd2 d2 0 {vdig*(code>2)}
Vd3 d3 0 {vdig*(code>3)}
Vd4 d4 0 {vdig*(code>4)}
Vd5 d5 0 {vdig*(code>5)}

* the stage's analog path, wired as in tusra_stage; the OTA drives outp/outn through the loop probe.
* The reference plates refup_p, refdn_p, refup_n, refdn_n are driven by the including deck.
Xbootinp vddd vssd phi1 phi1_b inp ginp tusra_bootstrap
Xbootinn vddd vssd phi1 phi1_b inn ginn tusra_bootstrap
Xboottop vddd vssd phi1e phi1e_b vtopcopy gtop tusra_bootstrap
Xbootflipp vddd vssd phi2 phi2_b outp gflipp tusra_bootstrap
Xbootflipn vddd vssd phi2 phi2_b outn gflipn tusra_bootstrap
Xarray vxp vxn bp0 bp1 bp2 bp3 bp4 bp5 bpfp bpfn bpc2 bn0 bn1 bn2 bn3 bn4 bn5 bnfp bnfn bnc2 tusra_array
Xmux vddd vssd inp inn vtop outp outn vxp vxn refup_p refdn_p refup_n refdn_n ginp ginn gtop gflipp gflipn phi2 phi2_b
+ d0 d1 d2 d3 d4 d5 bp0 bp1 bp2 bp3 bp4 bp5 bpfp bpfn bpc2 bn0 bn1 bn2 bn3 bn4 bn5 bnfp bnfn bnc2 tusra_mux
* The CMFB senses the load side of the loop probe, so that a probe driven in
* phase on both sides breaks the whole common-mode loop.
Xota vdda vssa ibias vxp vxn otap otan outp outn vcm phi1 phi1_b phi2 phi2_b tusra_ota

* estimated wire loads, as in tusra_stage
XWvxp vxp vssa cparasitic c=50f
XWvxn vxn vssa cparasitic c=50f
XWupp refup_p vssa cparasitic c=30f
XWdnp refdn_p vssa cparasitic c=30f
XWupn refup_n vssa cparasitic c=30f
XWdnn refdn_n vssa cparasitic c=30f
XWoutp outp vssa cparasitic c=30f
XWoutn outn vssa cparasitic c=30f

* loop probe: series voltage and shunt current at the OTA outputs
Vprobep outp otap dc 0 ac 0
Iprobep 0 outp dc 0 ac 0
Vproben outn otan dc 0 ac 0
Iproben 0 outn dc 0 ac 0

* next stage, sampling in phi2
Xloadbootp vddd vssd phi2e phi2e_b outp gloadp tusra_bootstrap
Xloadbootn vddd vssd phi2e phi2e_b outn gloadn tusra_bootstrap
XMloadp loadp gloadp outp vssd sg13_lv_nmos w=8u l=0.13u
XMloadn loadn gloadn outn vssd sg13_lv_nmos w=8u l=0.13u
XCloadp loadp vssa cparasitic c=480f
XCloadn loadn vssa cparasitic c=480f
XWloadp outp vssa cparasitic c=60f
XWloadn outn vssa cparasitic c=60f

* charge held on capacitors
Vboost boosted 0 {vcm+boost*vdig}
Rhvxp vxp vtop 100meg
Rhvxn vxn vtop 100meg
* The refreshed capacitors hold the sensing line at the output common mode
* from cycle to cycle; held still, the same job falls to a slow DC path.
Bcmhold cmhold 0 v = (v(outp) + v(outn))/2
Rhcmfb xota.cmfb cmhold 10meg
Rhbootinp xbootinp.top boosted 100meg
Rhbootinn xbootinn.top boosted 100meg
Rhboottop xboottop.top boosted 100meg
Rhbootflipp xbootflipp.top boosted 100meg
Rhbootflipn xbootflipn.top boosted 100meg
Rhloadbootp xloadbootp.top boosted 100meg
Rhloadbootn xloadbootn.top boosted 100meg

