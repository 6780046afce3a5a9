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
L 4 -70 -300 70 -300 {}
L 4 70 -300 70 300 {}
L 4 -70 300 70 300 {}
L 4 -70 -300 -70 300 {}
L 4 -90 -280 -70 -280 {}
L 4 -90 -260 -70 -260 {}
L 4 -90 -240 -70 -240 {}
L 4 -90 -220 -70 -220 {}
L 4 -90 -200 -70 -200 {}
L 4 -90 -180 -70 -180 {}
L 4 -90 -160 -70 -160 {}
L 4 -90 -140 -70 -140 {}
L 4 -90 -120 -70 -120 {}
L 4 -90 -100 -70 -100 {}
L 4 -90 -80 -70 -80 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 -90 60 -70 60 {}
L 4 -90 80 -70 80 {}
L 4 -90 100 -70 100 {}
L 4 -90 120 -70 120 {}
L 4 -90 140 -70 140 {}
L 4 -90 160 -70 160 {}
L 4 -90 180 -70 180 {}
L 4 -90 200 -70 200 {}
L 4 -90 220 -70 220 {}
L 4 -90 240 -70 240 {}
L 4 -90 260 -70 260 {}
L 4 -90 280 -70 280 {}
L 4 70 -280 90 -280 {}
L 4 70 -260 90 -260 {}
L 4 70 -240 90 -240 {}
L 4 70 -220 90 -220 {}
L 4 70 -200 90 -200 {}
L 4 70 -180 90 -180 {}
L 4 70 -160 90 -160 {}
L 4 70 -140 90 -140 {}
L 4 70 -120 90 -120 {}
L 4 70 -100 90 -100 {}
L 4 70 -80 90 -80 {}
L 4 70 -60 90 -60 {}
L 4 70 -40 90 -40 {}
L 4 70 -20 90 -20 {}
L 4 70 0 90 0 {}
L 4 70 20 90 20 {}
L 4 70 40 90 40 {}
L 4 70 60 90 60 {}
L 4 70 80 90 80 {}
L 4 70 100 90 100 {}
L 4 70 120 90 120 {}
L 4 70 140 90 140 {}
L 4 70 160 90 160 {}
L 4 70 180 90 180 {}
L 4 70 200 90 200 {}
L 4 70 220 90 220 {}
L 4 70 240 90 240 {}
L 4 70 260 90 260 {}
B 5 -92.5 -282.5 -87.5 -277.5 {name=vdd dir=inout}
B 5 -92.5 -262.5 -87.5 -257.5 {name=vss dir=inout}
B 5 -92.5 -242.5 -87.5 -237.5 {name=ix dir=inout}
B 5 -92.5 -222.5 -87.5 -217.5 {name=iy dir=inout}
B 5 -92.5 -202.5 -87.5 -197.5 {name=ib dir=inout}
B 5 -92.5 -182.5 -87.5 -177.5 {name=out dir=inout}
B 5 -92.5 -162.5 -87.5 -157.5 {name=trim_a0 dir=inout}
B 5 -92.5 -142.5 -87.5 -137.5 {name=trim_a1 dir=inout}
B 5 -92.5 -122.5 -87.5 -117.5 {name=trim_a2 dir=inout}
B 5 -92.5 -102.5 -87.5 -97.5 {name=trim_a3 dir=inout}
B 5 -92.5 -82.5 -87.5 -77.5 {name=trim_a4 dir=inout}
B 5 -92.5 -62.5 -87.5 -57.5 {name=trim_a5 dir=inout}
B 5 -92.5 -42.5 -87.5 -37.5 {name=trim_a6 dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=trim_a7 dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=trim_a8 dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=trim_a9 dir=inout}
B 5 -92.5 37.5 -87.5 42.5 {name=trim_a10 dir=inout}
B 5 -92.5 57.5 -87.5 62.5 {name=trim_a11 dir=inout}
B 5 -92.5 77.5 -87.5 82.5 {name=trim_a12 dir=inout}
B 5 -92.5 97.5 -87.5 102.5 {name=trim_b0 dir=inout}
B 5 -92.5 117.5 -87.5 122.5 {name=trim_b1 dir=inout}
B 5 -92.5 137.5 -87.5 142.5 {name=trim_b2 dir=inout}
B 5 -92.5 157.5 -87.5 162.5 {name=trim_b3 dir=inout}
B 5 -92.5 177.5 -87.5 182.5 {name=trim_b4 dir=inout}
B 5 -92.5 197.5 -87.5 202.5 {name=trim_b5 dir=inout}
B 5 -92.5 217.5 -87.5 222.5 {name=trim_b6 dir=inout}
B 5 -92.5 237.5 -87.5 242.5 {name=trim_b7 dir=inout}
B 5 -92.5 257.5 -87.5 262.5 {name=trim_b8 dir=inout}
B 5 -92.5 277.5 -87.5 282.5 {name=trim_b9 dir=inout}
B 5 87.5 -282.5 92.5 -277.5 {name=trim_b10 dir=inout}
B 5 87.5 -262.5 92.5 -257.5 {name=trim_b11 dir=inout}
B 5 87.5 -242.5 92.5 -237.5 {name=trim_b12 dir=inout}
B 5 87.5 -222.5 92.5 -217.5 {name=trim_bal0 dir=inout}
B 5 87.5 -202.5 92.5 -197.5 {name=trim_bal1 dir=inout}
B 5 87.5 -182.5 92.5 -177.5 {name=trim_bal2 dir=inout}
B 5 87.5 -162.5 92.5 -157.5 {name=trim_bal3 dir=inout}
B 5 87.5 -142.5 92.5 -137.5 {name=trim_bal4 dir=inout}
B 5 87.5 -122.5 92.5 -117.5 {name=trim_bal5 dir=inout}
B 5 87.5 -102.5 92.5 -97.5 {name=trim_bal6 dir=inout}
B 5 87.5 -82.5 92.5 -77.5 {name=trim_bal7 dir=inout}
B 5 87.5 -62.5 92.5 -57.5 {name=trim_bal8 dir=inout}
B 5 87.5 -42.5 92.5 -37.5 {name=trim_bal9 dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=trim_bal10 dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=trim_bal11 dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=trim_bal12 dir=inout}
B 5 87.5 37.5 92.5 42.5 {name=trim_bal13 dir=inout}
B 5 87.5 57.5 92.5 62.5 {name=trim_out0 dir=inout}
B 5 87.5 77.5 92.5 82.5 {name=trim_out1 dir=inout}
B 5 87.5 97.5 92.5 102.5 {name=trim_out2 dir=inout}
B 5 87.5 117.5 92.5 122.5 {name=trim_out3 dir=inout}
B 5 87.5 137.5 92.5 142.5 {name=trim_out4 dir=inout}
B 5 87.5 157.5 92.5 162.5 {name=trim_out5 dir=inout}
B 5 87.5 177.5 92.5 182.5 {name=trim_out6 dir=inout}
B 5 87.5 197.5 92.5 202.5 {name=trim_out7 dir=inout}
B 5 87.5 217.5 92.5 222.5 {name=trim_out8 dir=inout}
B 5 87.5 237.5 92.5 242.5 {name=trim_out9 dir=inout}
B 5 87.5 257.5 92.5 262.5 {name=trim_out10 dir=inout}
T {multiplier} -70 -320 0 0 0.3 0.3 {}
T {@name} -70 305 0 0 0.2 0.2 {}
T {vdd} -65 -284 0 0 0.2 0.2 {}
T {vss} -65 -264 0 0 0.2 0.2 {}
T {ix} -65 -244 0 0 0.2 0.2 {}
T {iy} -65 -224 0 0 0.2 0.2 {}
T {ib} -65 -204 0 0 0.2 0.2 {}
T {out} -65 -184 0 0 0.2 0.2 {}
T {trim_a0} -65 -164 0 0 0.2 0.2 {}
T {trim_a1} -65 -144 0 0 0.2 0.2 {}
T {trim_a2} -65 -124 0 0 0.2 0.2 {}
T {trim_a3} -65 -104 0 0 0.2 0.2 {}
T {trim_a4} -65 -84 0 0 0.2 0.2 {}
T {trim_a5} -65 -64 0 0 0.2 0.2 {}
T {trim_a6} -65 -44 0 0 0.2 0.2 {}
T {trim_a7} -65 -24 0 0 0.2 0.2 {}
T {trim_a8} -65 -4 0 0 0.2 0.2 {}
T {trim_a9} -65 16 0 0 0.2 0.2 {}
T {trim_a10} -65 36 0 0 0.2 0.2 {}
T {trim_a11} -65 56 0 0 0.2 0.2 {}
T {trim_a12} -65 76 0 0 0.2 0.2 {}
T {trim_b0} -65 96 0 0 0.2 0.2 {}
T {trim_b1} -65 116 0 0 0.2 0.2 {}
T {trim_b2} -65 136 0 0 0.2 0.2 {}
T {trim_b3} -65 156 0 0 0.2 0.2 {}
T {trim_b4} -65 176 0 0 0.2 0.2 {}
T {trim_b5} -65 196 0 0 0.2 0.2 {}
T {trim_b6} -65 216 0 0 0.2 0.2 {}
T {trim_b7} -65 236 0 0 0.2 0.2 {}
T {trim_b8} -65 256 0 0 0.2 0.2 {}
T {trim_b9} -65 276 0 0 0.2 0.2 {}
T {trim_b10} 65 -284 0 1 0.2 0.2 {}
T {trim_b11} 65 -264 0 1 0.2 0.2 {}
T {trim_b12} 65 -244 0 1 0.2 0.2 {}
T {trim_bal0} 65 -224 0 1 0.2 0.2 {}
T {trim_bal1} 65 -204 0 1 0.2 0.2 {}
T {trim_bal2} 65 -184 0 1 0.2 0.2 {}
T {trim_bal3} 65 -164 0 1 0.2 0.2 {}
T {trim_bal4} 65 -144 0 1 0.2 0.2 {}
T {trim_bal5} 65 -124 0 1 0.2 0.2 {}
T {trim_bal6} 65 -104 0 1 0.2 0.2 {}
T {trim_bal7} 65 -84 0 1 0.2 0.2 {}
T {trim_bal8} 65 -64 0 1 0.2 0.2 {}
T {trim_bal9} 65 -44 0 1 0.2 0.2 {}
T {trim_bal10} 65 -24 0 1 0.2 0.2 {}
T {trim_bal11} 65 -4 0 1 0.2 0.2 {}
T {trim_bal12} 65 16 0 1 0.2 0.2 {}
T {trim_bal13} 65 36 0 1 0.2 0.2 {}
T {trim_out0} 65 56 0 1 0.2 0.2 {}
T {trim_out1} 65 76 0 1 0.2 0.2 {}
T {trim_out2} 65 96 0 1 0.2 0.2 {}
T {trim_out3} 65 116 0 1 0.2 0.2 {}
T {trim_out4} 65 136 0 1 0.2 0.2 {}
T {trim_out5} 65 156 0 1 0.2 0.2 {}
T {trim_out6} 65 176 0 1 0.2 0.2 {}
T {trim_out7} 65 196 0 1 0.2 0.2 {}
T {trim_out8} 65 216 0 1 0.2 0.2 {}
T {trim_out9} 65 236 0 1 0.2 0.2 {}
T {trim_out10} 65 256 0 1 0.2 0.2 {}
