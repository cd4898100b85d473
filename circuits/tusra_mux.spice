* tusra_mux: bottom- and top-plate switches of both sides, with the reference multiplexer
.subckt tusra_mux vddd vssd inp inn vtop outp outn vxp vxn refup_p refdn_p refup_n refdn_n ginp ginn gtop gflipp gflipn phi2 phi2_b d0 d1 d2 d3 d4 d5 bp0 bp1 bp2 bp3 bp4 bp5 bpfp bpfn bpc2 bn0 bn1 bn2 bn3 bn4 bn5 bnfp bnfn bnc2

* comparator decisions, complemented for the minus side
XI0 db0 d0 vddd vssd sg13g2_inv_1
XI1 db1 d1 vddd vssd sg13g2_inv_1
XI2 db2 d2 vddd vssd sg13g2_inv_1
XI3 db3 d3 vddd vssd sg13g2_inv_1
XI4 db4 d4 vddd vssd sg13g2_inv_1
XI5 db5 d5 vddd vssd sg13g2_inv_1

* plus side: top plate to vtop, opened first at phi1e
XMTp vxp gtop vtop vssd sg13_lv_nmos w=4u l=0.13u

* plus side: input switches, 2u per 60 fF unit
XMIp0 bp0 ginp inp vssd sg13_lv_nmos w=2u l=0.13u
XMIp1 bp1 ginp inp vssd sg13_lv_nmos w=2u l=0.13u
XMIp2 bp2 ginp inp vssd sg13_lv_nmos w=2u l=0.13u
XMIp3 bp3 ginp inp vssd sg13_lv_nmos w=2u l=0.13u
XMIp4 bp4 ginp inp vssd sg13_lv_nmos w=2u l=0.13u
XMIp5 bp5 ginp inp vssd sg13_lv_nmos w=2u l=0.13u
XMIpfp bpfp ginp inp vssd sg13_lv_nmos w=6u l=0.13u
XMIpfn bpfn ginp inp vssd sg13_lv_nmos w=6u l=0.13u
XMIpc2 bpc2 ginp inp vssd sg13_lv_nmos w=8u l=0.13u

* plus side: switched units, P follower when selected, else N follower
XGPp0 gpp0 phi2 d0 vddd vssd sg13g2_nand2_1
XGNp0 gnp0 phi2_b d0 vddd vssd sg13g2_nor2_1
XMPp0 bp0 gpp0 refup_p vddd sg13_lv_pmos w=6u l=0.13u
XMNp0 bp0 gnp0 refdn_p vssd sg13_lv_nmos w=2u l=0.13u
XGPp1 gpp1 phi2 d1 vddd vssd sg13g2_nand2_1
XGNp1 gnp1 phi2_b d1 vddd vssd sg13g2_nor2_1
XMPp1 bp1 gpp1 refup_p vddd sg13_lv_pmos w=6u l=0.13u
XMNp1 bp1 gnp1 refdn_p vssd sg13_lv_nmos w=2u l=0.13u
XGPp2 gpp2 phi2 d2 vddd vssd sg13g2_nand2_1
XGNp2 gnp2 phi2_b d2 vddd vssd sg13g2_nor2_1
XMPp2 bp2 gpp2 refup_p vddd sg13_lv_pmos w=6u l=0.13u
XMNp2 bp2 gnp2 refdn_p vssd sg13_lv_nmos w=2u l=0.13u
XGPp3 gpp3 phi2 d3 vddd vssd sg13g2_nand2_1
XGNp3 gnp3 phi2_b d3 vddd vssd sg13g2_nor2_1
XMPp3 bp3 gpp3 refup_p vddd sg13_lv_pmos w=6u l=0.13u
XMNp3 bp3 gnp3 refdn_p vssd sg13_lv_nmos w=2u l=0.13u
XGPp4 gpp4 phi2 d4 vddd vssd sg13g2_nand2_1
XGNp4 gnp4 phi2_b d4 vddd vssd sg13g2_nor2_1
XMPp4 bp4 gpp4 refup_p vddd sg13_lv_pmos w=6u l=0.13u
XMNp4 bp4 gnp4 refdn_p vssd sg13_lv_nmos w=2u l=0.13u
XGPp5 gpp5 phi2 d5 vddd vssd sg13g2_nand2_1
XGNp5 gnp5 phi2_b d5 vddd vssd sg13g2_nor2_1
XMPp5 bp5 gpp5 refup_p vddd sg13_lv_pmos w=6u l=0.13u
XMNp5 bp5 gnp5 refdn_p vssd sg13_lv_nmos w=2u l=0.13u

