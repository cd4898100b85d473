* Tusra held-phase fixture, part three: the bias loops' gate levels
* Each amplifier's output current in tracking falls through zero once as its gate
* rises (one stable state). A DC sweep of each gate in phase 1, every point starting
* from the last, finds that crossing for a fraction of the cost of separate
* operating points.
.control
alterparam phase = 1
reset
dc vlevelp 0.1 0.8 0.005
meas dc crossp when i(vlevelp)=0
set levelp = "$&crossp"
dc vleveln 0.2 0.9 0.005
meas dc crossn when i(vleveln)=0
set leveln = "$&crossn"
alterparam vgp_level = $levelp
alterparam vgn_level = $leveln
reset
op
let residual = max(abs(i(vlevelp)), abs(i(vleveln)))*1e9
echo "bias levels vgp $levelp vgn $leveln, $&residual nA left"
if residual > 1
  echo "Error: the bias loop levels leave $&residual nA in an amplifier"
end
alterparam phase = 2
.endc
