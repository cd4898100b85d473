* Tusra held-phase fixture, part three: the bias loops' gate levels
* Each amplifier's output current in tracking falls through zero once as its gate
* rises (one stable state). A DC sweep of each gate in phase 1, every point starting
* from the last, finds that crossing for a fraction of the cost of separate
* operating points, first in 5 mV steps, then in 0.1 mV steps around it with the
* other gate at its level.
.control
alterparam phase = 1
reset
dc vlevelp 0.1 0.8 0.005
meas dc crossp when i(vlevelp)=0
let bound = crossp - 0.005
set lowp = "$&bound"
let bound = crossp + 0.005
set highp = "$&bound"
dc vleveln 0.2 0.9 0.005
meas dc crossn when i(vleveln)=0
let bound = crossn - 0.005
set lown = "$&bound"
let bound = crossn + 0.005
set highn = "$&bound"
alterparam vgn_level = $&crossn
reset

* the same again over +-5 mV in 0.1 mV steps
dc vlevelp $lowp $highp 0.0001
meas dc finep when i(vlevelp)=0
set levelp = "$&finep"
alterparam vgp_level = $levelp
reset
dc vleveln $lown $highn 0.0001
meas dc finen when i(vleveln)=0
set leveln = "$&finen"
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
