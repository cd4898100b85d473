* Tusra held-phase fixture, part two: the reference followers, their replicas and bias loop
Xupp vdda vssa ibias vxp refup_p vgp phi1 phi1_b pup pup_b tusra_follower_p
Xdnp vdda vssa ibias vxp refdn_p vgn phi1 phi1_b pup pup_b tusra_follower_n
Xupn vdda vssa ibias vxn refup_n vgp phi1 phi1_b pup pup_b tusra_follower_p
Xdnn vdda vssa ibias vxn refdn_n vgn phi1 phi1_b pup pup_b tusra_follower_n
Xrepp vdda vssa ibias vtop sensep vgp_loop phi1 phi1_b pup pup_b tusra_follower_p
Xrepn vdda vssa ibias vtop sensen vgn_loop phi1 phi1_b pup pup_b tusra_follower_n
Xrefbias vdda vssa ibias vcm vrefp vrefm sensep sensen vgp_amp vgn_amp phi1 phi1_b pup pup_b tusra_refbias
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

* bias loop gates at DC
* Newton finds no operating point with the bias loops closed at ss_cold, so each
* gate is held at its level through an inductor, a short at DC only and open from
* well below the analyses (0.1 Hz with the gate capacitor). The fixture's
* third part finds the levels in phase 1, where each amplifier's output current
* crosses zero, and every analysis after keeps them. In phase 2 the amplifiers are
* steered off the gates, which then hold that level as they do on the chip.
Vlevelp levelp 0 {vgp_level}
Llevelp levelp vgp_amp 1e12
Vleveln leveln 0 {vgn_level}
Lleveln leveln vgn_amp 1e12
