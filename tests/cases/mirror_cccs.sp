mirror arithmetic with a current-controlled source of gain 2.04 in place of the mirror
I1 0 a 10u
Vin_n a 0 0
F1 b 0 Vin_n 2.04
Vout_n e b 0
Ve e 0 0
.control
op
wrdata mirror.dat VECTORS
.endc
.end
