flipped voltage follower at x1 with kit devices at the sizes of quad_loop's M1 and fvf_x1
.lib "KIT_LIBRARY" tt
.param vdd=1.8
.temp 27

V1 vdd 0 {vdd}
V2 g1 0 1.0

* bias diode and its 2.5 uA sink
XMdiode bias bias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=3 nf=1 m=2
I1 bias 0 2.5u

* x1 takes the loop's M4 current and the ac drive, d1 the second run's drive
I2 vdd x1 5u
I3 0 x1 dc 0 ac AMPLITUDE
I4 0 d1 dc 0 ac 0
Vdrain drain d1 0

* follower M1, two units
xm1_0 d1 g1 x1 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
xm1_1 d1 g1 x1 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1

* feedback M5, one unit, and bias p1, two units
xm5_0 x1 drain 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1
xp1_0 drain bias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1
xp1_1 drain bias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1

.control
set num_threads=1
op

* device sums over the units
let gm1 = 0
let gmb1 = 0
let gds1 = 0
let id1 = 0
foreach unit 0 1
  let gm1 = gm1 + @m.xm1_{$unit}.msky130_fd_pr__nfet_01v8[gm]
  let gmb1 = gmb1 + @m.xm1_{$unit}.msky130_fd_pr__nfet_01v8[gmbs]
  let gds1 = gds1 + @m.xm1_{$unit}.msky130_fd_pr__nfet_01v8[gds]
  let id1 = id1 + @m.xm1_{$unit}.msky130_fd_pr__nfet_01v8[id]
end
let gm5 = @m.xm5_0.msky130_fd_pr__nfet_01v8[gm]
let gds5 = @m.xm5_0.msky130_fd_pr__nfet_01v8[gds]
let id5 = @m.xm5_0.msky130_fd_pr__nfet_01v8[id]
let gds_bias = 0
foreach unit 0 1
  let gds_bias = gds_bias + @m.xp1_{$unit}.msky130_fd_pr__pfet_01v8[gds]
end
wrdata fvf_devices.dat gm1 gmb1 gds1 gm5 gds5 gds_bias id1 id5

* the bench's two ac runs
ac lin 1 1k 1k
wrdata fvf.dat vm(x1) real(v(x1)) real(v(d1)) real(i(vdrain))
alter @i3[acmag]=0
alter @i4[acmag]=1
ac lin 1 1k 1k
wrdata fvf_d1.dat real(v(x1)) real(v(d1)) real(i(vdrain))
.endc
.end
