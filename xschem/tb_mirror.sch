v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nfet mirror, 10 uA into its input} -160 -120 0 0 0.4 0.4 {}
T {pfet mirror, 10 uA out of its input} -160 180 0 0 0.4 0.4 {}
T {each output drain is held at its input's voltage} -160 -80 0 0 0.3 0.3 {}
C {vsource.sym} -140 0 0 0 {name=V1 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -140 -30 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} -140 30 0 0 {name=l1 lab=0}
C {isource.sym} 0 0 0 0 {name=I1 value=10u}
C {lab_pin.sym} 0 -30 0 0 {name=p2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=p3 sig_type=std_logic lab=a_n}
C {ammeter.sym} 140 0 0 0 {name=Vin_n savecurrent=false}
C {lab_pin.sym} 140 -30 0 0 {name=p4 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 140 30 0 0 {name=p5 sig_type=std_logic lab=in_n}
C {mirror_n_2to1.sym} 380 0 0 0 {name=x_n}
C {lab_pin.sym} 300 -10 0 0 {name=p6 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 300 10 0 0 {name=p7 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 460 -10 0 1 {name=p8 sig_type=std_logic lab=0}
C {lab_pin.sym} 460 10 0 1 {name=p9 sig_type=std_logic lab=0}
C {vcvs.sym} 640 0 0 0 {name=E_n value=1}
C {lab_pin.sym} 640 -30 0 0 {name=p10 sig_type=std_logic lab=e_n}
C {gnd.sym} 640 30 0 0 {name=l2 lab=0}
C {lab_pin.sym} 600 -20 0 0 {name=p11 sig_type=std_logic lab=in_n}
C {gnd.sym} 600 20 0 0 {name=l3 lab=0}
C {ammeter.sym} 780 0 0 0 {name=Vout_n savecurrent=false}
C {lab_pin.sym} 780 -30 0 0 {name=p12 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 780 30 0 0 {name=p13 sig_type=std_logic lab=out_n}
C {ammeter.sym} 140 300 0 0 {name=Vin_p savecurrent=false}
C {lab_pin.sym} 140 270 0 0 {name=p14 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 140 330 0 0 {name=p15 sig_type=std_logic lab=a_p}
C {isource.sym} 0 300 0 0 {name=I2 value=10u}
C {lab_pin.sym} 0 270 0 0 {name=p16 sig_type=std_logic lab=a_p}
C {gnd.sym} 0 330 0 0 {name=l4 lab=0}
C {mirror_p_2to1.sym} 380 300 0 0 {name=x_p}
C {lab_pin.sym} 300 290 0 0 {name=p17 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 300 310 0 0 {name=p18 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 460 290 0 1 {name=p19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 310 0 1 {name=p20 sig_type=std_logic lab=vdd}
C {vcvs.sym} 640 300 0 0 {name=E_p value=1}
C {lab_pin.sym} 640 270 0 0 {name=p21 sig_type=std_logic lab=e_p}
C {gnd.sym} 640 330 0 0 {name=l5 lab=0}
C {lab_pin.sym} 600 280 0 0 {name=p22 sig_type=std_logic lab=in_p}
C {gnd.sym} 600 320 0 0 {name=l6 lab=0}
C {ammeter.sym} 780 300 0 0 {name=Vout_p savecurrent=false}
C {lab_pin.sym} 780 270 0 0 {name=p23 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 780 330 0 0 {name=p24 sig_type=std_logic lab=e_p}
C {code_shown.sym} -140 480 0 0 {name=commands only_toplevel=false value=".control
op
wrdata mirror.dat i(vin_n) i(vout_n) i(vin_p) i(vout_p)
.endc"}
