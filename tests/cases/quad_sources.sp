quad loop arithmetic with four fixed sources in place of the diode-connected devices
V1 g1 0 0.800
V2 g2 0 0.7905
V3 g3 0 0.7950
V4 g4 0 0.7921
.control
op
wrdata quad.dat VECTORS
.endc
.end
