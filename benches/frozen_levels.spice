* Tusra held-phase fixture, part three: the bias loops' gate levels
* Each amplifier's output current in tracking falls through zero once as its gate
* rises (one stable state), so bisection on both loops at once, then a linear step
* between the two closest points, puts each level within microvolts of its own.
.control
alterparam phase = 1
set lowp = 0.1
set highp = 0.8
set lown = 0.2
set highn = 0.9
set currentlowp = 1
set currenthighp = -1
set currentlown = 1
set currenthighn = -1
repeat 8
  let middle = ($lowp + $highp)/2
  set middlep = "$&middle"
  let middle = ($lown + $highn)/2
  set middlen = "$&middle"
  alterparam vgp_level = $middlep
  alterparam vgn_level = $middlen
  reset
  op
  let charging = i(vlevelp)
  set value = "$&charging"
  if charging > 0
    set lowp = $middlep
    set currentlowp = $value
  else
    set highp = $middlep
    set currenthighp = $value
  end
  let charging = i(vleveln)
  set value = "$&charging"
  if charging > 0
    set lown = $middlen
    set currentlown = $value
  else
    set highn = $middlen
    set currenthighn = $value
  end
end

* linear step, then the current left at the levels
let level = $lowp + ($highp - $lowp)*$currentlowp/($currentlowp - $currenthighp)
set levelp = "$&level"
let level = $lown + ($highn - $lown)*$currentlown/($currentlown - $currenthighn)
set leveln = "$&level"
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
