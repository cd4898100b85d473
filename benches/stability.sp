* Tusra stability: loop gain of the charge-transfer loop at every code, its common mode, and both bias loops
.include benches/frozen_fixture.spice
.include benches/frozen_followers.spice
.include benches/frozen_levels.spice
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* charge transfer, differential, at every code
foreach code 0 1 2 3 4 5 6
  alterparam code = $code
  reset
  alter @vprobep[acmag] = 1
  alter @vproben[acmag] = 1
  alter @vproben[acphase] = 180
  ac dec 20 100k 10g
  let vb1 = v(outp)
  let i1 = -i(vprobep)
  set first = $curplot
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = 1
  alter @iproben[acphase] = 180
  ac dec 20 100k 10g
  let vb2 = v(outp)
  let lg = ({$first}.vb1 - {$first}.vb1*{$first}.vb1 - vb2*{$first}.i1)/({$first}.vb1*{$first}.vb1 + vb2*{$first}.i1)
  let gain_db = db(lg)
  let phase_deg = cph(lg)*180/pi
  wrdata loop_differential_code{$code}.dat gain_db phase_deg
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
end

* charge transfer, common mode (CMFB), code 3
alterparam code = 3
reset
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
ac dec 20 100k 10g
let vb1 = v(outp)
let i1 = -i(vprobep)
set first = $curplot
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 20 100k 10g
let vb2 = v(outp)
let lg = ({$first}.vb1 - {$first}.vb1*{$first}.vb1 - vb2*{$first}.i1)/({$first}.vb1*{$first}.vb1 + vb2*{$first}.i1)
let gain_db = db(lg)
let phase_deg = cph(lg)*180/pi
wrdata loop_common_mode.dat gain_db phase_deg
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0

* bias loops, closed through the replica gate switches in phi1
alterparam phase = 1
reset
foreach loop vgp vgn
  alter @vprobe{$loop}[acmag] = 1
  ac dec 20 10 1g
  let vb1 = v({$loop}_loop)
  let i1 = -i(vprobe{$loop})
  set first = $curplot
  alter @vprobe{$loop}[acmag] = 0
  alter @iprobe{$loop}[acmag] = 1
  ac dec 20 10 1g
  let vb2 = v({$loop}_loop)
  let lg = ({$first}.vb1 - {$first}.vb1*{$first}.vb1 - vb2*{$first}.i1)/({$first}.vb1*{$first}.vb1 + vb2*{$first}.i1)
  let gain_db = db(lg)
  let phase_deg = cph(lg)*180/pi
  wrdata loop_bias_{$loop}.dat gain_db phase_deg
  alter @iprobe{$loop}[acmag] = 0
end
echo "loops written"
.endc
.end
