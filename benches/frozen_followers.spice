* Tusra held-phase fixture, part two: the reference followers, their replicas and bias loop
Xupp vdda vssa ibias vxp refup_p vgp phi1 phi1_b pup pup_b tusra_follower_p
Xdnp vdda vssa ibias vxp refdn_p vgn phi1 phi1_b pup pup_b tusra_follower_n
Xupn vdda vssa ibias vxn refup_n vgp phi1 phi1_b pup pup_b tusra_follower_p
Xdnn vdda vssa ibias vxn refdn_n vgn phi1 phi1_b pup pup_b tusra_follower_n
Xrepp vdda vssa ibias vtop sensep vgp_loop phi1 phi1_b pup pup_b tusra_follower_p
Xrepn vdda vssa ibias vtop sensen vgn_loop phi1 phi1_b pup pup_b tusra_follower_n
Xrefbias vdda vssa ibias vcm vrefp vrefm sensep sensen vgp_amp vgn_amp pup pup_b tusra_refbias
XWvgp vgp vssa cparasitic c=20f
XWvgn vgn vssa cparasitic c=20f

* bias loop probes between the amplifiers and the follower gates
Vprobevgp vgp_loop vgp_amp dc 0 ac 0
Iprobevgp 0 vgp_loop dc 0 ac 0
Vprobevgn vgn_loop vgn_amp dc 0 ac 0
Iprobevgn 0 vgn_loop dc 0 ac 0
Vvgp vgp vgp_loop 0
Vvgn vgn vgn_loop 0

* gates held on the battery capacitors
Rhupp xupp.gate vgp 100meg
Rhdnp xdnp.gate vgn 100meg
Rhupn xupn.gate vgp 100meg
Rhdnn xdnn.gate vgn 100meg
Rhrepp xrepp.gate vgp 100meg
Rhrepn xrepn.gate vgn 100meg
