mirror arithmetic with current-controlled sources of gain 2.04 and 1.9 in place of the two mirrors
I1 0 a 10u
Vin_n a 0 0
F1 b 0 Vin_n 2.04
Vout_n e b 0
Ve e 0 0
I2 0 c 10u
Vin_p c 0 0
F2 d 0 Vin_p 1.9
Vout_p f d 0
Vf f 0 0
.control
op
wrdata mirror.dat VECTORS
.endc
.end
