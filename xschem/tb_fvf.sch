v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flipped voltage follower at x1: quad M1 as the follower over the feedback and bias devices of fvf_x1} -160 -200 0 0 0.4 0.4 {}
T {x1 takes 5 uA for the loop's M4, so M5 sinks 7.5 uA as at zero input, and 1 A ac, so |v(x1)| is the resistance} -160 -160 0 0 0.3 0.3 {}
T {the bias pfet is a copy of a diode of the same two units at 2.5 uA} -160 -120 0 0 0.3 0.3 {}
T {fvf_x1 has no level shift, so M5 takes its gate at d1, and g1 at 1.0 V holds x1 near 0.2 V with M1 and M5 saturated at every corner} -160 -80 0 0 0.3 0.3 {}
C {vsource.sym} -140 0 0 0 {name=V1 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -140 -30 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} -140 30 0 0 {name=l1 lab=0}
C {vsource.sym} 0 0 0 0 {name=V2 value=1.0 savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=p2 sig_type=std_logic lab=g1}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 180 0 0 0 {name=Mdiode
L=2
W=3
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 1 {name=p3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 0 0 0 {name=p4 sig_type=std_logic lab=bias}
C {lab_pin.sym} 200 30 0 1 {name=p5 sig_type=std_logic lab=bias}
C {lab_pin.sym} 200 0 0 1 {name=p6 sig_type=std_logic lab=vdd}
C {isource.sym} 320 0 0 0 {name=I1 value=2.5u}
C {lab_pin.sym} 320 -30 0 0 {name=p7 sig_type=std_logic lab=bias}
C {gnd.sym} 320 30 0 0 {name=l3 lab=0}
C {isource.sym} 440 0 0 0 {name=I2 value=5u}
C {lab_pin.sym} 440 -30 0 0 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 30 0 0 {name=p9 sig_type=std_logic lab=x1}
C {isource.sym} 560 0 0 0 {name=I3 value="dc 0 ac 1"}
C {lab_pin.sym} 560 -30 0 0 {name=p10 sig_type=std_logic lab=0}
C {lab_pin.sym} 560 30 0 0 {name=p11 sig_type=std_logic lab=x1}
C {isource.sym} 680 0 0 0 {name=I4 value="dc 0 ac 0"}
C {lab_pin.sym} 680 -30 0 0 {name=p12 sig_type=std_logic lab=0}
C {lab_pin.sym} 680 30 0 0 {name=p13 sig_type=std_logic lab=d1}
C {ammeter.sym} 800 0 0 0 {name=Vdrain savecurrent=false}
C {lab_pin.sym} 800 -30 0 0 {name=p14 sig_type=std_logic lab=drain}
C {lab_pin.sym} 800 30 0 0 {name=p15 sig_type=std_logic lab=d1}
C {quad_loop.sym} 1040 0 0 0 {name=x_quad}
C {lab_pin.sym} 970 -60 0 0 {name=p16 sig_type=std_logic lab=d1}
C {lab_pin.sym} 970 -40 0 0 {name=p17 sig_type=std_logic lab=g1}
C {lab_pin.sym} 970 -20 0 0 {name=p18 sig_type=std_logic lab=x1}
C {lab_pin.sym} 970 0 0 0 {name=p19 sig_type=std_logic lab=0}
C {lab_pin.sym} 970 20 0 0 {name=p20 sig_type=std_logic lab=0}
C {lab_pin.sym} 970 40 0 0 {name=p21 sig_type=std_logic lab=0}
C {lab_pin.sym} 970 60 0 0 {name=p22 sig_type=std_logic lab=0}
C {lab_pin.sym} 1110 -60 0 1 {name=p23 sig_type=std_logic lab=0}
C {lab_pin.sym} 1110 -40 0 1 {name=p24 sig_type=std_logic lab=0}
C {lab_pin.sym} 1110 -20 0 1 {name=p25 sig_type=std_logic lab=0}
C {lab_pin.sym} 1110 0 0 1 {name=p26 sig_type=std_logic lab=0}
C {lab_pin.sym} 1110 20 0 1 {name=p27 sig_type=std_logic lab=0}
C {lab_pin.sym} 1110 40 0 1 {name=p28 sig_type=std_logic lab=0}
C {fvf_x1.sym} 1040 240 0 0 {name=x_fvf}
C {lab_pin.sym} 960 220 0 0 {name=p29 sig_type=std_logic lab=drain}
C {lab_pin.sym} 960 240 0 0 {name=p30 sig_type=std_logic lab=x1}
C {lab_pin.sym} 960 260 0 0 {name=p31 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1120 220 0 1 {name=p32 sig_type=std_logic lab=0}
C {lab_pin.sym} 1120 240 0 1 {name=p33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 260 0 1 {name=p34 sig_type=std_logic lab=0}
C {code_shown.sym} -140 200 0 0 {name=commands only_toplevel=false value=".control
op
ac lin 1 1k 1k
wrdata fvf.dat vm(x1) real(v(x1)) real(v(d1)) real(i(vdrain))
* the second run moves the 1 A to d1, so that gm and gds of M1 and M5 can be solved for
alter @i3[acmag]=0
alter @i4[acmag]=1
ac lin 1 1k 1k
wrdata fvf_d1.dat real(v(x1)) real(v(d1)) real(i(vdrain))
.endc"}