* plus side: fixed units and C2
XMFpp bpfp phi2_b refup_p vddd sg13_lv_pmos w=18u l=0.13u
XMFpn bpfn phi2 refdn_p vssd sg13_lv_nmos w=6u l=0.13u
XMCp bpc2 gflipp outp vssd sg13_lv_nmos w=8u l=0.13u

* minus side: top plate to vtop, opened first at phi1e
XMTn vxn gtop vtop vssd sg13_lv_nmos w=4u l=0.13u

* minus side: input switches, 2u per 60 fF unit
XMIn0 bn0 ginn inn vssd sg13_lv_nmos w=2u l=0.13u
XMIn1 bn1 ginn inn vssd sg13_lv_nmos w=2u l=0.13u
XMIn2 bn2 ginn inn vssd sg13_lv_nmos w=2u l=0.13u
XMIn3 bn3 ginn inn vssd sg13_lv_nmos w=2u l=0.13u
XMIn4 bn4 ginn inn vssd sg13_lv_nmos w=2u l=0.13u
XMIn5 bn5 ginn inn vssd sg13_lv_nmos w=2u l=0.13u
XMInfp bnfp ginn inn vssd sg13_lv_nmos w=6u l=0.13u
XMInfn bnfn ginn inn vssd sg13_lv_nmos w=6u l=0.13u
XMInc2 bnc2 ginn inn vssd sg13_lv_nmos w=8u l=0.13u

* minus side: switched units, P follower when selected, else N follower
XGPn0 gpn0 phi2 db0 vddd vssd sg13g2_nand2_1
XGNn0 gnn0 phi2_b db0 vddd vssd sg13g2_nor2_1
XMPn0 bn0 gpn0 refup_n vddd sg13_lv_pmos w=6u l=0.13u
XMNn0 bn0 gnn0 refdn_n vssd sg13_lv_nmos w=2u l=0.13u
XGPn1 gpn1 phi2 db1 vddd vssd sg13g2_nand2_1
XGNn1 gnn1 phi2_b db1 vddd vssd sg13g2_nor2_1
XMPn1 bn1 gpn1 refup_n vddd sg13_lv_pmos w=6u l=0.13u
XMNn1 bn1 gnn1 refdn_n vssd sg13_lv_nmos w=2u l=0.13u
XGPn2 gpn2 phi2 db2 vddd vssd sg13g2_nand2_1
XGNn2 gnn2 phi2_b db2 vddd vssd sg13g2_nor2_1
XMPn2 bn2 gpn2 refup_n vddd sg13_lv_pmos w=6u l=0.13u
XMNn2 bn2 gnn2 refdn_n vssd sg13_lv_nmos w=2u l=0.13u
XGPn3 gpn3 phi2 db3 vddd vssd sg13g2_nand2_1
XGNn3 gnn3 phi2_b db3 vddd vssd sg13g2_nor2_1
XMPn3 bn3 gpn3 refup_n vddd sg13_lv_pmos w=6u l=0.13u
XMNn3 bn3 gnn3 refdn_n vssd sg13_lv_nmos w=2u l=0.13u
XGPn4 gpn4 phi2 db4 vddd vssd sg13g2_nand2_1
XGNn4 gnn4 phi2_b db4 vddd vssd sg13g2_nor2_1
XMPn4 bn4 gpn4 refup_n vddd sg13_lv_pmos w=6u l=0.13u
XMNn4 bn4 gnn4 refdn_n vssd sg13_lv_nmos w=2u l=0.13u
XGPn5 gpn5 phi2 db5 vddd vssd sg13g2_nand2_1
XGNn5 gnn5 phi2_b db5 vddd vssd sg13g2_nor2_1
XMPn5 bn5 gpn5 refup_n vddd sg13_lv_pmos w=6u l=0.13u
XMNn5 bn5 gnn5 refdn_n vssd sg13_lv_nmos w=2u l=0.13u

* minus side: fixed units and C2
XMFnp bnfp phi2_b refup_n vddd sg13_lv_pmos w=18u l=0.13u
XMFnn bnfn phi2 refdn_n vssd sg13_lv_nmos w=6u l=0.13u
XMCn bnc2 gflipn outn vssd sg13_lv_nmos w=8u l=0.13u
.ends tusra_mux
