* follower_p_loop: inner loop of the P follower in charge transfer, opened at the shunt device's gate

* supply, bias and held phases: gate switch open, multiplexer switch closed, powered up
VDDA vdda 0 {vdd}
XMDIODE ibias ibias vdda vdda sg13_lv_pmos w=4u l=1u
IBIAS ibias 0 dc 20u
RBIAS ibias 0 1meg
VPHI1 phi1 0 0
VPHI1B phi1_b 0 {vdig}
VPHI2 phi2 0 {vdig}
VPHI2B phi2_b 0 0

* vx from a low impedance; the gate holds its phi1 level through 100 Mohm
VX vx_s 0 0.56
RX vx_s vx 50
VGATE vg 0 0.30
XDUT vdda 0 ibias vx out vg phi1 phi1_b 0 vdda shunt shunt_open tusra_follower_p_open
RHOLD xdut.gate vg 100meg

* Tian probe between the folding cascode's drain and the shunt device's gate
VPROBE shunt_open shunt dc 0 ac 0
IPROBE 0 shunt_open dc 0 ac 0

* six C1 units behind the multiplexer switch, top plates on vx
XSW1 out phi2 plate 0 sg13_lv_nmos w=4u l=0.13u
XSW2 out phi2_b plate vdda sg13_lv_pmos w=12u l=0.13u
XC1 vx plate cap_cmim w=6.27u l=6.27u
XC2 vx plate cap_cmim w=6.27u l=6.27u
XC3 vx plate cap_cmim w=6.27u l=6.27u
XC4 vx plate cap_cmim w=6.27u l=6.27u
XC5 vx plate cap_cmim w=6.27u l=6.27u
XC6 vx plate cap_cmim w=6.27u l=6.27u

.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gate level for an output at vrefp, 0.4 V above vx
set level = 0.30
repeat 4
  alter vgate dc = $level
  op
  let next = $level - (v(out) - 0.96)
  set level = "$&next"
  destroy all
end
alter vgate dc = $level
op
let output = v(out)
echo "vg_v = $level"
echo "out_v = $&output"
destroy all

alter @vprobe[acmag] = 1
ac dec 20 100k 100g
let vb1 = v(shunt_open)
let i1 = -i(vprobe)
set first = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100k 100g
let vb2 = v(shunt_open)
let lg = ({$first}.vb1 - {$first}.vb1*{$first}.vb1 - vb2*{$first}.i1)/({$first}.vb1*{$first}.vb1 + vb2*{$first}.i1)
let gain_db = db(lg)
let phase_deg = cph(lg)*180/pi
wrdata loop_shunt.dat gain_db phase_deg
echo "written loop_shunt.dat"
.endc

.end
