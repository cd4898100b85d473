* tusra_array: 16 unit capacitors per side, virtual ground on the top plates
.subckt tusra_array vxp vxn bp0 bp1 bp2 bp3 bp4 bp5 bpfp bpfn bpc2 bn0 bn1 bn2 bn3 bn4 bn5 bnfp bnfn bnc2

* plus side: six switched units, one per comparator
XCps0 vxp bp0 cap_cmim w=6.27u l=6.27u
XCps1 vxp bp1 cap_cmim w=6.27u l=6.27u
XCps2 vxp bp2 cap_cmim w=6.27u l=6.27u
XCps3 vxp bp3 cap_cmim w=6.27u l=6.27u
XCps4 vxp bp4 cap_cmim w=6.27u l=6.27u
XCps5 vxp bp5 cap_cmim w=6.27u l=6.27u

* fixed units on the P and on the N follower
XCpfp0 vxp bpfp cap_cmim w=6.27u l=6.27u
XCpfp1 vxp bpfp cap_cmim w=6.27u l=6.27u
XCpfp2 vxp bpfp cap_cmim w=6.27u l=6.27u
XCpfn0 vxp bpfn cap_cmim w=6.27u l=6.27u
XCpfn1 vxp bpfn cap_cmim w=6.27u l=6.27u
XCpfn2 vxp bpfn cap_cmim w=6.27u l=6.27u

* C2, flipped to the output in charge transfer
XCpc0 vxp bpc2 cap_cmim w=6.27u l=6.27u
XCpc1 vxp bpc2 cap_cmim w=6.27u l=6.27u
XCpc2 vxp bpc2 cap_cmim w=6.27u l=6.27u
XCpc3 vxp bpc2 cap_cmim w=6.27u l=6.27u

* minus side: six switched units, one per comparator
XCns0 vxn bn0 cap_cmim w=6.27u l=6.27u
XCns1 vxn bn1 cap_cmim w=6.27u l=6.27u
XCns2 vxn bn2 cap_cmim w=6.27u l=6.27u
XCns3 vxn bn3 cap_cmim w=6.27u l=6.27u
XCns4 vxn bn4 cap_cmim w=6.27u l=6.27u
XCns5 vxn bn5 cap_cmim w=6.27u l=6.27u

* fixed units on the P and on the N follower
XCnfp0 vxn bnfp cap_cmim w=6.27u l=6.27u
XCnfp1 vxn bnfp cap_cmim w=6.27u l=6.27u
XCnfp2 vxn bnfp cap_cmim w=6.27u l=6.27u
XCnfn0 vxn bnfn cap_cmim w=6.27u l=6.27u
XCnfn1 vxn bnfn cap_cmim w=6.27u l=6.27u
XCnfn2 vxn bnfn cap_cmim w=6.27u l=6.27u

* C2, flipped to the output in charge transfer
XCnc0 vxn bnc2 cap_cmim w=6.27u l=6.27u
XCnc1 vxn bnc2 cap_cmim w=6.27u l=6.27u
XCnc2 vxn bnc2 cap_cmim w=6.27u l=6.27u
XCnc3 vxn bnc2 cap_cmim w=6.27u l=6.27u
.ends tusra_array
