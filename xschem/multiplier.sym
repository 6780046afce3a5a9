v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* multiplier is defined by its lazcell netlist"
}
V {}
S {}
E {}
L 4 -70 -290 70 -290 {}
L 4 70 -290 70 290 {}
L 4 -70 290 70 290 {}
L 4 -70 -290 -70 290 {}
L 4 -90 -270 -70 -270 {}
L 4 -90 -250 -70 -250 {}
L 4 -90 -230 -70 -230 {}
L 4 -90 -210 -70 -210 {}
L 4 -90 -190 -70 -190 {}
L 4 -90 -170 -70 -170 {}
L 4 -90 -150 -70 -150 {}
L 4 -90 -130 -70 -130 {}
L 4 -90 -110 -70 -110 {}
L 4 -90 -90 -70 -90 {}
L 4 -90 -70 -70 -70 {}
L 4 -90 -50 -70 -50 {}
L 4 -90 -30 -70 -30 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 10 -70 10 {}
L 4 -90 30 -70 30 {}
L 4 -90 50 -70 50 {}
L 4 -90 70 -70 70 {}
L 4 -90 90 -70 90 {}
L 4 -90 110 -70 110 {}
L 4 -90 130 -70 130 {}
L 4 -90 150 -70 150 {}
L 4 -90 170 -70 170 {}
L 4 -90 190 -70 190 {}
L 4 -90 210 -70 210 {}
L 4 -90 230 -70 230 {}
L 4 -90 250 -70 250 {}
L 4 -90 270 -70 270 {}
L 4 70 -270 90 -270 {}
L 4 70 -250 90 -250 {}
L 4 70 -230 90 -230 {}
L 4 70 -210 90 -210 {}
L 4 70 -190 90 -190 {}
L 4 70 -170 90 -170 {}
L 4 70 -150 90 -150 {}
L 4 70 -130 90 -130 {}
L 4 70 -110 90 -110 {}
L 4 70 -90 90 -90 {}
L 4 70 -70 90 -70 {}
L 4 70 -50 90 -50 {}
L 4 70 -30 90 -30 {}
L 4 70 -10 90 -10 {}
L 4 70 10 90 10 {}
L 4 70 30 90 30 {}
L 4 70 50 90 50 {}
L 4 70 70 90 70 {}
L 4 70 90 90 90 {}
L 4 70 110 90 110 {}
L 4 70 130 90 130 {}
L 4 70 150 90 150 {}
L 4 70 170 90 170 {}
L 4 70 190 90 190 {}
L 4 70 210 90 210 {}
L 4 70 230 90 230 {}
L 4 70 250 90 250 {}
L 4 70 270 90 270 {}
B 5 -92.5 -272.5 -87.5 -267.5 {name=vdd dir=inout}
B 5 -92.5 -252.5 -87.5 -247.5 {name=vss dir=inout}
B 5 -92.5 -232.5 -87.5 -227.5 {name=ix dir=inout}
B 5 -92.5 -212.5 -87.5 -207.5 {name=iy dir=inout}
B 5 -92.5 -192.5 -87.5 -187.5 {name=ib dir=inout}
B 5 -92.5 -172.5 -87.5 -167.5 {name=out dir=inout}
B 5 -92.5 -152.5 -87.5 -147.5 {name=trim_a0 dir=inout}
B 5 -92.5 -132.5 -87.5 -127.5 {name=trim_a1 dir=inout}
B 5 -92.5 -112.5 -87.5 -107.5 {name=trim_a2 dir=inout}
B 5 -92.5 -92.5 -87.5 -87.5 {name=trim_a3 dir=inout}
B 5 -92.5 -72.5 -87.5 -67.5 {name=trim_a4 dir=inout}
B 5 -92.5 -52.5 -87.5 -47.5 {name=trim_a5 dir=inout}
B 5 -92.5 -32.5 -87.5 -27.5 {name=trim_a6 dir=inout}
B 5 -92.5 -12.5 -87.5 -7.5 {name=trim_a7 dir=inout}
B 5 -92.5 7.5 -87.5 12.5 {name=trim_a8 dir=inout}
B 5 -92.5 27.5 -87.5 32.5 {name=trim_a9 dir=inout}
B 5 -92.5 47.5 -87.5 52.5 {name=trim_a10 dir=inout}
B 5 -92.5 67.5 -87.5 72.5 {name=trim_a11 dir=inout}
B 5 -92.5 87.5 -87.5 92.5 {name=trim_a12 dir=inout}
B 5 -92.5 107.5 -87.5 112.5 {name=trim_b0 dir=inout}
B 5 -92.5 127.5 -87.5 132.5 {name=trim_b1 dir=inout}
B 5 -92.5 147.5 -87.5 152.5 {name=trim_b2 dir=inout}
B 5 -92.5 167.5 -87.5 172.5 {name=trim_b3 dir=inout}
B 5 -92.5 187.5 -87.5 192.5 {name=trim_b4 dir=inout}
B 5 -92.5 207.5 -87.5 212.5 {name=trim_b5 dir=inout}
B 5 -92.5 227.5 -87.5 232.5 {name=trim_b6 dir=inout}
B 5 -92.5 247.5 -87.5 252.5 {name=trim_b7 dir=inout}
B 5 -92.5 267.5 -87.5 272.5 {name=trim_b8 dir=inout}
B 5 87.5 -272.5 92.5 -267.5 {name=trim_b9 dir=inout}
B 5 87.5 -252.5 92.5 -247.5 {name=trim_b10 dir=inout}
B 5 87.5 -232.5 92.5 -227.5 {name=trim_b11 dir=inout}
B 5 87.5 -212.5 92.5 -207.5 {name=trim_b12 dir=inout}
B 5 87.5 -192.5 92.5 -187.5 {name=trim_bal0 dir=inout}
B 5 87.5 -172.5 92.5 -167.5 {name=trim_bal1 dir=inout}
B 5 87.5 -152.5 92.5 -147.5 {name=trim_bal2 dir=inout}
B 5 87.5 -132.5 92.5 -127.5 {name=trim_bal3 dir=inout}
B 5 87.5 -112.5 92.5 -107.5 {name=trim_bal4 dir=inout}
B 5 87.5 -92.5 92.5 -87.5 {name=trim_bal5 dir=inout}
B 5 87.5 -72.5 92.5 -67.5 {name=trim_bal6 dir=inout}
B 5 87.5 -52.5 92.5 -47.5 {name=trim_bal7 dir=inout}
B 5 87.5 -32.5 92.5 -27.5 {name=trim_bal8 dir=inout}
B 5 87.5 -12.5 92.5 -7.5 {name=trim_bal9 dir=inout}
B 5 87.5 7.5 92.5 12.5 {name=trim_bal10 dir=inout}
B 5 87.5 27.5 92.5 32.5 {name=trim_bal11 dir=inout}
B 5 87.5 47.5 92.5 52.5 {name=trim_bal12 dir=inout}
B 5 87.5 67.5 92.5 72.5 {name=trim_out0 dir=inout}
B 5 87.5 87.5 92.5 92.5 {name=trim_out1 dir=inout}
B 5 87.5 107.5 92.5 112.5 {name=trim_out2 dir=inout}
B 5 87.5 127.5 92.5 132.5 {name=trim_out3 dir=inout}
B 5 87.5 147.5 92.5 152.5 {name=trim_out4 dir=inout}
B 5 87.5 167.5 92.5 172.5 {name=trim_out5 dir=inout}
B 5 87.5 187.5 92.5 192.5 {name=trim_out6 dir=inout}
B 5 87.5 207.5 92.5 212.5 {name=trim_out7 dir=inout}
B 5 87.5 227.5 92.5 232.5 {name=trim_out8 dir=inout}
B 5 87.5 247.5 92.5 252.5 {name=trim_out9 dir=inout}
B 5 87.5 267.5 92.5 272.5 {name=trim_out10 dir=inout}
T {multiplier} -70 -310 0 0 0.3 0.3 {}
T {@name} -70 295 0 0 0.2 0.2 {}
T {vdd} -65 -274 0 0 0.2 0.2 {}
T {vss} -65 -254 0 0 0.2 0.2 {}
T {ix} -65 -234 0 0 0.2 0.2 {}
T {iy} -65 -214 0 0 0.2 0.2 {}
T {ib} -65 -194 0 0 0.2 0.2 {}
T {out} -65 -174 0 0 0.2 0.2 {}
T {trim_a0} -65 -154 0 0 0.2 0.2 {}
T {trim_a1} -65 -134 0 0 0.2 0.2 {}
T {trim_a2} -65 -114 0 0 0.2 0.2 {}
T {trim_a3} -65 -94 0 0 0.2 0.2 {}
T {trim_a4} -65 -74 0 0 0.2 0.2 {}
T {trim_a5} -65 -54 0 0 0.2 0.2 {}
T {trim_a6} -65 -34 0 0 0.2 0.2 {}
T {trim_a7} -65 -14 0 0 0.2 0.2 {}
T {trim_a8} -65 6 0 0 0.2 0.2 {}
T {trim_a9} -65 26 0 0 0.2 0.2 {}
T {trim_a10} -65 46 0 0 0.2 0.2 {}
T {trim_a11} -65 66 0 0 0.2 0.2 {}
T {trim_a12} -65 86 0 0 0.2 0.2 {}
T {trim_b0} -65 106 0 0 0.2 0.2 {}
T {trim_b1} -65 126 0 0 0.2 0.2 {}
T {trim_b2} -65 146 0 0 0.2 0.2 {}
T {trim_b3} -65 166 0 0 0.2 0.2 {}
T {trim_b4} -65 186 0 0 0.2 0.2 {}
T {trim_b5} -65 206 0 0 0.2 0.2 {}
T {trim_b6} -65 226 0 0 0.2 0.2 {}
T {trim_b7} -65 246 0 0 0.2 0.2 {}
T {trim_b8} -65 266 0 0 0.2 0.2 {}
T {trim_b9} 65 -274 0 1 0.2 0.2 {}
T {trim_b10} 65 -254 0 1 0.2 0.2 {}
T {trim_b11} 65 -234 0 1 0.2 0.2 {}
T {trim_b12} 65 -214 0 1 0.2 0.2 {}
T {trim_bal0} 65 -194 0 1 0.2 0.2 {}
T {trim_bal1} 65 -174 0 1 0.2 0.2 {}
T {trim_bal2} 65 -154 0 1 0.2 0.2 {}
T {trim_bal3} 65 -134 0 1 0.2 0.2 {}
T {trim_bal4} 65 -114 0 1 0.2 0.2 {}
T {trim_bal5} 65 -94 0 1 0.2 0.2 {}
T {trim_bal6} 65 -74 0 1 0.2 0.2 {}
T {trim_bal7} 65 -54 0 1 0.2 0.2 {}
T {trim_bal8} 65 -34 0 1 0.2 0.2 {}
T {trim_bal9} 65 -14 0 1 0.2 0.2 {}
T {trim_bal10} 65 6 0 1 0.2 0.2 {}
T {trim_bal11} 65 26 0 1 0.2 0.2 {}
T {trim_bal12} 65 46 0 1 0.2 0.2 {}
T {trim_out0} 65 66 0 1 0.2 0.2 {}
T {trim_out1} 65 86 0 1 0.2 0.2 {}
T {trim_out2} 65 106 0 1 0.2 0.2 {}
T {trim_out3} 65 126 0 1 0.2 0.2 {}
T {trim_out4} 65 146 0 1 0.2 0.2 {}
T {trim_out5} 65 166 0 1 0.2 0.2 {}
T {trim_out6} 65 186 0 1 0.2 0.2 {}
T {trim_out7} 65 206 0 1 0.2 0.2 {}
T {trim_out8} 65 226 0 1 0.2 0.2 {}
T {trim_out9} 65 246 0 1 0.2 0.2 {}
T {trim_out10} 65 266 0 1 0.2 0.2 {}
