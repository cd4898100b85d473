* tusra_stage: first pipeline stage, instances and wiring only
.subckt tusra_stage vdda vssa vddd vssd inp inn clk vcm vrefp vrefm ibias outp outn d0 d1 d2 d3 d4 d5 phi2e phi2e_b

* clock phases
Xclock vddd vssd clk phi1e phi1e_b phi1 phi1_b strobe strobe_b phi2 phi2_b phi2e phi2e_b tusra_clockgen

* gate drivers: inputs, top plates, C2 flip
Xbootinp vddd vssd phi1 phi1_b inp ginp tusra_bootstrap
Xbootinn vddd vssd phi1 phi1_b inn ginn tusra_bootstrap
Xboottop vddd vssd phi1e phi1e_b vtopcopy gtop tusra_bootstrap
Xbootflipp vddd vssd phi2 phi2_b outp gflipp tusra_bootstrap
Xbootflipn vddd vssd phi2 phi2_b outn gflipn tusra_bootstrap

* capacitor array and its switches
Xarray vxp vxn bp0 bp1 bp2 bp3 bp4 bp5 bpfp bpfn bpc2 bn0 bn1 bn2 bn3 bn4 bn5 bnfp bnfn bnc2 tusra_array
Xmux vddd vssd inp inn vtop outp outn vxp vxn refup_p refdn_p refup_n refdn_n ginp ginn gtop gflipp gflipn phi2 phi2_b
+ d0 d1 d2 d3 d4 d5 bp0 bp1 bp2 bp3 bp4 bp5 bpfp bpfn bpc2 bn0 bn1 bn2 bn3 bn4 bn5 bnfp bnfn bnc2 tusra_mux

* amplifier
Xota vdda vssa ibias vxp vxn outp outn outp outn vcm phi1 phi1_b phi2 phi2_b tusra_ota

* virtual ground reference followers
Xupp vdda vssa ibias vxp refup_p vgp phi1 phi1_b pup pup_b tusra_follower_p
Xdnp vdda vssa ibias vxp refdn_p vgn phi1 phi1_b pup pup_b tusra_follower_n
Xupn vdda vssa ibias vxn refup_n vgp phi1 phi1_b pup pup_b tusra_follower_p
Xdnn vdda vssa ibias vxn refdn_n vgn phi1 phi1_b pup pup_b tusra_follower_n

* follower bias loop with its clocked replicas, and the top-plate level vtop
Xrepp vdda vssa ibias vtop sensep vgp phi1 phi1_b pup pup_b tusra_follower_p
Xrepn vdda vssa ibias vtop sensen vgn phi1 phi1_b pup pup_b tusra_follower_n
Xrefbias vdda vssa ibias vcm vrefp vrefm sensep sensen vgp vgn phi1 phi1_b pup pup_b tusra_refbias

* top-plate level, and a copy of it for the top-plate bootstrap
* The bootstrap draws about 0.25 pC from its input each cycle. Fed from vtop it
* left vtop 3 mV low at the sampling instant (ss_cold), and because the replica
* followers see vtop recover while the main followers keep the sampled level,
* vx came out about 8 mV lower (tt). The copy carries that charge instead.
Xvtop vdda vssa ibias vtop tusra_vtop
Xvtopcopy vdda vssa ibias vtopcopy tusra_vtop

* sub-ADC: d(k) is high when inp - inn lies above threshold k
Xladder vdda vssa ibias vrefp vrefm tap_h1 tap_l1 tap_h3 tap_l3 tap_h5 tap_l5 tusra_ladder
Xcmp0 vddd vssd inp inn tap_l5 tap_h5 phi1e phi1e_b phi1 phi1_b strobe strobe_b d0 tusra_comparator
Xcmp1 vddd vssd inp inn tap_l3 tap_h3 phi1e phi1e_b phi1 phi1_b strobe strobe_b d1 tusra_comparator
Xcmp2 vddd vssd inp inn tap_l1 tap_h1 phi1e phi1e_b phi1 phi1_b strobe strobe_b d2 tusra_comparator
Xcmp3 vddd vssd inp inn tap_h1 tap_l1 phi1e phi1e_b phi1 phi1_b strobe strobe_b d3 tusra_comparator
Xcmp4 vddd vssd inp inn tap_h3 tap_l3 phi1e phi1e_b phi1 phi1_b strobe strobe_b d4 tusra_comparator
Xcmp5 vddd vssd inp inn tap_h5 tap_l5 phi1e phi1e_b phi1 phi1_b strobe strobe_b d5 tusra_comparator

* estimated wire loads: MIM top plates and routing on vx, follower lines, outputs
XWvxp vxp vssa cparasitic c=50f
XWvxn vxn vssa cparasitic c=50f
XWupp refup_p vssa cparasitic c=30f
XWdnp refdn_p vssa cparasitic c=30f
XWupn refup_n vssa cparasitic c=30f
XWdnn refdn_n vssa cparasitic c=30f
XWoutp outp vssa cparasitic c=30f
XWoutn outn vssa cparasitic c=30f
XWinp inp vssa cparasitic c=40f
XWinn inn vssa cparasitic c=40f
XWvgp vgp vssa cparasitic c=20f
XWvgn vgn vssa cparasitic c=20f
XWvtop vtop vssa cparasitic c=40f
.ends tusra_stage
