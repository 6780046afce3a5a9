v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nfet loop quad, each device diode-connected with 10 uA} -160 -160 0 0 0.4 0.4 {}
T {sources and bulk at ground, so VGS1 + VGS2 - VGS3 - VGS4 is the loop offset at VSB = 0} -160 -120 0 0 0.3 0.3 {}
C {vsource.sym} -140 0 0 0 {name=V1 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -140 -30 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} -140 30 0 0 {name=l1 lab=0}
C {isource.sym} 0 0 0 0 {name=I1 value=10u}
C {lab_pin.sym} 0 -30 0 0 {name=p2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=p3 sig_type=std_logic lab=g1}
C {isource.sym} 120 0 0 0 {name=I2 value=10u}
C {lab_pin.sym} 120 -30 0 0 {name=p4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 30 0 0 {name=p5 sig_type=std_logic lab=g2}
C {isource.sym} 240 0 0 0 {name=I3 value=10u}
C {lab_pin.sym} 240 -30 0 0 {name=p6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 30 0 0 {name=p7 sig_type=std_logic lab=g3}
C {isource.sym} 360 0 0 0 {name=I4 value=10u}
C {lab_pin.sym} 360 -30 0 0 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 30 0 0 {name=p9 sig_type=std_logic lab=g4}
C {quad_loop.sym} 640 0 0 0 {name=x_quad}
C {lab_pin.sym} 570 -60 0 0 {name=p10 sig_type=std_logic lab=g1}
C {lab_pin.sym} 570 -40 0 0 {name=p11 sig_type=std_logic lab=g1}
C {lab_pin.sym} 570 -20 0 0 {name=p12 sig_type=std_logic lab=0}
C {lab_pin.sym} 570 0 0 0 {name=p13 sig_type=std_logic lab=g2}
C {lab_pin.sym} 570 20 0 0 {name=p14 sig_type=std_logic lab=g2}
C {lab_pin.sym} 570 40 0 0 {name=p15 sig_type=std_logic lab=0}
C {lab_pin.sym} 570 60 0 0 {name=p16 sig_type=std_logic lab=g3}
C {lab_pin.sym} 710 -60 0 1 {name=p17 sig_type=std_logic lab=g3}
C {lab_pin.sym} 710 -40 0 1 {name=p18 sig_type=std_logic lab=0}
C {lab_pin.sym} 710 -20 0 1 {name=p19 sig_type=std_logic lab=g4}
C {lab_pin.sym} 710 0 0 1 {name=p20 sig_type=std_logic lab=g4}
C {lab_pin.sym} 710 20 0 1 {name=p21 sig_type=std_logic lab=0}
C {lab_pin.sym} 710 40 0 1 {name=p22 sig_type=std_logic lab=0}
C {code_shown.sym} -140 200 0 0 {name=commands only_toplevel=false value=".control
op
wrdata quad.dat v(g1) v(g2) v(g3) v(g4)
.endc"}
