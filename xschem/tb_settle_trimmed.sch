v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {multiplier settle bench with the trim codes found at 27 C: the settle bench's pulse, Ix = -5 uA and the row's Iy, set after the search} -400 -400 0 0 0.4 0.4 {}
T {written by xschem/benches.py; edit it and lazcell.search, not this file} -400 -360 0 0 0.3 0.3 {}
C {vsource.sym} -300 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l0 lab=vdd}
C {lab_pin.sym} -300 30 0 0 {name=l1 lab=0}
C {ammeter.sym} -200 0 0 0 {name=Vib savecurrent=false}
C {lab_pin.sym} -200 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -200 30 0 0 {name=l3 lab=ibs}
C {isource.sym} -200 100 0 0 {name=Iib value=10u}
C {lab_pin.sym} -200 70 0 0 {name=l4 lab=ibs}
C {lab_pin.sym} -200 130 0 0 {name=l5 lab=ib}
C {ammeter.sym} -100 0 0 0 {name=Vout savecurrent=false}
C {lab_pin.sym} -100 -30 0 0 {name=l6 lab=out}
C {lab_pin.sym} -100 30 0 0 {name=l7 lab=sink}
C {vsource.sym} -100 100 0 0 {name=Vsink value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} -100 70 0 0 {name=l8 lab=sink}
C {lab_pin.sym} -100 130 0 0 {name=l9 lab=0}
C {isource.sym} 0 0 0 0 {name=Iix value="dc 0 pulse(0 50n 100n 0.5n 0.5n 1.5n)"}
C {lab_pin.sym} 0 -30 0 0 {name=l10 lab=0}
C {lab_pin.sym} 0 30 0 0 {name=l11 lab=ixs}
C {ammeter.sym} 0 100 0 0 {name=Vix savecurrent=false}
C {lab_pin.sym} 0 70 0 0 {name=l12 lab=ixs}
C {lab_pin.sym} 0 130 0 0 {name=l13 lab=ix}
C {isource.sym} 100 0 0 0 {name=Iiy value=0}
C {lab_pin.sym} 100 -30 0 0 {name=l14 lab=0}
C {lab_pin.sym} 100 30 0 0 {name=l15 lab=iys}
C {ammeter.sym} 100 100 0 0 {name=Viy savecurrent=false}
C {lab_pin.sym} 100 70 0 0 {name=l16 lab=iys}
C {lab_pin.sym} 100 130 0 0 {name=l17 lab=iy}
C {multiplier.sym} 1200 0 0 0 {name=xdut}
C {lab_pin.sym} 1110 -280 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1110 -260 0 0 {name=l19 lab=0}
C {lab_pin.sym} 1110 -240 0 0 {name=l20 lab=ix}
C {lab_pin.sym} 1110 -220 0 0 {name=l21 lab=iy}
C {lab_pin.sym} 1110 -200 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1110 -180 0 0 {name=l23 lab=out}
C {lab_pin.sym} 1110 -160 0 0 {name=l24 lab=trim_a0}
C {lab_pin.sym} 1110 -140 0 0 {name=l25 lab=trim_a1}
C {lab_pin.sym} 1110 -120 0 0 {name=l26 lab=trim_a2}
C {lab_pin.sym} 1110 -100 0 0 {name=l27 lab=trim_a3}
C {lab_pin.sym} 1110 -80 0 0 {name=l28 lab=trim_a4}
C {lab_pin.sym} 1110 -60 0 0 {name=l29 lab=trim_a5}
C {lab_pin.sym} 1110 -40 0 0 {name=l30 lab=trim_a6}
C {lab_pin.sym} 1110 -20 0 0 {name=l31 lab=trim_a7}
C {lab_pin.sym} 1110 0 0 0 {name=l32 lab=trim_a8}
C {lab_pin.sym} 1110 20 0 0 {name=l33 lab=trim_a9}
C {lab_pin.sym} 1110 40 0 0 {name=l34 lab=trim_a10}
C {lab_pin.sym} 1110 60 0 0 {name=l35 lab=trim_a11}
C {lab_pin.sym} 1110 80 0 0 {name=l36 lab=trim_a12}
C {lab_pin.sym} 1110 100 0 0 {name=l37 lab=trim_b0}
C {lab_pin.sym} 1110 120 0 0 {name=l38 lab=trim_b1}
C {lab_pin.sym} 1110 140 0 0 {name=l39 lab=trim_b2}
C {lab_pin.sym} 1110 160 0 0 {name=l40 lab=trim_b3}
C {lab_pin.sym} 1110 180 0 0 {name=l41 lab=trim_b4}
C {lab_pin.sym} 1110 200 0 0 {name=l42 lab=trim_b5}
C {lab_pin.sym} 1110 220 0 0 {name=l43 lab=trim_b6}
C {lab_pin.sym} 1110 240 0 0 {name=l44 lab=trim_b7}
C {lab_pin.sym} 1110 260 0 0 {name=l45 lab=trim_b8}
C {lab_pin.sym} 1110 280 0 0 {name=l46 lab=trim_b9}
C {lab_pin.sym} 1290 -280 0 1 {name=l47 lab=trim_b10}
C {lab_pin.sym} 1290 -260 0 1 {name=l48 lab=trim_b11}
C {lab_pin.sym} 1290 -240 0 1 {name=l49 lab=trim_b12}
C {lab_pin.sym} 1290 -220 0 1 {name=l50 lab=trim_bal0}
C {lab_pin.sym} 1290 -200 0 1 {name=l51 lab=trim_bal1}
C {lab_pin.sym} 1290 -180 0 1 {name=l52 lab=trim_bal2}
C {lab_pin.sym} 1290 -160 0 1 {name=l53 lab=trim_bal3}
C {lab_pin.sym} 1290 -140 0 1 {name=l54 lab=trim_bal4}
C {lab_pin.sym} 1290 -120 0 1 {name=l55 lab=trim_bal5}
C {lab_pin.sym} 1290 -100 0 1 {name=l56 lab=trim_bal6}
C {lab_pin.sym} 1290 -80 0 1 {name=l57 lab=trim_bal7}
C {lab_pin.sym} 1290 -60 0 1 {name=l58 lab=trim_bal8}
C {lab_pin.sym} 1290 -40 0 1 {name=l59 lab=trim_bal9}
C {lab_pin.sym} 1290 -20 0 1 {name=l60 lab=trim_bal10}
C {lab_pin.sym} 1290 0 0 1 {name=l61 lab=trim_bal11}
C {lab_pin.sym} 1290 20 0 1 {name=l62 lab=trim_bal12}
C {lab_pin.sym} 1290 40 0 1 {name=l63 lab=trim_bal13}
C {lab_pin.sym} 1290 60 0 1 {name=l64 lab=trim_out0}
C {lab_pin.sym} 1290 80 0 1 {name=l65 lab=trim_out1}
C {lab_pin.sym} 1290 100 0 1 {name=l66 lab=trim_out2}
C {lab_pin.sym} 1290 120 0 1 {name=l67 lab=trim_out3}
C {lab_pin.sym} 1290 140 0 1 {name=l68 lab=trim_out4}
C {lab_pin.sym} 1290 160 0 1 {name=l69 lab=trim_out5}
C {lab_pin.sym} 1290 180 0 1 {name=l70 lab=trim_out6}
C {lab_pin.sym} 1290 200 0 1 {name=l71 lab=trim_out7}
C {lab_pin.sym} 1290 220 0 1 {name=l72 lab=trim_out8}
C {lab_pin.sym} 1290 240 0 1 {name=l73 lab=trim_out9}
C {lab_pin.sym} 1290 260 0 1 {name=l74 lab=trim_out10}
C {code_shown.sym} -400 300 0 0 {name=drivers only_toplevel=false value="Vsched vsched 0 -1
Bblend blend 0 V = pwl(v(vsched), -1,1, 0,0, 1,0.166667, 2,0.333333, 3,0.5, 4,0.666667, 5,0.833333, 6,1, 10,1, 12,0, 13,0.166667, 14,0.333333, 15,0.5, 16,0.666667, 17,0.833333, 18,1, 70,1, 72,0, 73,0.166667, 74,0.333333, 75,0.5, 76,0.666667, 77,0.833333, 78,1, 118,1, 120,0, 121,0.166667, 122,0.333333, 123,0.5, 124,0.666667, 125,0.833333, 126,1, 174,1, 176,0, 177,0.166667, 178,0.333333, 179,0.5, 180,0.666667, 181,0.833333, 182,1, 206,1, 208,0, 209,0.166667, 210,0.333333, 211,0.5, 212,0.666667, 213,0.833333, 214,1, 218,1, 219,1)
Vbase_trim_a0 base_trim_a0 0 0
Btoggle_trim_a0 toggle_trim_a0 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 22,0, 23,1, 26,1, 27,0, 72,0, 88,0, 89,1, 118,1, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_a0 trim_a0 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_a0) + v(toggle_trim_a0) - 2 * v(base_trim_a0) * v(toggle_trim_a0)) - 0))
Vbase_trim_a1 base_trim_a1 0 0
Btoggle_trim_a1 toggle_trim_a1 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 26,0, 27,1, 30,1, 31,0, 72,0, 98,0, 99,1, 118,1, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_a1 trim_a1 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_a1) + v(toggle_trim_a1) - 2 * v(base_trim_a1) * v(toggle_trim_a1)) - 0))
Vbase_trim_a2 base_trim_a2 0 0
Btoggle_trim_a2 toggle_trim_a2 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 30,0, 31,1, 34,1, 35,0, 72,0, 108,0, 109,1, 118,1, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_a2 trim_a2 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_a2) + v(toggle_trim_a2) - 2 * v(base_trim_a2) * v(toggle_trim_a2)) - 0))
Vbase_trim_a3 base_trim_a3 0 0
Btoggle_trim_a3 toggle_trim_a3 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 34,0, 35,1, 38,1, 39,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_a3 trim_a3 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_a3) + v(toggle_trim_a3) - 2 * v(base_trim_a3) * v(toggle_trim_a3)) - 0))
Vbase_trim_a4 base_trim_a4 0 0
Btoggle_trim_a4 toggle_trim_a4 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 38,0, 39,1, 42,1, 43,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_a4 trim_a4 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_a4) + v(toggle_trim_a4) - 2 * v(base_trim_a4) * v(toggle_trim_a4)) - 0))
Vbase_trim_a5 base_trim_a5 0 0
Btoggle_trim_a5 toggle_trim_a5 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 42,0, 43,1, 46,1, 47,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_a5 trim_a5 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_a5) + v(toggle_trim_a5) - 2 * v(base_trim_a5) * v(toggle_trim_a5)) - 0))
Vbase_trim_a6 base_trim_a6 0 0
Btoggle_trim_a6 toggle_trim_a6 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 46,0, 47,1, 50,1, 51,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_a6 trim_a6 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_a6) + v(toggle_trim_a6) - 2 * v(base_trim_a6) * v(toggle_trim_a6)) - 0))
Vbase_trim_a7 base_trim_a7 0 0
Btoggle_trim_a7 toggle_trim_a7 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 50,0, 51,1, 54,1, 55,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_a7 trim_a7 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_a7) + v(toggle_trim_a7) - 2 * v(base_trim_a7) * v(toggle_trim_a7)) - 0))
Vbase_trim_a8 base_trim_a8 0 0
Btoggle_trim_a8 toggle_trim_a8 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 54,0, 55,1, 58,1, 59,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_a8 trim_a8 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_a8) + v(toggle_trim_a8) - 2 * v(base_trim_a8) * v(toggle_trim_a8)) - 0))
Vbase_trim_a9 base_trim_a9 0 0
Btoggle_trim_a9 toggle_trim_a9 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 58,0, 59,1, 62,1, 63,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_a9 trim_a9 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_a9) + v(toggle_trim_a9) - 2 * v(base_trim_a9) * v(toggle_trim_a9)) - 0))
Vbase_trim_a10 base_trim_a10 0 0
Btoggle_trim_a10 toggle_trim_a10 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 62,0, 63,1, 66,1, 67,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_a10 trim_a10 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_a10) + v(toggle_trim_a10) - 2 * v(base_trim_a10) * v(toggle_trim_a10)) - 0))
Vbase_trim_a11 base_trim_a11 0 0
Btoggle_trim_a11 toggle_trim_a11 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 66,0, 67,1, 70,1, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_a11 trim_a11 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_a11) + v(toggle_trim_a11) - 2 * v(base_trim_a11) * v(toggle_trim_a11)) - 0))
Vbase_trim_a12 base_trim_a12 0 0
Btoggle_trim_a12 toggle_trim_a12 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_a12 trim_a12 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_a12) + v(toggle_trim_a12) - 2 * v(base_trim_a12) * v(toggle_trim_a12)) - 0))
Vbase_trim_b0 base_trim_b0 0 0
Btoggle_trim_b0 toggle_trim_b0 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 22,0, 23,1, 26,1, 27,0, 72,0, 88,0, 89,1, 118,1, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_b0 trim_b0 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_b0) + v(toggle_trim_b0) - 2 * v(base_trim_b0) * v(toggle_trim_b0)) - 0))
Vbase_trim_b1 base_trim_b1 0 0
Btoggle_trim_b1 toggle_trim_b1 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 26,0, 27,1, 30,1, 31,0, 72,0, 98,0, 99,1, 118,1, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_b1 trim_b1 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_b1) + v(toggle_trim_b1) - 2 * v(base_trim_b1) * v(toggle_trim_b1)) - 0))
Vbase_trim_b2 base_trim_b2 0 0
Btoggle_trim_b2 toggle_trim_b2 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 30,0, 31,1, 34,1, 35,0, 72,0, 108,0, 109,1, 118,1, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_b2 trim_b2 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_b2) + v(toggle_trim_b2) - 2 * v(base_trim_b2) * v(toggle_trim_b2)) - 0))
Vbase_trim_b3 base_trim_b3 0 0
Btoggle_trim_b3 toggle_trim_b3 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 34,0, 35,1, 38,1, 39,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_b3 trim_b3 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_b3) + v(toggle_trim_b3) - 2 * v(base_trim_b3) * v(toggle_trim_b3)) - 0))
Vbase_trim_b4 base_trim_b4 0 0
Btoggle_trim_b4 toggle_trim_b4 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 38,0, 39,1, 42,1, 43,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_b4 trim_b4 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_b4) + v(toggle_trim_b4) - 2 * v(base_trim_b4) * v(toggle_trim_b4)) - 0))
Vbase_trim_b5 base_trim_b5 0 0
Btoggle_trim_b5 toggle_trim_b5 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 42,0, 43,1, 46,1, 47,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_b5 trim_b5 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_b5) + v(toggle_trim_b5) - 2 * v(base_trim_b5) * v(toggle_trim_b5)) - 0))
Vbase_trim_b6 base_trim_b6 0 0
Btoggle_trim_b6 toggle_trim_b6 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 46,0, 47,1, 50,1, 51,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_b6 trim_b6 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_b6) + v(toggle_trim_b6) - 2 * v(base_trim_b6) * v(toggle_trim_b6)) - 0))
Vbase_trim_b7 base_trim_b7 0 0
Btoggle_trim_b7 toggle_trim_b7 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 50,0, 51,1, 54,1, 55,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_b7 trim_b7 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_b7) + v(toggle_trim_b7) - 2 * v(base_trim_b7) * v(toggle_trim_b7)) - 0))
Vbase_trim_b8 base_trim_b8 0 0
Btoggle_trim_b8 toggle_trim_b8 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 54,0, 55,1, 58,1, 59,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_b8 trim_b8 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_b8) + v(toggle_trim_b8) - 2 * v(base_trim_b8) * v(toggle_trim_b8)) - 0))
Vbase_trim_b9 base_trim_b9 0 0
Btoggle_trim_b9 toggle_trim_b9 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 58,0, 59,1, 62,1, 63,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_b9 trim_b9 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_b9) + v(toggle_trim_b9) - 2 * v(base_trim_b9) * v(toggle_trim_b9)) - 0))
Vbase_trim_b10 base_trim_b10 0 0
Btoggle_trim_b10 toggle_trim_b10 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 62,0, 63,1, 66,1, 67,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_b10 trim_b10 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_b10) + v(toggle_trim_b10) - 2 * v(base_trim_b10) * v(toggle_trim_b10)) - 0))
Vbase_trim_b11 base_trim_b11 0 0
Btoggle_trim_b11 toggle_trim_b11 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 66,0, 67,1, 70,1, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_b11 trim_b11 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_b11) + v(toggle_trim_b11) - 2 * v(base_trim_b11) * v(toggle_trim_b11)) - 0))
Vbase_trim_b12 base_trim_b12 0 0
Btoggle_trim_b12 toggle_trim_b12 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_b12 trim_b12 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_b12) + v(toggle_trim_b12) - 2 * v(base_trim_b12) * v(toggle_trim_b12)) - 0))
Vbase_trim_bal0 base_trim_bal0 0 0
Btoggle_trim_bal0 toggle_trim_bal0 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 135,0, 136,1, 138,1, 139,0, 176,0, 188,0, 189,1, 206,1, 208,0, 218,0, 219,0)
Btrim_bal0 trim_bal0 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_bal0) + v(toggle_trim_bal0) - 2 * v(base_trim_bal0) * v(toggle_trim_bal0)) - 0))
Vbase_trim_bal1 base_trim_bal1 0 0
Btoggle_trim_bal1 toggle_trim_bal1 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 138,0, 139,1, 141,1, 142,0, 176,0, 194,0, 195,1, 206,1, 208,0, 218,0, 219,0)
Btrim_bal1 trim_bal1 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_bal1) + v(toggle_trim_bal1) - 2 * v(base_trim_bal1) * v(toggle_trim_bal1)) - 0))
Vbase_trim_bal2 base_trim_bal2 0 0
Btoggle_trim_bal2 toggle_trim_bal2 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 141,0, 142,1, 144,1, 145,0, 176,0, 200,0, 201,1, 206,1, 208,0, 218,0, 219,0)
Btrim_bal2 trim_bal2 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_bal2) + v(toggle_trim_bal2) - 2 * v(base_trim_bal2) * v(toggle_trim_bal2)) - 0))
Vbase_trim_bal3 base_trim_bal3 0 0
Btoggle_trim_bal3 toggle_trim_bal3 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 144,0, 145,1, 147,1, 148,0, 176,0, 208,0, 218,0, 219,0)
Btrim_bal3 trim_bal3 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_bal3) + v(toggle_trim_bal3) - 2 * v(base_trim_bal3) * v(toggle_trim_bal3)) - 0))
Vbase_trim_bal4 base_trim_bal4 0 0
Btoggle_trim_bal4 toggle_trim_bal4 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 147,0, 148,1, 150,1, 151,0, 176,0, 208,0, 218,0, 219,0)
Btrim_bal4 trim_bal4 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_bal4) + v(toggle_trim_bal4) - 2 * v(base_trim_bal4) * v(toggle_trim_bal4)) - 0))
Vbase_trim_bal5 base_trim_bal5 0 0
Btoggle_trim_bal5 toggle_trim_bal5 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 150,0, 151,1, 153,1, 154,0, 176,0, 208,0, 218,0, 219,0)
Btrim_bal5 trim_bal5 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_bal5) + v(toggle_trim_bal5) - 2 * v(base_trim_bal5) * v(toggle_trim_bal5)) - 0))
Vbase_trim_bal6 base_trim_bal6 0 0
Btoggle_trim_bal6 toggle_trim_bal6 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 153,0, 154,1, 156,1, 157,0, 176,0, 208,0, 218,0, 219,0)
Btrim_bal6 trim_bal6 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_bal6) + v(toggle_trim_bal6) - 2 * v(base_trim_bal6) * v(toggle_trim_bal6)) - 0))
Vbase_trim_bal7 base_trim_bal7 0 0
Btoggle_trim_bal7 toggle_trim_bal7 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 156,0, 157,1, 159,1, 160,0, 176,0, 208,0, 218,0, 219,0)
Btrim_bal7 trim_bal7 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_bal7) + v(toggle_trim_bal7) - 2 * v(base_trim_bal7) * v(toggle_trim_bal7)) - 0))
Vbase_trim_bal8 base_trim_bal8 0 0
Btoggle_trim_bal8 toggle_trim_bal8 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 159,0, 160,1, 162,1, 163,0, 176,0, 208,0, 218,0, 219,0)
Btrim_bal8 trim_bal8 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_bal8) + v(toggle_trim_bal8) - 2 * v(base_trim_bal8) * v(toggle_trim_bal8)) - 0))
Vbase_trim_bal9 base_trim_bal9 0 0
Btoggle_trim_bal9 toggle_trim_bal9 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 162,0, 163,1, 165,1, 166,0, 176,0, 208,0, 218,0, 219,0)
Btrim_bal9 trim_bal9 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_bal9) + v(toggle_trim_bal9) - 2 * v(base_trim_bal9) * v(toggle_trim_bal9)) - 0))
Vbase_trim_bal10 base_trim_bal10 0 0
Btoggle_trim_bal10 toggle_trim_bal10 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 165,0, 166,1, 168,1, 169,0, 176,0, 208,0, 218,0, 219,0)
Btrim_bal10 trim_bal10 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_bal10) + v(toggle_trim_bal10) - 2 * v(base_trim_bal10) * v(toggle_trim_bal10)) - 0))
Vbase_trim_bal11 base_trim_bal11 0 0
Btoggle_trim_bal11 toggle_trim_bal11 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 168,0, 169,1, 171,1, 172,0, 176,0, 208,0, 218,0, 219,0)
Btrim_bal11 trim_bal11 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_bal11) + v(toggle_trim_bal11) - 2 * v(base_trim_bal11) * v(toggle_trim_bal11)) - 0))
Vbase_trim_bal12 base_trim_bal12 0 0
Btoggle_trim_bal12 toggle_trim_bal12 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 171,0, 172,1, 174,1, 176,0, 208,0, 218,0, 219,0)
Btrim_bal12 trim_bal12 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_bal12) + v(toggle_trim_bal12) - 2 * v(base_trim_bal12) * v(toggle_trim_bal12)) - 0))
Vbase_trim_bal13 base_trim_bal13 0 0
Btoggle_trim_bal13 toggle_trim_bal13 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_bal13 trim_bal13 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_bal13) + v(toggle_trim_bal13) - 2 * v(base_trim_bal13) * v(toggle_trim_bal13)) - 0))
Vbase_trim_out0 base_trim_out0 0 0
Btoggle_trim_out0 toggle_trim_out0 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 135,0, 136,1, 138,1, 139,0, 176,0, 208,0, 215,0, 216,1, 218,1, 219,0)
Btrim_out0 trim_out0 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_out0) + v(toggle_trim_out0) - 2 * v(base_trim_out0) * v(toggle_trim_out0)) - 0))
Vbase_trim_out1 base_trim_out1 0 0
Btoggle_trim_out1 toggle_trim_out1 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 138,0, 139,1, 141,1, 142,0, 176,0, 208,0, 216,0, 217,1, 218,1, 219,0)
Btrim_out1 trim_out1 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_out1) + v(toggle_trim_out1) - 2 * v(base_trim_out1) * v(toggle_trim_out1)) - 0))
Vbase_trim_out2 base_trim_out2 0 0
Btoggle_trim_out2 toggle_trim_out2 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 141,0, 142,1, 144,1, 145,0, 176,0, 208,0, 217,0, 218,1, 219,0)
Btrim_out2 trim_out2 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_out2) + v(toggle_trim_out2) - 2 * v(base_trim_out2) * v(toggle_trim_out2)) - 0))
Vbase_trim_out3 base_trim_out3 0 0
Btoggle_trim_out3 toggle_trim_out3 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 144,0, 145,1, 147,1, 148,0, 176,0, 208,0, 218,0, 219,0)
Btrim_out3 trim_out3 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_out3) + v(toggle_trim_out3) - 2 * v(base_trim_out3) * v(toggle_trim_out3)) - 0))
Vbase_trim_out4 base_trim_out4 0 0
Btoggle_trim_out4 toggle_trim_out4 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 147,0, 148,1, 150,1, 151,0, 176,0, 208,0, 218,0, 219,0)
Btrim_out4 trim_out4 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_out4) + v(toggle_trim_out4) - 2 * v(base_trim_out4) * v(toggle_trim_out4)) - 0))
Vbase_trim_out5 base_trim_out5 0 0
Btoggle_trim_out5 toggle_trim_out5 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 150,0, 151,1, 153,1, 154,0, 176,0, 208,0, 218,0, 219,0)
Btrim_out5 trim_out5 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_out5) + v(toggle_trim_out5) - 2 * v(base_trim_out5) * v(toggle_trim_out5)) - 0))
Vbase_trim_out6 base_trim_out6 0 0
Btoggle_trim_out6 toggle_trim_out6 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 153,0, 154,1, 156,1, 157,0, 176,0, 208,0, 218,0, 219,0)
Btrim_out6 trim_out6 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_out6) + v(toggle_trim_out6) - 2 * v(base_trim_out6) * v(toggle_trim_out6)) - 0))
Vbase_trim_out7 base_trim_out7 0 0
Btoggle_trim_out7 toggle_trim_out7 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 156,0, 157,1, 159,1, 160,0, 176,0, 208,0, 218,0, 219,0)
Btrim_out7 trim_out7 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_out7) + v(toggle_trim_out7) - 2 * v(base_trim_out7) * v(toggle_trim_out7)) - 0))
Vbase_trim_out8 base_trim_out8 0 0
Btoggle_trim_out8 toggle_trim_out8 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 159,0, 160,1, 162,1, 163,0, 176,0, 208,0, 218,0, 219,0)
Btrim_out8 trim_out8 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_out8) + v(toggle_trim_out8) - 2 * v(base_trim_out8) * v(toggle_trim_out8)) - 0))
Vbase_trim_out9 base_trim_out9 0 0
Btoggle_trim_out9 toggle_trim_out9 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 162,0, 163,1, 165,1, 166,0, 176,0, 208,0, 218,0, 219,0)
Btrim_out9 trim_out9 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_out9) + v(toggle_trim_out9) - 2 * v(base_trim_out9) * v(toggle_trim_out9)) - 0))
Vbase_trim_out10 base_trim_out10 0 0
Btoggle_trim_out10 toggle_trim_out10 0 V = pwl(v(vsched), -1,0, 0,0, 12,0, 72,0, 120,0, 176,0, 208,0, 218,0, 219,0)
Btrim_out10 trim_out10 0 V = \{vdd\} * (0 + v(blend) * ((v(base_trim_out10) + v(toggle_trim_out10) - 2 * v(base_trim_out10) * v(toggle_trim_out10)) - 0))
Bschedule_ix 0 ixs I = pwl(v(vsched), -1,0, 0,0, 6,0, 7,5e-06, 8,-5e-06, 9,5e-06, 10,-5e-06, 12,0, 18,0, 19,5e-06, 20,-5e-06, 21,5e-06, 22,-5e-06, 23,5e-06, 24,-5e-06, 25,5e-06, 26,-5e-06, 27,5e-06, 28,-5e-06, 29,5e-06, 30,-5e-06, 31,5e-06, 32,-5e-06, 33,5e-06, 34,-5e-06, 35,5e-06, 36,-5e-06, 37,5e-06, 38,-5e-06, 39,5e-06, 40,-5e-06, 41,5e-06, 42,-5e-06, 43,5e-06, 44,-5e-06, 45,5e-06, 46,-5e-06, 47,5e-06, 48,-5e-06, 49,5e-06, 50,-5e-06, 51,5e-06, 52,-5e-06, 53,5e-06, 54,-5e-06, 55,5e-06, 56,-5e-06, 57,5e-06, 58,-5e-06, 59,5e-06, 60,-5e-06, 61,5e-06, 62,-5e-06, 63,5e-06, 64,-5e-06, 65,5e-06, 66,-5e-06, 67,5e-06, 68,-5e-06, 69,5e-06, 70,-5e-06, 72,0, 78,0, 79,5e-06, 80,-5e-06, 81,5e-06, 82,-5e-06, 83,5e-06, 84,-5e-06, 85,0, 88,0, 89,5e-06, 90,-5e-06, 91,5e-06, 92,-5e-06, 93,5e-06, 94,-5e-06, 95,0, 98,0, 99,5e-06, 100,-5e-06, 101,5e-06, 102,-5e-06, 103,5e-06, 104,-5e-06, 105,0, 108,0, 109,5e-06, 110,-5e-06, 111,5e-06, 112,-5e-06, 113,5e-06, 114,-5e-06, 115,0, 120,0, 126,0, 127,5e-06, 128,-5e-06, 129,0, 131,0, 132,5e-06, 133,-5e-06, 134,0, 135,0, 136,5e-06, 137,-5e-06, 138,0, 139,5e-06, 140,-5e-06, 141,0, 142,5e-06, 143,-5e-06, 144,0, 145,5e-06, 146,-5e-06, 147,0, 148,5e-06, 149,-5e-06, 150,0, 151,5e-06, 152,-5e-06, 153,0, 154,5e-06, 155,-5e-06, 156,0, 157,5e-06, 158,-5e-06, 159,0, 160,5e-06, 161,-5e-06, 162,0, 163,5e-06, 164,-5e-06, 165,0, 166,5e-06, 167,-5e-06, 168,0, 169,5e-06, 170,-5e-06, 171,0, 172,5e-06, 173,-5e-06, 174,0, 176,0, 182,0, 183,5e-06, 184,-5e-06, 185,0, 188,0, 189,5e-06, 190,-5e-06, 191,0, 194,0, 195,5e-06, 196,-5e-06, 197,0, 200,0, 201,5e-06, 202,-5e-06, 203,0, 208,0, 218,0, 219,0)
Bschedule_iy 0 iys I = pwl(v(vsched), -1,0, 0,0, 6,0, 7,5e-06, 8,-5e-06, 9,-5e-06, 10,5e-06, 12,0, 18,0, 19,5e-06, 20,-5e-06, 21,-5e-06, 22,5e-06, 23,5e-06, 24,-5e-06, 25,-5e-06, 26,5e-06, 27,5e-06, 28,-5e-06, 29,-5e-06, 30,5e-06, 31,5e-06, 32,-5e-06, 33,-5e-06, 34,5e-06, 35,5e-06, 36,-5e-06, 37,-5e-06, 38,5e-06, 39,5e-06, 40,-5e-06, 41,-5e-06, 42,5e-06, 43,5e-06, 44,-5e-06, 45,-5e-06, 46,5e-06, 47,5e-06, 48,-5e-06, 49,-5e-06, 50,5e-06, 51,5e-06, 52,-5e-06, 53,-5e-06, 54,5e-06, 55,5e-06, 56,-5e-06, 57,-5e-06, 58,5e-06, 59,5e-06, 60,-5e-06, 61,-5e-06, 62,5e-06, 63,5e-06, 64,-5e-06, 65,-5e-06, 66,5e-06, 67,5e-06, 68,-5e-06, 69,-5e-06, 70,5e-06, 72,0, 78,0, 79,5e-06, 80,-5e-06, 81,-5e-06, 82,5e-06, 83,0, 84,0, 85,5e-06, 86,-5e-06, 87,0, 88,0, 89,5e-06, 90,-5e-06, 91,-5e-06, 92,5e-06, 93,0, 94,0, 95,5e-06, 96,-5e-06, 97,0, 98,0, 99,5e-06, 100,-5e-06, 101,-5e-06, 102,5e-06, 103,0, 104,0, 105,5e-06, 106,-5e-06, 107,0, 108,0, 109,5e-06, 110,-5e-06, 111,-5e-06, 112,5e-06, 113,0, 114,0, 115,5e-06, 116,-5e-06, 117,0, 120,0, 128,0, 129,5e-06, 130,-5e-06, 131,0, 176,0, 184,0, 185,5e-06, 186,-5e-06, 187,0, 190,0, 191,5e-06, 192,-5e-06, 193,0, 196,0, 197,5e-06, 198,-5e-06, 199,0, 202,0, 203,5e-06, 204,-5e-06, 205,0, 208,0, 218,0, 219,0)"}
C {code_shown.sym} 400 300 0 0 {name=inputs only_toplevel=false value="Iixbase 0 ixs dc 0
.csparam iy_bias_ua=\{iy_ua\}"}
C {code_shown.sym} -400 600 0 0 {name=nodesets only_toplevel=false value=".nodeset v(ib)=0.7641
.nodeset v(ix)=0.6803
.nodeset v(iy)=0.6803
.nodeset v(out)=0.9000
.nodeset v(xdut.d1a)=1.3792
.nodeset v(xdut.d1b)=1.3793
.nodeset v(xdut.d2a)=1.3796
.nodeset v(xdut.d2b)=1.3796
.nodeset v(xdut.d3a)=0.7058
.nodeset v(xdut.d3b)=0.7053
.nodeset v(xdut.e1a)=0.0000
.nodeset v(xdut.e1b)=0.0000
.nodeset v(xdut.e2a)=0.0000
.nodeset v(xdut.e2b)=0.0000
.nodeset v(xdut.g)=1.0434
.nodeset v(xdut.ha)=1.0420
.nodeset v(xdut.hb)=1.0422
.nodeset v(xdut.ni)=0.6370
.nodeset v(xdut.npx)=0.6808
.nodeset v(xdut.npy)=0.6808
.nodeset v(xdut.pnx)=0.8166
.nodeset v(xdut.pny)=0.8166
.nodeset v(xdut.pr)=0.6500
.nodeset v(xdut.qx)=1.2905
.nodeset v(xdut.qy)=1.2905
.nodeset v(xdut.rbx)=0.6788
.nodeset v(xdut.rby)=0.6788
.nodeset v(xdut.rl)=0.6117
.nodeset v(xdut.rpx)=0.8152
.nodeset v(xdut.rpy)=0.8152
.nodeset v(xdut.s1a)=0.6268
.nodeset v(xdut.s1b)=0.6268
.nodeset v(xdut.s2a)=0.6271
.nodeset v(xdut.s2b)=0.6271
.nodeset v(xdut.vbp)=0.1766
.nodeset v(xdut.vbx)=1.4896
.nodeset v(xdut.vby)=1.4896
.nodeset v(xdut.vci)=0.8890
.nodeset v(xdut.vck)=0.1766
.nodeset v(xdut.vcn)=0.8890
.nodeset v(xdut.vcp)=0.5260
.nodeset v(xdut.vcq)=0.4796
.nodeset v(xdut.x1a)=0.2283
.nodeset v(xdut.x1b)=0.2282
.nodeset v(xdut.x2a)=0.2272
.nodeset v(xdut.x2b)=0.2273
.nodeset v(xdut.yfda)=1.5848
.nodeset v(xdut.yfdb)=1.5848
.nodeset v(xdut.yfha)=1.5869
.nodeset v(xdut.yfhb)=1.5869
.nodeset v(xdut.ym0x)=1.5259
.nodeset v(xdut.ym0y)=1.5259
.nodeset v(xdut.ym1x)=1.5259
.nodeset v(xdut.ym1y)=1.5281
.nodeset v(xdut.yoa)=1.2804
.nodeset v(xdut.yp0x)=1.5270
.nodeset v(xdut.yp0y)=1.5270
.nodeset v(xdut.yp1x)=1.5270
.nodeset v(xdut.yp1y)=1.5247
.nodeset v(xdut.ypix)=1.5257
.nodeset v(xdut.ypiy)=1.5257
.nodeset v(xdut.ypnx)=1.5254
.nodeset v(xdut.ypny)=1.5254
.nodeset v(xdut.ypr)=1.5844
.nodeset v(xdut.yqx)=1.5303
.nodeset v(xdut.yqy)=1.5303
.nodeset v(xdut.zdix)=0.2447
.nodeset v(xdut.zdiy)=0.2447
.nodeset v(xdut.zdx)=0.2437
.nodeset v(xdut.zdy)=0.2437
.nodeset v(xdut.zi)=0.2074
.nodeset v(xdut.zm0x)=0.2439
.nodeset v(xdut.zm0y)=0.2439
.nodeset v(xdut.zm1x)=0.2439
.nodeset v(xdut.zm1y)=0.2462
.nodeset v(xdut.znpx)=0.2435
.nodeset v(xdut.znpy)=0.2435
.nodeset v(xdut.zo)=0.2092
.nodeset v(xdut.zp0x)=0.2459
.nodeset v(xdut.zp0y)=0.2459
.nodeset v(xdut.zp1x)=0.2459
.nodeset v(xdut.zp1y)=0.2436"}
C {code_shown.sym} 400 600 0 0 {name=commands only_toplevel=false value="Btemp ntemp 0 V=temper
.control
setplot const
op
set last = $curplot
setplot const
let temp_measure_c = mean(\{$last\}.v(ntemp))
destroy $last
echo trim search starts
rusage time
option temp=27
let c_trim_a = vector(12) * 0
let w_trim_a = vector(12) * 0
let negative_trim_a = 0
alter vbase_trim_a0 dc = c_trim_a[0]
alter vbase_trim_a1 dc = c_trim_a[1]
alter vbase_trim_a2 dc = c_trim_a[2]
alter vbase_trim_a3 dc = c_trim_a[3]
alter vbase_trim_a4 dc = c_trim_a[4]
alter vbase_trim_a5 dc = c_trim_a[5]
alter vbase_trim_a6 dc = c_trim_a[6]
alter vbase_trim_a7 dc = c_trim_a[7]
alter vbase_trim_a8 dc = c_trim_a[8]
alter vbase_trim_a9 dc = c_trim_a[9]
alter vbase_trim_a10 dc = c_trim_a[10]
alter vbase_trim_a11 dc = c_trim_a[11]
alter vbase_trim_a12 dc = 0
let c_trim_b = vector(12) * 0
let w_trim_b = vector(12) * 0
let negative_trim_b = 0
alter vbase_trim_b0 dc = c_trim_b[0]
alter vbase_trim_b1 dc = c_trim_b[1]
alter vbase_trim_b2 dc = c_trim_b[2]
alter vbase_trim_b3 dc = c_trim_b[3]
alter vbase_trim_b4 dc = c_trim_b[4]
alter vbase_trim_b5 dc = c_trim_b[5]
alter vbase_trim_b6 dc = c_trim_b[6]
alter vbase_trim_b7 dc = c_trim_b[7]
alter vbase_trim_b8 dc = c_trim_b[8]
alter vbase_trim_b9 dc = c_trim_b[9]
alter vbase_trim_b10 dc = c_trim_b[10]
alter vbase_trim_b11 dc = c_trim_b[11]
alter vbase_trim_b12 dc = 0
let c_trim_bal = vector(13) * 0
let w_trim_bal = vector(13) * 0
let negative_trim_bal = 0
alter vbase_trim_bal0 dc = c_trim_bal[0]
alter vbase_trim_bal1 dc = c_trim_bal[1]
alter vbase_trim_bal2 dc = c_trim_bal[2]
alter vbase_trim_bal3 dc = c_trim_bal[3]
alter vbase_trim_bal4 dc = c_trim_bal[4]
alter vbase_trim_bal5 dc = c_trim_bal[5]
alter vbase_trim_bal6 dc = c_trim_bal[6]
alter vbase_trim_bal7 dc = c_trim_bal[7]
alter vbase_trim_bal8 dc = c_trim_bal[8]
alter vbase_trim_bal9 dc = c_trim_bal[9]
alter vbase_trim_bal10 dc = c_trim_bal[10]
alter vbase_trim_bal11 dc = c_trim_bal[11]
alter vbase_trim_bal12 dc = c_trim_bal[12]
alter vbase_trim_bal13 dc = 0
let c_trim_out = vector(10) * 0
let w_trim_out = vector(10) * 0
let negative_trim_out = 0
alter vbase_trim_out0 dc = c_trim_out[0]
alter vbase_trim_out1 dc = c_trim_out[1]
alter vbase_trim_out2 dc = c_trim_out[2]
alter vbase_trim_out3 dc = c_trim_out[3]
alter vbase_trim_out4 dc = c_trim_out[4]
alter vbase_trim_out5 dc = c_trim_out[5]
alter vbase_trim_out6 dc = c_trim_out[6]
alter vbase_trim_out7 dc = c_trim_out[7]
alter vbase_trim_out8 dc = c_trim_out[8]
alter vbase_trim_out9 dc = c_trim_out[9]
alter vbase_trim_out10 dc = 0
dc vsched 0 10 1
set last = $curplot
setplot const
let zero = \{$last\}.i(vout)
destroy $last
let negative_trim_a = (((zero[7] - zero[8]) / 2)) * 1 gt 0
alter vbase_trim_a12 dc = negative_trim_a
let negative_trim_b = (((zero[9] - zero[10]) / 2)) * -1 gt 0
alter vbase_trim_b12 dc = negative_trim_b
dc vsched 12 70 1
set last = $curplot
setplot const
let weights_input = \{$last\}.i(vout)
destroy $last
let f0_trim_a = ((weights_input[7] - weights_input[8]) / 2)
let w_trim_a[0] = ((weights_input[11] - weights_input[12]) / 2) - f0_trim_a
let w_trim_a[1] = ((weights_input[15] - weights_input[16]) / 2) - f0_trim_a
let w_trim_a[2] = ((weights_input[19] - weights_input[20]) / 2) - f0_trim_a
let w_trim_a[3] = ((weights_input[23] - weights_input[24]) / 2) - f0_trim_a
let w_trim_a[4] = ((weights_input[27] - weights_input[28]) / 2) - f0_trim_a
let w_trim_a[5] = ((weights_input[31] - weights_input[32]) / 2) - f0_trim_a
let w_trim_a[6] = ((weights_input[35] - weights_input[36]) / 2) - f0_trim_a
let w_trim_a[7] = ((weights_input[39] - weights_input[40]) / 2) - f0_trim_a
let w_trim_a[8] = ((weights_input[43] - weights_input[44]) / 2) - f0_trim_a
let w_trim_a[9] = ((weights_input[47] - weights_input[48]) / 2) - f0_trim_a
let w_trim_a[10] = ((weights_input[51] - weights_input[52]) / 2) - f0_trim_a
let w_trim_a[11] = ((weights_input[55] - weights_input[56]) / 2) - f0_trim_a
let s_trim_a = 2 * (mean(w_trim_a) ge 0) - 1
let weight = w_trim_a * s_trim_a
let target = -(f0_trim_a) * s_trim_a
let range_trim_a = (target ge -weight[0] / 2) and (target le mean(weight) * length(weight))
let remaining = target
let c_trim_a[11] = remaining ge weight[11]
let remaining = remaining - c_trim_a[11] * weight[11]
let c_trim_a[10] = remaining ge weight[10]
let remaining = remaining - c_trim_a[10] * weight[10]
let c_trim_a[9] = remaining ge weight[9]
let remaining = remaining - c_trim_a[9] * weight[9]
let c_trim_a[8] = remaining ge weight[8]
let remaining = remaining - c_trim_a[8] * weight[8]
let c_trim_a[7] = remaining ge weight[7]
let remaining = remaining - c_trim_a[7] * weight[7]
let c_trim_a[6] = remaining ge weight[6]
let remaining = remaining - c_trim_a[6] * weight[6]
let c_trim_a[5] = remaining ge weight[5]
let remaining = remaining - c_trim_a[5] * weight[5]
let c_trim_a[4] = remaining ge weight[4]
let remaining = remaining - c_trim_a[4] * weight[4]
let c_trim_a[3] = remaining ge weight[3]
let remaining = remaining - c_trim_a[3] * weight[3]
let c_trim_a[0] = 0
let c_trim_a[1] = 0
let c_trim_a[2] = 0
alter vbase_trim_a0 dc = c_trim_a[0]
alter vbase_trim_a1 dc = c_trim_a[1]
alter vbase_trim_a2 dc = c_trim_a[2]
alter vbase_trim_a3 dc = c_trim_a[3]
alter vbase_trim_a4 dc = c_trim_a[4]
alter vbase_trim_a5 dc = c_trim_a[5]
alter vbase_trim_a6 dc = c_trim_a[6]
alter vbase_trim_a7 dc = c_trim_a[7]
alter vbase_trim_a8 dc = c_trim_a[8]
alter vbase_trim_a9 dc = c_trim_a[9]
alter vbase_trim_a10 dc = c_trim_a[10]
alter vbase_trim_a11 dc = c_trim_a[11]
let f0_trim_b = ((weights_input[9] - weights_input[10]) / 2)
let w_trim_b[0] = ((weights_input[13] - weights_input[14]) / 2) - f0_trim_b
let w_trim_b[1] = ((weights_input[17] - weights_input[18]) / 2) - f0_trim_b
let w_trim_b[2] = ((weights_input[21] - weights_input[22]) / 2) - f0_trim_b
let w_trim_b[3] = ((weights_input[25] - weights_input[26]) / 2) - f0_trim_b
let w_trim_b[4] = ((weights_input[29] - weights_input[30]) / 2) - f0_trim_b
let w_trim_b[5] = ((weights_input[33] - weights_input[34]) / 2) - f0_trim_b
let w_trim_b[6] = ((weights_input[37] - weights_input[38]) / 2) - f0_trim_b
let w_trim_b[7] = ((weights_input[41] - weights_input[42]) / 2) - f0_trim_b
let w_trim_b[8] = ((weights_input[45] - weights_input[46]) / 2) - f0_trim_b
let w_trim_b[9] = ((weights_input[49] - weights_input[50]) / 2) - f0_trim_b
let w_trim_b[10] = ((weights_input[53] - weights_input[54]) / 2) - f0_trim_b
let w_trim_b[11] = ((weights_input[57] - weights_input[58]) / 2) - f0_trim_b
let s_trim_b = 2 * (mean(w_trim_b) ge 0) - 1
let weight = w_trim_b * s_trim_b
let target = -(f0_trim_b) * s_trim_b
let range_trim_b = (target ge -weight[0] / 2) and (target le mean(weight) * length(weight))
let remaining = target
let c_trim_b[11] = remaining ge weight[11]
let remaining = remaining - c_trim_b[11] * weight[11]
let c_trim_b[10] = remaining ge weight[10]
let remaining = remaining - c_trim_b[10] * weight[10]
let c_trim_b[9] = remaining ge weight[9]
let remaining = remaining - c_trim_b[9] * weight[9]
let c_trim_b[8] = remaining ge weight[8]
let remaining = remaining - c_trim_b[8] * weight[8]
let c_trim_b[7] = remaining ge weight[7]
let remaining = remaining - c_trim_b[7] * weight[7]
let c_trim_b[6] = remaining ge weight[6]
let remaining = remaining - c_trim_b[6] * weight[6]
let c_trim_b[5] = remaining ge weight[5]
let remaining = remaining - c_trim_b[5] * weight[5]
let c_trim_b[4] = remaining ge weight[4]
let remaining = remaining - c_trim_b[4] * weight[4]
let c_trim_b[3] = remaining ge weight[3]
let remaining = remaining - c_trim_b[3] * weight[3]
let c_trim_b[0] = 0
let c_trim_b[1] = 0
let c_trim_b[2] = 0
alter vbase_trim_b0 dc = c_trim_b[0]
alter vbase_trim_b1 dc = c_trim_b[1]
alter vbase_trim_b2 dc = c_trim_b[2]
alter vbase_trim_b3 dc = c_trim_b[3]
alter vbase_trim_b4 dc = c_trim_b[4]
alter vbase_trim_b5 dc = c_trim_b[5]
alter vbase_trim_b6 dc = c_trim_b[6]
alter vbase_trim_b7 dc = c_trim_b[7]
alter vbase_trim_b8 dc = c_trim_b[8]
alter vbase_trim_b9 dc = c_trim_b[9]
alter vbase_trim_b10 dc = c_trim_b[10]
alter vbase_trim_b11 dc = c_trim_b[11]
dc vsched 72 118 1
set last = $curplot
setplot const
let candidates_trim_a = \{$last\}.i(vout)
destroy $last
let best = 0
let fbest = ((candidates_trim_a[7] - candidates_trim_a[8]) / 2)
let kept_trim_bal = ((candidates_trim_a[11] + candidates_trim_a[12] + candidates_trim_a[13] + candidates_trim_a[14]) / 4 - candidates_trim_a[15])
let kept_trim_out = (candidates_trim_a[16])
if abs(((candidates_trim_a[17] - candidates_trim_a[18]) / 2)) lt abs(fbest)
  let best = 1
  let fbest = ((candidates_trim_a[17] - candidates_trim_a[18]) / 2)
  let kept_trim_bal = ((candidates_trim_a[21] + candidates_trim_a[22] + candidates_trim_a[23] + candidates_trim_a[24]) / 4 - candidates_trim_a[25])
  let kept_trim_out = (candidates_trim_a[26])
end
if abs(((candidates_trim_a[27] - candidates_trim_a[28]) / 2)) lt abs(fbest)
  let best = 2
  let fbest = ((candidates_trim_a[27] - candidates_trim_a[28]) / 2)
  let kept_trim_bal = ((candidates_trim_a[31] + candidates_trim_a[32] + candidates_trim_a[33] + candidates_trim_a[34]) / 4 - candidates_trim_a[35])
  let kept_trim_out = (candidates_trim_a[36])
end
if abs(((candidates_trim_a[37] - candidates_trim_a[38]) / 2)) lt abs(fbest)
  let best = 3
  let fbest = ((candidates_trim_a[37] - candidates_trim_a[38]) / 2)
  let kept_trim_bal = ((candidates_trim_a[41] + candidates_trim_a[42] + candidates_trim_a[43] + candidates_trim_a[44]) / 4 - candidates_trim_a[45])
  let kept_trim_out = (candidates_trim_a[46])
end
let c_trim_a[0] = best gt 0
let c_trim_a[1] = best gt 1
let c_trim_a[2] = best gt 2
alter vbase_trim_a0 dc = c_trim_a[0]
alter vbase_trim_a1 dc = c_trim_a[1]
alter vbase_trim_a2 dc = c_trim_a[2]
alter vbase_trim_a3 dc = c_trim_a[3]
alter vbase_trim_a4 dc = c_trim_a[4]
alter vbase_trim_a5 dc = c_trim_a[5]
alter vbase_trim_a6 dc = c_trim_a[6]
alter vbase_trim_a7 dc = c_trim_a[7]
alter vbase_trim_a8 dc = c_trim_a[8]
alter vbase_trim_a9 dc = c_trim_a[9]
alter vbase_trim_a10 dc = c_trim_a[10]
alter vbase_trim_a11 dc = c_trim_a[11]
let residual_trim_a = fbest
let best = 0
let fbest = ((candidates_trim_a[9] - candidates_trim_a[10]) / 2)
if abs(((candidates_trim_a[19] - candidates_trim_a[20]) / 2)) lt abs(fbest)
  let best = 1
  let fbest = ((candidates_trim_a[19] - candidates_trim_a[20]) / 2)
end
if abs(((candidates_trim_a[29] - candidates_trim_a[30]) / 2)) lt abs(fbest)
  let best = 2
  let fbest = ((candidates_trim_a[29] - candidates_trim_a[30]) / 2)
end
if abs(((candidates_trim_a[39] - candidates_trim_a[40]) / 2)) lt abs(fbest)
  let best = 3
  let fbest = ((candidates_trim_a[39] - candidates_trim_a[40]) / 2)
end
let c_trim_b[0] = best gt 0
let c_trim_b[1] = best gt 1
let c_trim_b[2] = best gt 2
alter vbase_trim_b0 dc = c_trim_b[0]
alter vbase_trim_b1 dc = c_trim_b[1]
alter vbase_trim_b2 dc = c_trim_b[2]
alter vbase_trim_b3 dc = c_trim_b[3]
alter vbase_trim_b4 dc = c_trim_b[4]
alter vbase_trim_b5 dc = c_trim_b[5]
alter vbase_trim_b6 dc = c_trim_b[6]
alter vbase_trim_b7 dc = c_trim_b[7]
alter vbase_trim_b8 dc = c_trim_b[8]
alter vbase_trim_b9 dc = c_trim_b[9]
alter vbase_trim_b10 dc = c_trim_b[10]
alter vbase_trim_b11 dc = c_trim_b[11]
let residual_trim_b = fbest
let negative_trim_bal = (kept_trim_bal) * 1 gt 0
alter vbase_trim_bal13 dc = negative_trim_bal
let negative_trim_out = (kept_trim_out) * 1 gt 0
alter vbase_trim_out10 dc = negative_trim_out
dc vsched 120 174 1
set last = $curplot
setplot const
let weights_balance = \{$last\}.i(vout)
destroy $last
let f0_trim_bal = ((weights_balance[7] + weights_balance[8] + weights_balance[9] + weights_balance[10]) / 4 - weights_balance[11])
let d0 = ((weights_balance[12] + weights_balance[13]) / 2 - weights_balance[14])
let f0_trim_out = (weights_balance[15])
let w_trim_bal[0] = ((weights_balance[16] + weights_balance[17]) / 2 - weights_balance[18]) - d0
let w_trim_out[0] = weights_balance[18] - f0_trim_out
let w_trim_bal[1] = ((weights_balance[19] + weights_balance[20]) / 2 - weights_balance[21]) - d0
let w_trim_out[1] = weights_balance[21] - f0_trim_out
let w_trim_bal[2] = ((weights_balance[22] + weights_balance[23]) / 2 - weights_balance[24]) - d0
let w_trim_out[2] = weights_balance[24] - f0_trim_out
let w_trim_bal[3] = ((weights_balance[25] + weights_balance[26]) / 2 - weights_balance[27]) - d0
let w_trim_out[3] = weights_balance[27] - f0_trim_out
let w_trim_bal[4] = ((weights_balance[28] + weights_balance[29]) / 2 - weights_balance[30]) - d0
let w_trim_out[4] = weights_balance[30] - f0_trim_out
let w_trim_bal[5] = ((weights_balance[31] + weights_balance[32]) / 2 - weights_balance[33]) - d0
let w_trim_out[5] = weights_balance[33] - f0_trim_out
let w_trim_bal[6] = ((weights_balance[34] + weights_balance[35]) / 2 - weights_balance[36]) - d0
let w_trim_out[6] = weights_balance[36] - f0_trim_out
let w_trim_bal[7] = ((weights_balance[37] + weights_balance[38]) / 2 - weights_balance[39]) - d0
let w_trim_out[7] = weights_balance[39] - f0_trim_out
let w_trim_bal[8] = ((weights_balance[40] + weights_balance[41]) / 2 - weights_balance[42]) - d0
let w_trim_out[8] = weights_balance[42] - f0_trim_out
let w_trim_bal[9] = ((weights_balance[43] + weights_balance[44]) / 2 - weights_balance[45]) - d0
let w_trim_out[9] = weights_balance[45] - f0_trim_out
let w_trim_bal[10] = ((weights_balance[46] + weights_balance[47]) / 2 - weights_balance[48]) - d0
let w_trim_bal[11] = ((weights_balance[49] + weights_balance[50]) / 2 - weights_balance[51]) - d0
let w_trim_bal[12] = ((weights_balance[52] + weights_balance[53]) / 2 - weights_balance[54]) - d0
let s_trim_bal = 2 * (mean(w_trim_bal) ge 0) - 1
let weight = w_trim_bal * s_trim_bal
let target = -(f0_trim_bal) * s_trim_bal
let bend = (1 - 2 * negative_trim_bal) / 0.625e-6
let weight = weight / (1 - bend * weight)
let target = target / (1 - bend * target)
let range_trim_bal = (target ge -weight[0] / 2) and (target le mean(weight) * length(weight))
let remaining = target
let c_trim_bal[12] = remaining ge weight[12]
let remaining = remaining - c_trim_bal[12] * weight[12]
let c_trim_bal[11] = remaining ge weight[11]
let remaining = remaining - c_trim_bal[11] * weight[11]
let c_trim_bal[10] = remaining ge weight[10]
let remaining = remaining - c_trim_bal[10] * weight[10]
let c_trim_bal[9] = remaining ge weight[9]
let remaining = remaining - c_trim_bal[9] * weight[9]
let c_trim_bal[8] = remaining ge weight[8]
let remaining = remaining - c_trim_bal[8] * weight[8]
let c_trim_bal[7] = remaining ge weight[7]
let remaining = remaining - c_trim_bal[7] * weight[7]
let c_trim_bal[6] = remaining ge weight[6]
let remaining = remaining - c_trim_bal[6] * weight[6]
let c_trim_bal[5] = remaining ge weight[5]
let remaining = remaining - c_trim_bal[5] * weight[5]
let c_trim_bal[4] = remaining ge weight[4]
let remaining = remaining - c_trim_bal[4] * weight[4]
let c_trim_bal[3] = remaining ge weight[3]
let remaining = remaining - c_trim_bal[3] * weight[3]
let c_trim_bal[0] = 0
let c_trim_bal[1] = 0
let c_trim_bal[2] = 0
alter vbase_trim_bal0 dc = c_trim_bal[0]
alter vbase_trim_bal1 dc = c_trim_bal[1]
alter vbase_trim_bal2 dc = c_trim_bal[2]
alter vbase_trim_bal3 dc = c_trim_bal[3]
alter vbase_trim_bal4 dc = c_trim_bal[4]
alter vbase_trim_bal5 dc = c_trim_bal[5]
alter vbase_trim_bal6 dc = c_trim_bal[6]
alter vbase_trim_bal7 dc = c_trim_bal[7]
alter vbase_trim_bal8 dc = c_trim_bal[8]
alter vbase_trim_bal9 dc = c_trim_bal[9]
alter vbase_trim_bal10 dc = c_trim_bal[10]
alter vbase_trim_bal11 dc = c_trim_bal[11]
alter vbase_trim_bal12 dc = c_trim_bal[12]
dc vsched 176 206 1
set last = $curplot
setplot const
let candidates_trim_bal = \{$last\}.i(vout)
destroy $last
let best = 0
let fbest = ((candidates_trim_bal[7] + candidates_trim_bal[8] + candidates_trim_bal[9] + candidates_trim_bal[10]) / 4 - candidates_trim_bal[11])
let kept_trim_out = (candidates_trim_bal[12])
if abs(((candidates_trim_bal[13] + candidates_trim_bal[14] + candidates_trim_bal[15] + candidates_trim_bal[16]) / 4 - candidates_trim_bal[17])) lt abs(fbest)
  let best = 1
  let fbest = ((candidates_trim_bal[13] + candidates_trim_bal[14] + candidates_trim_bal[15] + candidates_trim_bal[16]) / 4 - candidates_trim_bal[17])
  let kept_trim_out = (candidates_trim_bal[18])
end
if abs(((candidates_trim_bal[19] + candidates_trim_bal[20] + candidates_trim_bal[21] + candidates_trim_bal[22]) / 4 - candidates_trim_bal[23])) lt abs(fbest)
  let best = 2
  let fbest = ((candidates_trim_bal[19] + candidates_trim_bal[20] + candidates_trim_bal[21] + candidates_trim_bal[22]) / 4 - candidates_trim_bal[23])
  let kept_trim_out = (candidates_trim_bal[24])
end
if abs(((candidates_trim_bal[25] + candidates_trim_bal[26] + candidates_trim_bal[27] + candidates_trim_bal[28]) / 4 - candidates_trim_bal[29])) lt abs(fbest)
  let best = 3
  let fbest = ((candidates_trim_bal[25] + candidates_trim_bal[26] + candidates_trim_bal[27] + candidates_trim_bal[28]) / 4 - candidates_trim_bal[29])
  let kept_trim_out = (candidates_trim_bal[30])
end
let c_trim_bal[0] = best gt 0
let c_trim_bal[1] = best gt 1
let c_trim_bal[2] = best gt 2
alter vbase_trim_bal0 dc = c_trim_bal[0]
alter vbase_trim_bal1 dc = c_trim_bal[1]
alter vbase_trim_bal2 dc = c_trim_bal[2]
alter vbase_trim_bal3 dc = c_trim_bal[3]
alter vbase_trim_bal4 dc = c_trim_bal[4]
alter vbase_trim_bal5 dc = c_trim_bal[5]
alter vbase_trim_bal6 dc = c_trim_bal[6]
alter vbase_trim_bal7 dc = c_trim_bal[7]
alter vbase_trim_bal8 dc = c_trim_bal[8]
alter vbase_trim_bal9 dc = c_trim_bal[9]
alter vbase_trim_bal10 dc = c_trim_bal[10]
alter vbase_trim_bal11 dc = c_trim_bal[11]
alter vbase_trim_bal12 dc = c_trim_bal[12]
let residual_trim_bal = fbest
let s_trim_out = 2 * (mean(w_trim_out) ge 0) - 1
let weight = w_trim_out * s_trim_out
let target = -(kept_trim_out) * s_trim_out
let range_trim_out = (target ge -weight[0] / 2) and (target le mean(weight) * length(weight))
let remaining = target
let c_trim_out[9] = remaining ge weight[9]
let remaining = remaining - c_trim_out[9] * weight[9]
let c_trim_out[8] = remaining ge weight[8]
let remaining = remaining - c_trim_out[8] * weight[8]
let c_trim_out[7] = remaining ge weight[7]
let remaining = remaining - c_trim_out[7] * weight[7]
let c_trim_out[6] = remaining ge weight[6]
let remaining = remaining - c_trim_out[6] * weight[6]
let c_trim_out[5] = remaining ge weight[5]
let remaining = remaining - c_trim_out[5] * weight[5]
let c_trim_out[4] = remaining ge weight[4]
let remaining = remaining - c_trim_out[4] * weight[4]
let c_trim_out[3] = remaining ge weight[3]
let remaining = remaining - c_trim_out[3] * weight[3]
let c_trim_out[0] = 0
let c_trim_out[1] = 0
let c_trim_out[2] = 0
alter vbase_trim_out0 dc = c_trim_out[0]
alter vbase_trim_out1 dc = c_trim_out[1]
alter vbase_trim_out2 dc = c_trim_out[2]
alter vbase_trim_out3 dc = c_trim_out[3]
alter vbase_trim_out4 dc = c_trim_out[4]
alter vbase_trim_out5 dc = c_trim_out[5]
alter vbase_trim_out6 dc = c_trim_out[6]
alter vbase_trim_out7 dc = c_trim_out[7]
alter vbase_trim_out8 dc = c_trim_out[8]
alter vbase_trim_out9 dc = c_trim_out[9]
dc vsched 208 218 1
set last = $curplot
setplot const
let candidates_trim_out = \{$last\}.i(vout)
destroy $last
let best = 0
let fbest = (candidates_trim_out[7])
if abs((candidates_trim_out[8])) lt abs(fbest)
  let best = 1
  let fbest = (candidates_trim_out[8])
end
if abs((candidates_trim_out[9])) lt abs(fbest)
  let best = 2
  let fbest = (candidates_trim_out[9])
end
if abs((candidates_trim_out[10])) lt abs(fbest)
  let best = 3
  let fbest = (candidates_trim_out[10])
end
let c_trim_out[0] = best gt 0
let c_trim_out[1] = best gt 1
let c_trim_out[2] = best gt 2
alter vbase_trim_out0 dc = c_trim_out[0]
alter vbase_trim_out1 dc = c_trim_out[1]
alter vbase_trim_out2 dc = c_trim_out[2]
alter vbase_trim_out3 dc = c_trim_out[3]
alter vbase_trim_out4 dc = c_trim_out[4]
alter vbase_trim_out5 dc = c_trim_out[5]
alter vbase_trim_out6 dc = c_trim_out[6]
alter vbase_trim_out7 dc = c_trim_out[7]
alter vbase_trim_out8 dc = c_trim_out[8]
alter vbase_trim_out9 dc = c_trim_out[9]
let residual_trim_out = fbest
echo trim search ends
rusage time
let trim_a_code = c_trim_a[0] * 1 + c_trim_a[1] * 2 + c_trim_a[2] * 4 + c_trim_a[3] * 8 + c_trim_a[4] * 16 + c_trim_a[5] * 32 + c_trim_a[6] * 64 + c_trim_a[7] * 128 + c_trim_a[8] * 256 + c_trim_a[9] * 512 + c_trim_a[10] * 1024 + c_trim_a[11] * 2048 + negative_trim_a * 4096
let trim_a_in_range = range_trim_a
let trim_a_residual_ua = residual_trim_a * 1e6
print trim_a_code trim_a_in_range trim_a_residual_ua
let trim_b_code = c_trim_b[0] * 1 + c_trim_b[1] * 2 + c_trim_b[2] * 4 + c_trim_b[3] * 8 + c_trim_b[4] * 16 + c_trim_b[5] * 32 + c_trim_b[6] * 64 + c_trim_b[7] * 128 + c_trim_b[8] * 256 + c_trim_b[9] * 512 + c_trim_b[10] * 1024 + c_trim_b[11] * 2048 + negative_trim_b * 4096
let trim_b_in_range = range_trim_b
let trim_b_residual_ua = residual_trim_b * 1e6
print trim_b_code trim_b_in_range trim_b_residual_ua
let trim_bal_code = c_trim_bal[0] * 1 + c_trim_bal[1] * 2 + c_trim_bal[2] * 4 + c_trim_bal[3] * 8 + c_trim_bal[4] * 16 + c_trim_bal[5] * 32 + c_trim_bal[6] * 64 + c_trim_bal[7] * 128 + c_trim_bal[8] * 256 + c_trim_bal[9] * 512 + c_trim_bal[10] * 1024 + c_trim_bal[11] * 2048 + c_trim_bal[12] * 4096 + negative_trim_bal * 8192
let trim_bal_in_range = range_trim_bal
let trim_bal_residual_ua = residual_trim_bal * 1e6
print trim_bal_code trim_bal_in_range trim_bal_residual_ua
let trim_out_code = c_trim_out[0] * 1 + c_trim_out[1] * 2 + c_trim_out[2] * 4 + c_trim_out[3] * 8 + c_trim_out[4] * 16 + c_trim_out[5] * 32 + c_trim_out[6] * 64 + c_trim_out[7] * 128 + c_trim_out[8] * 256 + c_trim_out[9] * 512 + negative_trim_out * 1024
let trim_out_in_range = range_trim_out
let trim_out_residual_ua = residual_trim_out * 1e6
print trim_out_code trim_out_in_range trim_out_residual_ua
let temp_trim_c = 27
print temp_trim_c temp_measure_c
echo trim search: 6 sweeps 214 points 172 measured
option temp=$&temp_measure_c
alter iixbase dc = -5u
alter iiy dc = iy_bias_ua * 1e-6
tran 0.2n 2u 0 0.2n
wrdata settle.dat i(vout)
.endc"}
