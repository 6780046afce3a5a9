<!-- written by python -m lazcell.analysis; make analysis rewrites it -->

# Hand analysis of the multiplier

The multiplier is two translinear squarers after the Radioengineering paper (Low Voltage High Performance CMOS Current Mode Four-Quadrant Analog Multiplier Circuit, sections 2.1 and 2.2), redrawn for sky130 on one 1.8 V supply. This report derives the squarer law, reads the parameters of every unit device of the kit at every corner, states the topology and checks it against the design targets with one ledger for each hazard. The sizes are written to `design/multiplier/sizing.toml`.

## Derivation

Every step below was done with sympy. Equation numbers are the paper's.

- square law (3): `I_DS = k_n*(V_GS - V_TH)**2/2`
- gate-source voltage (4): `V_GS = sqrt(2)*sqrt(I_DS)/sqrt(k_n) + V_TH`
- root discarded from (3): `V_GS = -sqrt(2)*sqrt(I_DS)/sqrt(k_n) + V_TH, below threshold for every I_DS > 0`
- loop (5) with (4), divided by sqrt(2/k_n): `sqrt(I_1) + sqrt(I_2) - sqrt(I_3) - sqrt(I_4) = 0`
- (6): `sqrt(I_1) + sqrt(I_2) = sqrt(I_3) + sqrt(I_4)`
- (7): `I_3 = I_B + I_O + I_in`
- (8): `I_4 = I_B + I_O - I_in`
- (9): `2*sqrt(I_B) = sqrt(I_B + I_O - I_in) + sqrt(I_B + I_O + I_in)`
- (9) squared, (10): `4*I_B = 2*I_B + 2*I_O + 2*sqrt(I_B + I_O - I_in)*sqrt(I_B + I_O + I_in)`
- (10) with the radical isolated: `sqrt(I_B + I_O - I_in)*sqrt(I_B + I_O + I_in) = I_B - I_O`
- (10) squared: `-4*I_B*I_O + I_in**2 = 0`
- roots for I_O: `[I_in**2/(4*I_B)]`
- (9) at I_in = 5 uA, I_B = 10 uA, I_O = I_in**2/(4*I_B): `residual 0`
- (9) at I_in = -15 uA, I_B = 10 uA, I_O = I_in**2/(4*I_B): `residual 0`
- (9) at I_in = 0 uA, I_B = 10 uA, I_O = I_in**2/(4*I_B): `residual 0`
- roots discarded: `none, the I_O**2 terms cancel, so the twice squared equation is linear in I_O`
- (11): `I_O = I_in**2/(4*I_B)`
- sign condition of the second squaring: `(2*I_B - I_in)*(2*I_B + I_in)/(4*I_B) >= 0`
- (9) at I_in = 25 uA, I_B = 10 uA, I_O = (11): `residual -sqrt(10)/2000`
- 2*sqrt(I_B) = -sqrt(I_B + I_O - I_in) + sqrt(I_B + I_O + I_in) at the same point: `residual 0`
- I3, (7) with (11): `I_3 = (2*I_B + I_in)**2/(4*I_B)`
- I4, (8) with (11): `I_4 = (2*I_B - I_in)**2/(4*I_B)`
- conduction condition: `Abs(I_in) < 2*I_B. I4 = 0 at I_in = 2*I_B and I3 = 0 at I_in = -2*I_B. For a larger Abs(I_in) the square law no longer describes the transistor that has run out of current, so (11) does not hold and the input is out of range.`
- (18): `I_O1 = (I_x + I_y)**2/(4*I_B)`
- (19): `I_O2 = (I_x - I_y)**2/(4*I_B)`
- (20): `I_O1 - I_O2 = I_x*I_y/I_B`
- (20) minus I_x*I_y/I_B: `0`
- mobility-reduced law (2): `I_DS = k_n*(V_GS - V_TH)**2/(2*(theta*(V_GS - V_TH) + 1))`
- (13): `V_GS = sqrt(2)*sqrt(I_DS)/sqrt(k_n) + I_DS*theta/k_n + V_TH`
- (2) solved for V_GS - V_TH, minus (13): `sqrt(2)*I_DS**(3/2)*theta**2/(4*k_n**(3/2)) + O(theta**3)`
- theta terms of loop (14): `theta*(I_1 + I_2 - I_3 - I_4)/k_n`
- theta terms of loop (14) with (7), (8): `-2*I_O*theta/k_n`
- loop (14) with (7), (8), divided by sqrt(2/k_n): `2*sqrt(I_B) - sqrt(2)*I_O*theta/sqrt(k_n) - sqrt(I_B + I_O - I_in) - sqrt(I_B + I_O + I_in) = 0`
- substitution: `I_O = a_0 + a_1*theta`
- order theta**0: `2*sqrt(I_B) - sqrt(I_B - I_in + a_0) - sqrt(I_B + I_in + a_0) = 0, which is (9), so a_0 = (11)`
- order theta**1: `-sqrt(2)*a_0/sqrt(k_n) - a_1/(2*sqrt(I_B + I_in + a_0)) - a_1/(2*sqrt(I_B - I_in + a_0)) = 0`
- a_1: `a_1 = -sqrt(2)*I_in**2*(2*I_B - I_in)*(2*I_B + I_in)/(16*I_B**(5/2)*sqrt(k_n))`
- first-order mobility term: `-sqrt(2)*I_in**2*theta*(2*I_B - I_in)*(2*I_B + I_in)/(16*I_B**(5/2)*sqrt(k_n))`
- paper's term (16): `2*I_B**(3/2)*theta/sqrt(k_n)`
- derived term divided by (16): `-sqrt(2)*I_in**2*(2*I_B - I_in)*(2*I_B + I_in)/(32*I_B**4)`
- first-order term of (15) as printed: `sqrt(2)*theta*(2*I_B - I_in)*(2*I_B + I_in)*(8*I_B**2 - I_in**2)/(16*I_B**(5/2)*sqrt(k_n))`
- first-order term of (15) as printed, at I_in = 0: `2*sqrt(2)*I_B**(3/2)*theta/sqrt(k_n)`
- extreme of the derived term: `-sqrt(2)*I_B**(3/2)*theta/(4*sqrt(k_n)) at Abs(I_in) = sqrt(2)*I_B`
- extreme divided by (16): `-sqrt(2)/8`
- theta terms left in I_O1 - I_O2, matched squarers: `-sqrt(2)*I_x*I_y*theta*(2*I_B**2 - I_x**2 - I_y**2)/(2*I_B**(5/2)*sqrt(k_n))`
- (20) with the derived term, matched squarers: `I_OUT = I_x*I_y/I_B*(1 + e), e = sqrt(2)*theta*(-2*I_B**2 + I_x**2 + I_y**2)/(2*I_B**(3/2)*sqrt(k_n))`
- e for small I_x, I_y: `-sqrt(2)*sqrt(I_B)*theta/sqrt(k_n)`
- (27), (28) in I_O1 - I_O2, minus I_x*I_y/I_B: `0`
- derived term of one squarer with c = theta/sqrt(k_n): `-sqrt(2)*I_in**2*c*(2*I_B - I_in)*(2*I_B + I_in)/(16*I_B**(5/2))`
- extra term in I_O1 - I_O2 for c1 = c + delta/2, c2 = c - delta/2 (theta or k_n mismatch): `-sqrt(2)*delta*(4*I_B**2*I_x**2 + 4*I_B**2*I_y**2 - I_x**4 - 6*I_x**2*I_y**2 - I_y**4)/(16*I_B**(5/2))`
- (16) in I_O1 - I_O2 for c1 = c + delta/2, c2 = c - delta/2: `2*I_B**(3/2)*delta`

The first-order mobility term that sympy derives depends on Iin and vanishes at zero input and at the edge of conduction, so it does not agree with the constant of equation (16). It does not cancel between the squarers either, where the paper's section 2.3.2 expects it to, and it leaves a gain error and a cubic term in Iout.

A fit of I = kp/2 (W/L) Vov^2 / (1 + theta Vov) to the loop unit's diode table at tt_27, over densities of 1 uA per square and more, gives vth = 0.543 V, kp = 214.3 uA/V^2 and theta = 0.173 1/V. With the loop's M3 (W/L = 1, kn = 214.3 uA/V^2) at IB/2 the derived term is at most 46.74 nA in size, against 264.41 nA for the paper's constant.

## Device parameters

The values below come from the short ngspice runs of `lazcell.analysis.devices`, one deck for each corner and device type, holding every unit size that the block uses. VGS is the diode voltage of one unit at 2.5 uA (VSG for the pfet), and kp is per square.

| corner | device | W (um) | L (um) | vth (V) | kp (uA/V2) | lambda (1/V) | cgg (fF/um2) | VGS at 2.5 uA (V) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | nfet | 0.420 | 2.000 | 0.530 | 179.994 | 0.139 | 5.789 | 0.888 |
| tt_27 | nfet | 0.420 | 4.000 | 0.505 | 163.270 | 0.100 | 5.800 | 1.037 |
| tt_27 | nfet | 1.000 | 1.000 | 0.561 | 189.887 | 0.118 | 5.092 | 0.729 |
| tt_27 | nfet | 1.000 | 4.000 | 0.536 | 190.259 | 0.042 | 5.616 | 0.856 |
| tt_27 | nfet | 2.000 | 0.500 | 0.558 | 119.292 | 0.144 | 4.900 | 0.670 |
| tt_27 | nfet | 2.000 | 1.000 | 0.542 | 168.109 | 0.117 | 4.944 | 0.672 |
| tt_27 | nfet | 3.200 | 3.200 | 0.531 | 212.776 | 0.055 | 5.355 | 0.688 |
| tt_27 | nfet | 4.000 | 0.500 | 0.528 | 78.700 | 0.159 | 4.612 | 0.627 |
| tt_27 | nfet | 4.000 | 1.000 | 0.521 | 125.915 | 0.122 | 4.887 | 0.630 |
| tt_27 | nfet | 4.000 | 2.000 | 0.526 | 187.000 | 0.089 | 5.197 | 0.649 |
| tt_27 | nfet | 6.000 | 6.000 | 0.514 | 215.389 | 0.039 | 5.316 | 0.671 |
| tt_27 | nfet | 12.000 | 0.500 | 0.482 | 33.577 | 0.206 | 4.211 | 0.571 |
| tt_27 | pfet | 0.420 | 2.000 | 0.897 | 67.850 | 0.159 | 5.780 | 1.493 |
| tt_27 | pfet | 0.420 | 6.000 | 0.903 | 66.682 | 0.584 | 5.853 | 1.937 |
| tt_27 | pfet | 0.600 | 2.000 | 0.915 | 63.899 | 0.083 | 5.628 | 1.423 |
| tt_27 | pfet | 2.000 | 0.500 | 0.890 | 48.705 | 0.112 | 4.999 | 1.059 |
| tt_27 | pfet | 2.000 | 1.000 | 0.945 | 58.615 | 0.042 | 5.160 | 1.157 |
| tt_27 | pfet | 3.000 | 2.000 | 0.979 | 60.004 | 0.024 | 5.198 | 1.218 |
| tt_27 | pfet | 4.000 | 0.500 | 0.885 | 37.834 | 0.126 | 4.651 | 1.025 |
| tt_27 | pfet | 8.000 | 0.500 | 0.866 | 24.901 | 0.124 | 4.301 | 0.991 |
| ss_m40 | nfet | 0.420 | 2.000 | 0.614 | 230.048 | 0.173 | 5.937 | 0.933 |
| ss_m40 | nfet | 0.420 | 4.000 | 0.594 | 207.529 | 0.073 | 5.827 | 1.068 |
| ss_m40 | nfet | 1.000 | 1.000 | 0.643 | 254.348 | 0.127 | 5.300 | 0.788 |
| ss_m40 | nfet | 1.000 | 4.000 | 0.612 | 252.496 | 0.041 | 5.714 | 0.892 |
| ss_m40 | nfet | 2.000 | 0.500 | 0.636 | 155.309 | 0.153 | 5.109 | 0.734 |
| ss_m40 | nfet | 2.000 | 1.000 | 0.616 | 224.317 | 0.129 | 5.155 | 0.729 |
| ss_m40 | nfet | 3.200 | 3.200 | 0.602 | 288.344 | 0.064 | 5.490 | 0.738 |
| ss_m40 | nfet | 4.000 | 0.500 | 0.607 | 103.826 | 0.174 | 4.830 | 0.694 |
| ss_m40 | nfet | 4.000 | 1.000 | 0.593 | 165.487 | 0.141 | 5.093 | 0.688 |
| ss_m40 | nfet | 4.000 | 2.000 | 0.600 | 252.155 | 0.104 | 5.352 | 0.705 |
| ss_m40 | nfet | 6.000 | 6.000 | 0.585 | 298.779 | 0.047 | 5.449 | 0.718 |
| ss_m40 | nfet | 12.000 | 0.500 | 0.565 | 46.520 | 0.235 | 4.409 | 0.641 |
| ss_m40 | pfet | 0.420 | 2.000 | 1.027 | 91.242 | 0.111 | 5.897 | 1.550 |
| ss_m40 | pfet | 0.420 | 6.000 | 1.063 | 95.146 | 0.489 | 5.921 | 1.951 |
| ss_m40 | pfet | 0.600 | 2.000 | 1.042 | 78.208 | 0.057 | 5.697 | 1.501 |
| ss_m40 | pfet | 2.000 | 0.500 | 1.039 | 63.385 | 0.115 | 5.293 | 1.185 |
| ss_m40 | pfet | 2.000 | 1.000 | 1.075 | 73.559 | 0.041 | 5.382 | 1.262 |
| ss_m40 | pfet | 3.000 | 2.000 | 1.107 | 79.121 | 0.022 | 5.374 | 1.315 |
| ss_m40 | pfet | 4.000 | 0.500 | 1.041 | 52.712 | 0.132 | 4.981 | 1.157 |
| ss_m40 | pfet | 8.000 | 0.500 | 1.030 | 36.860 | 0.130 | 4.655 | 1.132 |
| ff_m40 | nfet | 0.420 | 2.000 | 0.573 | 300.356 | 0.124 | 5.785 | 0.853 |
| ff_m40 | nfet | 0.420 | 4.000 | 0.559 | 273.433 | 0.062 | 5.849 | 0.973 |
| ff_m40 | nfet | 1.000 | 1.000 | 0.603 | 280.915 | 0.130 | 5.259 | 0.742 |
| ff_m40 | nfet | 1.000 | 4.000 | 0.576 | 282.041 | 0.040 | 5.694 | 0.842 |
| ff_m40 | nfet | 2.000 | 0.500 | 0.596 | 161.601 | 0.163 | 5.093 | 0.692 |
| ff_m40 | nfet | 2.000 | 1.000 | 0.580 | 234.073 | 0.129 | 5.147 | 0.691 |
| ff_m40 | nfet | 3.200 | 3.200 | 0.570 | 299.229 | 0.064 | 5.484 | 0.703 |
| ff_m40 | nfet | 4.000 | 0.500 | 0.571 | 106.223 | 0.186 | 4.816 | 0.657 |
| ff_m40 | nfet | 4.000 | 1.000 | 0.560 | 168.736 | 0.140 | 5.092 | 0.655 |
| ff_m40 | nfet | 4.000 | 2.000 | 0.567 | 258.975 | 0.106 | 5.341 | 0.672 |
| ff_m40 | nfet | 6.000 | 6.000 | 0.554 | 305.474 | 0.047 | 5.445 | 0.686 |
| ff_m40 | nfet | 12.000 | 0.500 | 0.532 | 47.058 | 0.242 | 4.409 | 0.607 |
| ff_m40 | pfet | 0.420 | 2.000 | 0.996 | 98.485 | 0.082 | 5.771 | 1.489 |
| ff_m40 | pfet | 0.420 | 6.000 | 0.999 | 96.069 | 0.410 | 5.840 | 1.863 |
| ff_m40 | pfet | 0.600 | 2.000 | 1.021 | 90.169 | 0.046 | 5.692 | 1.449 |
| ff_m40 | pfet | 2.000 | 0.500 | 1.007 | 67.784 | 0.126 | 5.263 | 1.149 |
| ff_m40 | pfet | 2.000 | 1.000 | 1.049 | 77.938 | 0.042 | 5.370 | 1.232 |
| ff_m40 | pfet | 3.000 | 2.000 | 1.085 | 82.538 | 0.022 | 5.362 | 1.288 |
| ff_m40 | pfet | 4.000 | 0.500 | 1.010 | 54.604 | 0.146 | 4.965 | 1.125 |
| ff_m40 | pfet | 8.000 | 0.500 | 0.998 | 37.375 | 0.148 | 4.645 | 1.100 |
| ss_125 | nfet | 0.420 | 2.000 | 0.452 | 94.240 | 0.159 | 5.799 | 0.938 |
| ss_125 | nfet | 0.420 | 4.000 | 0.405 | 87.652 | 0.244 | 5.744 | 1.120 |
| ss_125 | nfet | 1.000 | 1.000 | 0.505 | 127.405 | 0.110 | 4.926 | 0.709 |
| ss_125 | nfet | 1.000 | 4.000 | 0.474 | 119.424 | 0.056 | 5.528 | 0.871 |
| ss_125 | nfet | 2.000 | 0.500 | 0.502 | 80.789 | 0.126 | 4.749 | 0.638 |
| ss_125 | nfet | 2.000 | 1.000 | 0.490 | 116.810 | 0.108 | 4.767 | 0.646 |
| ss_125 | nfet | 3.200 | 3.200 | 0.473 | 143.248 | 0.048 | 5.235 | 0.665 |
| ss_125 | nfet | 4.000 | 0.500 | 0.462 | 51.956 | 0.135 | 4.460 | 0.585 |
| ss_125 | nfet | 4.000 | 1.000 | 0.462 | 86.343 | 0.106 | 4.714 | 0.594 |
| ss_125 | nfet | 4.000 | 2.000 | 0.461 | 124.108 | 0.075 | 5.069 | 0.613 |
| ss_125 | nfet | 6.000 | 6.000 | 0.456 | 144.793 | 0.033 | 5.197 | 0.647 |
| ss_125 | nfet | 12.000 | 0.500 | 0.403 | 20.963 | 0.173 | 4.062 | 0.517 |
| ss_125 | pfet | 0.420 | 2.000 | 0.751 | 41.260 | 0.307 | 5.806 | 1.515 |
| ss_125 | pfet | 0.420 | 6.000 | 0.742 | 41.561 | 0.766 | 5.871 | 2.038 |
| ss_125 | pfet | 0.600 | 2.000 | 0.747 | 42.101 | 0.173 | 5.539 | 1.369 |
| ss_125 | pfet | 2.000 | 0.500 | 0.713 | 34.080 | 0.103 | 4.691 | 0.916 |
| ss_125 | pfet | 2.000 | 1.000 | 0.786 | 42.497 | 0.044 | 4.901 | 1.036 |
| ss_125 | pfet | 3.000 | 2.000 | 0.818 | 42.020 | 0.027 | 4.992 | 1.106 |
| ss_125 | pfet | 4.000 | 0.500 | 0.699 | 25.828 | 0.112 | 4.318 | 0.869 |
| ss_125 | pfet | 8.000 | 0.500 | 0.676 | 17.066 | 0.109 | 3.981 | 0.827 |
| sf_125 | nfet | 0.420 | 2.000 | 0.400 | 118.201 | 0.145 | 5.709 | 0.835 |
| sf_125 | nfet | 0.420 | 4.000 | 0.356 | 103.264 | 0.199 | 5.751 | 1.017 |
| sf_125 | nfet | 1.000 | 1.000 | 0.449 | 134.827 | 0.110 | 4.900 | 0.647 |
| sf_125 | nfet | 1.000 | 4.000 | 0.426 | 129.299 | 0.053 | 5.513 | 0.808 |
| sf_125 | nfet | 2.000 | 0.500 | 0.447 | 82.491 | 0.130 | 4.744 | 0.582 |
| sf_125 | nfet | 2.000 | 1.000 | 0.441 | 119.821 | 0.108 | 4.766 | 0.595 |
| sf_125 | nfet | 3.200 | 3.200 | 0.428 | 146.494 | 0.049 | 5.234 | 0.619 |
| sf_125 | nfet | 4.000 | 0.500 | 0.412 | 52.478 | 0.139 | 4.458 | 0.535 |
| sf_125 | nfet | 4.000 | 1.000 | 0.416 | 87.395 | 0.106 | 4.716 | 0.547 |
| sf_125 | nfet | 4.000 | 2.000 | 0.417 | 125.896 | 0.075 | 5.066 | 0.568 |
| sf_125 | nfet | 6.000 | 6.000 | 0.413 | 146.894 | 0.033 | 5.198 | 0.604 |
| sf_125 | nfet | 12.000 | 0.500 | 0.356 | 21.061 | 0.175 | 4.069 | 0.470 |
| sf_125 | pfet | 0.420 | 2.000 | 0.782 | 45.402 | 0.266 | 5.711 | 1.503 |
| sf_125 | pfet | 0.420 | 6.000 | 0.753 | 42.642 | 0.742 | 5.823 | 2.022 |
| sf_125 | pfet | 0.600 | 2.000 | 0.792 | 45.537 | 0.153 | 5.528 | 1.391 |
| sf_125 | pfet | 2.000 | 0.500 | 0.750 | 34.872 | 0.107 | 4.670 | 0.951 |
| sf_125 | pfet | 2.000 | 1.000 | 0.819 | 43.388 | 0.044 | 4.888 | 1.067 |
| sf_125 | pfet | 3.000 | 2.000 | 0.848 | 42.477 | 0.027 | 4.984 | 1.134 |
| sf_125 | pfet | 4.000 | 0.500 | 0.734 | 26.127 | 0.117 | 4.308 | 0.903 |
| sf_125 | pfet | 8.000 | 0.500 | 0.709 | 17.142 | 0.115 | 3.976 | 0.859 |
| ff_125 | nfet | 0.420 | 2.000 | 0.430 | 137.899 | 0.127 | 5.626 | 0.833 |
| ff_125 | nfet | 0.420 | 4.000 | 0.385 | 115.944 | 0.167 | 5.746 | 1.009 |
| ff_125 | nfet | 1.000 | 1.000 | 0.464 | 141.018 | 0.111 | 4.869 | 0.658 |
| ff_125 | nfet | 1.000 | 4.000 | 0.442 | 136.479 | 0.051 | 5.496 | 0.814 |
| ff_125 | nfet | 2.000 | 0.500 | 0.461 | 84.096 | 0.134 | 4.731 | 0.595 |
| ff_125 | nfet | 2.000 | 1.000 | 0.454 | 122.347 | 0.108 | 4.758 | 0.607 |
| ff_125 | nfet | 3.200 | 3.200 | 0.440 | 148.620 | 0.049 | 5.228 | 0.630 |
| ff_125 | nfet | 4.000 | 0.500 | 0.425 | 52.941 | 0.143 | 4.447 | 0.547 |
| ff_125 | nfet | 4.000 | 1.000 | 0.428 | 88.046 | 0.106 | 4.711 | 0.559 |
| ff_125 | nfet | 4.000 | 2.000 | 0.429 | 127.119 | 0.076 | 5.057 | 0.579 |
| ff_125 | nfet | 6.000 | 6.000 | 0.425 | 147.927 | 0.033 | 5.193 | 0.615 |
| ff_125 | nfet | 12.000 | 0.500 | 0.368 | 21.116 | 0.178 | 4.064 | 0.482 |
| ff_125 | pfet | 0.420 | 2.000 | 0.710 | 51.240 | 0.229 | 5.640 | 1.387 |
| ff_125 | pfet | 0.420 | 6.000 | 0.682 | 46.492 | 0.705 | 5.788 | 1.896 |
| ff_125 | pfet | 0.600 | 2.000 | 0.735 | 50.634 | 0.130 | 5.513 | 1.304 |
| ff_125 | pfet | 2.000 | 0.500 | 0.678 | 36.091 | 0.111 | 4.654 | 0.876 |
| ff_125 | pfet | 2.000 | 1.000 | 0.760 | 44.993 | 0.045 | 4.877 | 1.004 |
| ff_125 | pfet | 3.000 | 2.000 | 0.796 | 43.821 | 0.027 | 4.974 | 1.078 |
| ff_125 | pfet | 4.000 | 0.500 | 0.666 | 26.594 | 0.122 | 4.306 | 0.834 |
| ff_125 | pfet | 8.000 | 0.500 | 0.642 | 17.281 | 0.122 | 3.979 | 0.793 |

## Topology

Both squarers run at half scale. Each loop carries IB/2 = 5 uA in M3 and M4 at zero input and takes half the input current, (Ix + Iy)/2 for squarer a and (Ix - Iy)/2 for squarer b, so each squarer gives IO = Iin^2/(2 IB) and the output paths restore the factor 2. Half scale was chosen with the supply ledger: the same design at full scale carries about 150 uA at the grid's corner before the trims, against 120 uA here. The cost is that an error in a squarer's Iin counts twice at out, which the mismatch ledgers show.

The loop is the up-down loop of the paper. M1 and M4 share the source node x1, and M2 and M3 share x2, so each pair sees one source-bulk voltage. The followers M1 and M2 are two loop units each at IB/4 and M3 and M4 are four units, so the loop's bias is IB/2 with every device at one current density at zero input. Each follower is held by a flipped voltage follower whose feedback device (M5, M6) takes its gate from the follower's drain through an nfet level shift (M7, M8), which keeps the follower saturated hot. An nfet gate capacitor in inversion at each follower's drain (C1, C2) sets the dominant pole of that loop below the level shift's pole; its channel goes to vss through a triode nfet (r1, r2, gate at vdd), whose resistance adds a zero to the loop and flattens the follower's closed-loop response. A third, smaller capacitor at h (C3) makes h the dominant pole of the closure loop, so that its crossing lies below the follower loops'. The closure loop's gain gm3/gm4 is 1 at zero input and rises as Iin falls (closure b in the loop ledger, at Iin = -2.5 uA), most where a squarer takes the whole input, and there the follower and closure loops act together; the loop ledger holds each loop alone and cannot show whether the block settles, which the settle bench judges, over mismatch as well. The gate g of M1 and M3 is a narrow diode at IB/4, so x1 sits at the difference of two overdrives and follows the loop's overdrive over temperature.

Every current of the order of IB comes from one reference. The ib pin is a diode of eight units, one unit of which feeds a cascoded pfet reference diode, and every DC feed is a whole number of pfet units at IB/8. The feeds of h and d3 are cascoded to the reference's drain voltage, and the followers' feeds sit close to it.

Each squarer closes its loop through a pfet diode md at d3, which takes IO plus a standing current of 1.25 uA, and its copy mc into h. The standing current keeps md conducting at zero input and cancels at out. Squarer a's output is a copy of md at twice its current, which sources into out through a pfet cascode whose pole matches the inverter's. Squarer b's output is a full copy into the 2:1 nfet inverter, which sinks twice that current from out, so out carries 2 (IO_a - IO_b).

Each input pin is held by an nfet translinear pair. The pull half is a cascoded diode at the pin and the push half an nfet from the folding node q, whose gate sits one replica stack above ground, so both halves carry 2.5 uA at zero input. The push half is folded through a pfet FVF at q. Half copies of the two halves and of their inversions inject +Iin/2 into h and -Iin/2 into d3 of each squarer, so that every node gets a source and a sink and no standing current. Every copy is cascoded to its reference's drain voltage, and the FVF bias that each pfet copy carries is removed by one reference unit.

The four trims are DACs of one pfet unit in weak inversion, sized by the mismatch ledger. A fine unit carries one step and a coarse unit, the same device on its own gate line, sixteen steps. The search measures every bit's weight at 27 C, so the bits need not be binary, only free of gaps: each bit is the largest whole number of units that stays within one step of the sum of the bits below it at three sigma of their mismatch, which makes the radix fall below two where the units match poorly. Every trim sums its set bits at one node and carries a sign bit that sends the sum into one of two nfet diodes. trim_a and trim_b copy that current into h of their squarer and take the same from d3, or the reverse with the sign set, so that the current into the squarer stays; trim_bal copies it into squarer b's loop bias and both its feeds, so that the gain moves and the standing output stays, or takes it from them; and trim_out sources it into out or sinks it through the second diode.

| device | type | W (um) | L (um) | units | role | drain | gate | source | where |
|---|---|---|---|---|---|---|---|---|---|
| mr | nfet | 1.000 | 4.000 | 8 | dc | ib | ib | vss | ib diode, the reference of every DC current |
| mrc | nfet | 1.000 | 4.000 | 1 | dc | pr | ib | vss | one unit of IB into the pfet reference |
| mrp | pfet | 3.000 | 2.000 | 1 | dc | ypr | pr | vdd | pfet reference diode, cascoded like the feeds |
| kpr | pfet | 2.000 | 0.500 | 1 | cascode | pr | vcp | ypr | cascode of the pfet reference |
| pg | pfet | 3.000 | 2.000 | 2 | bias | g | pr | vdd | feed of the loop gate diode |
| mg | nfet | 0.420 | 4.000 | 1 | bias | g | g | vss | gate level of m1 and m3, sets x1 by its overdrive |
| prl | pfet | 3.000 | 2.000 | 1 | bias | rl | pr | vdd | feed of the low-overdrive sink reference |
| mrl | nfet | 4.000 | 2.000 | 1 | bias | rl | rl | vss | low-overdrive sink reference |
| ncp | nfet | 1.000 | 4.000 | 1 | bias | vcp | ib | vss | sink of the feed cascode bias |
| mvcp | pfet | 0.600 | 2.000 | 1 | bias | vcp | vcp | vdd | gate of the feed cascodes |
| pcn | pfet | 3.000 | 2.000 | 1 | bias | vcn | pr | vdd | feed of the inverter cascode bias |
| mvcn | nfet | 0.420 | 4.000 | 1 | bias | vcn | vcn | vss | gate of the inverter cascodes |
| pci | pfet | 3.000 | 2.000 | 1 | bias | vci | pr | vdd | feed of the input nfet cascode bias |
| mci | nfet | 0.420 | 4.000 | 1 | bias | vci | vci | vss | gate of the input nfet cascodes |
| ncq | nfet | 4.000 | 2.000 | 1 | bias | vcq | rl | vss | sink of the input pfet cascode bias |
| mvcq | pfet | 0.420 | 2.000 | 1 | bias | vcq | vcq | vdd | gate of the input pfet cascodes |
| nbp | nfet | 4.000 | 2.000 | 1 | bias | vbp | rl | vss | sink of the input FVF follower bias |
| mbp | pfet | 0.420 | 6.000 | 1 | bias | vbp | vbp | vdd | gate of the input FVF followers |
| nck | nfet | 4.000 | 2.000 | 1 | bias | vck | rl | vss | sink of the delay cascode bias |
| mvck | pfet | 0.420 | 6.000 | 1 | bias | vck | vck | vdd | gate of the delay cascode |
| pf1a | pfet | 3.000 | 2.000 | 2 | dc | d1a | pr | vdd | feed of the follower m1a |
| pf2a | pfet | 3.000 | 2.000 | 2 | dc | d2a | pr | vdd | feed of the follower m2a |
| m1a | nfet | 1.000 | 4.000 | 2 | loop | d1a | g | x1a | up device and follower, source x1 |
| m2a | nfet | 1.000 | 4.000 | 2 | loop | d2a | ha | x2a | up device and follower, source x2 |
| m3a | nfet | 1.000 | 4.000 | 4 | loop | d3a | g | x2a | down device, drain d3 |
| m4a | nfet | 1.000 | 4.000 | 4 | loop | ha | ha | x1a | down device, diode at h |
| m5a | nfet | 12.000 | 0.500 | 1 | follower | x1a | s1a | vss | FVF feedback of m1, sinks x1 |
| m6a | nfet | 12.000 | 0.500 | 1 | follower | x2a | s2a | vss | FVF feedback of m2, sinks x2 |
| m7a | nfet | 4.000 | 1.000 | 1 | follower | vdd | d1a | s1a | level shift from d1 to the gate of m5 |
| m8a | nfet | 4.000 | 1.000 | 1 | follower | vdd | d2a | s2a | level shift from d2 to the gate of m6 |
| c1a | nfet | 6.000 | 6.000 | 1 | compensation | e1a | d1a | e1a | damps the follower loop at d1, through r1 |
| c2a | nfet | 6.000 | 6.000 | 1 | compensation | e2a | d2a | e2a | damps the follower loop at d2, through r2 |
| n7a | nfet | 1.000 | 4.000 | 2 | dc | s1a | ib | vss | bias of the level shift m7 |
| n8a | nfet | 1.000 | 4.000 | 2 | dc | s2a | ib | vss | bias of the level shift m8 |
| pfha | pfet | 3.000 | 2.000 | 3 | dc | yfha | pr | vdd | standing feed of h, IB/2 less the standing output |
| kfha | pfet | 2.000 | 0.500 | 3 | cascode | ha | vcp | yfha | cascode of the feed of h |
| pfda | pfet | 3.000 | 2.000 | 3 | dc | yfda | pr | vdd | standing feed of d3, IB/2 less the standing output |
| kfda | pfet | 2.000 | 0.500 | 3 | cascode | d3a | vcp | yfda | cascode of the feed of d3 |
| mda | pfet | 2.000 | 1.000 | 1 | signal | d3a | d3a | vdd | closure diode, carries IO + s |
| mca | pfet | 2.000 | 1.000 | 1 | signal | ha | d3a | vdd | copy of the closure into h |
| pf1b | pfet | 3.000 | 2.000 | 2 | dc | d1b | pr | vdd | feed of the follower m1b |
| pf2b | pfet | 3.000 | 2.000 | 2 | dc | d2b | pr | vdd | feed of the follower m2b |
| m1b | nfet | 1.000 | 4.000 | 2 | loop | d1b | g | x1b | up device and follower, source x1 |
| m2b | nfet | 1.000 | 4.000 | 2 | loop | d2b | hb | x2b | up device and follower, source x2 |
| m3b | nfet | 1.000 | 4.000 | 4 | loop | d3b | g | x2b | down device, drain d3 |
| m4b | nfet | 1.000 | 4.000 | 4 | loop | hb | hb | x1b | down device, diode at h |
| m5b | nfet | 12.000 | 0.500 | 1 | follower | x1b | s1b | vss | FVF feedback of m1, sinks x1 |
| m6b | nfet | 12.000 | 0.500 | 1 | follower | x2b | s2b | vss | FVF feedback of m2, sinks x2 |
| m7b | nfet | 4.000 | 1.000 | 1 | follower | vdd | d1b | s1b | level shift from d1 to the gate of m5 |
| m8b | nfet | 4.000 | 1.000 | 1 | follower | vdd | d2b | s2b | level shift from d2 to the gate of m6 |
| c1b | nfet | 6.000 | 6.000 | 1 | compensation | e1b | d1b | e1b | damps the follower loop at d1, through r1 |
| c2b | nfet | 6.000 | 6.000 | 1 | compensation | e2b | d2b | e2b | damps the follower loop at d2, through r2 |
| n7b | nfet | 1.000 | 4.000 | 2 | dc | s1b | ib | vss | bias of the level shift m7 |
| n8b | nfet | 1.000 | 4.000 | 2 | dc | s2b | ib | vss | bias of the level shift m8 |
| pfhb | pfet | 3.000 | 2.000 | 3 | dc | yfhb | pr | vdd | standing feed of h, IB/2 less the standing output |
| kfhb | pfet | 2.000 | 0.500 | 3 | cascode | hb | vcp | yfhb | cascode of the feed of h |
| pfdb | pfet | 3.000 | 2.000 | 3 | dc | yfdb | pr | vdd | standing feed of d3, IB/2 less the standing output |
| kfdb | pfet | 2.000 | 0.500 | 3 | cascode | d3b | vcp | yfdb | cascode of the feed of d3 |
| mdb | pfet | 2.000 | 1.000 | 1 | signal | d3b | d3b | vdd | closure diode, carries IO + s |
| mcb | pfet | 2.000 | 1.000 | 1 | signal | hb | d3b | vdd | copy of the closure into h |
| moa | pfet | 2.000 | 1.000 | 2 | signal | yoa | d3a | vdd | copy of squarer a's closure, twice its current |
| koa | pfet | 4.000 | 0.500 | 2 | signal | out | vck | yoa | cascode whose pole matches the inverter's |
| mob | pfet | 2.000 | 1.000 | 1 | signal | ni | d3b | vdd | copy of squarer b's closure into the inverter |
| kni | nfet | 2.000 | 0.500 | 1 | signal | ni | vcn | zi | cascode of the inverter diode |
| ni | nfet | 2.000 | 1.000 | 1 | signal | zi | ni | vss | inverter diode |
| nic | nfet | 2.000 | 1.000 | 2 | signal | zo | ni | vss | inverter output, sinks twice squarer b's output |
| kno | nfet | 2.000 | 0.500 | 2 | signal | out | vcn | zo | cascode of the inverter output |
| kdx | nfet | 4.000 | 0.500 | 2 | cascode | ix | vci | zdx | cascode of the pull diode |
| ndx | nfet | 1.000 | 1.000 | 2 | signal | zdx | ix | vss | pull half, diode at the pin |
| nux | nfet | 1.000 | 1.000 | 2 | signal | qx | vbx | ix | push half, from q into the pin |
| pqx | pfet | 3.000 | 2.000 | 1 | bias | vbx | pr | vdd | feed of the replica stack |
| rtx | nfet | 1.000 | 1.000 | 1 | bias | vbx | vbx | rbx | replica of the push half |
| rbx | nfet | 1.000 | 1.000 | 1 | bias | rbx | rbx | vss | replica of the pull half |
| pfx | pfet | 4.000 | 0.500 | 4 | signal | yqx | rpx | vdd | FVF device, carries the push half and the FVF bias |
| kqx | pfet | 4.000 | 0.500 | 4 | cascode | qx | vcq | yqx | cascode of the FVF device |
| pwx | pfet | 8.000 | 0.500 | 1 | follower | rpx | vbp | qx | FVF follower, holds q |
| nwx | nfet | 1.000 | 4.000 | 2 | dc | rpx | ib | vss | FVF follower bias |
| ndix | nfet | 1.000 | 1.000 | 1 | signal | zdix | ix | vss | half copy of the pull half, to be inverted |
| kdix | nfet | 4.000 | 0.500 | 1 | cascode | pnx | vci | zdix | its cascode |
| mpnx | pfet | 4.000 | 0.500 | 1 | signal | ypnx | pnx | vdd | inverted pull half, pfet diode |
| kpnx | pfet | 4.000 | 0.500 | 1 | cascode | pnx | vcq | ypnx | its cascode |
| pfix | pfet | 4.000 | 0.500 | 2 | signal | ypix | rpx | vdd | half copy of the FVF device, to be inverted |
| kpix | pfet | 4.000 | 0.500 | 2 | cascode | npx | vcq | ypix | its cascode |
| nwix | nfet | 1.000 | 4.000 | 1 | dc | npx | ib | vss | removes the FVF bias from the inverted push half |
| knpx | nfet | 4.000 | 0.500 | 1 | cascode | npx | vci | znpx | cascode of the inverted push diode |
| mnpx | nfet | 1.000 | 1.000 | 1 | signal | znpx | npx | vss | inverted push half, nfet diode |
| ndcx0 | nfet | 1.000 | 1.000 | 1 | signal | zm0x | ix | vss | sinks half the pull half from d3a |
| kdcx0 | nfet | 4.000 | 0.500 | 1 | cascode | d3a | vci | zm0x | its cascode |
| pfcx0 | pfet | 4.000 | 0.500 | 2 | signal | ym0x | rpx | vdd | sources half the push half into d3a |
| kfcx0 | pfet | 4.000 | 0.500 | 2 | cascode | d3a | vcq | ym0x | its cascode |
| nwcx0 | nfet | 1.000 | 4.000 | 1 | dc | d3a | ib | vss | removes the FVF bias that the copy carries |
| ndcx1 | nfet | 1.000 | 1.000 | 1 | signal | zm1x | ix | vss | sinks half the pull half from d3b |
| kdcx1 | nfet | 4.000 | 0.500 | 1 | cascode | d3b | vci | zm1x | its cascode |
| pfcx1 | pfet | 4.000 | 0.500 | 2 | signal | ym1x | rpx | vdd | sources half the push half into d3b |
| kfcx1 | pfet | 4.000 | 0.500 | 2 | cascode | d3b | vcq | ym1x | its cascode |
| nwcx1 | nfet | 1.000 | 4.000 | 1 | dc | d3b | ib | vss | removes the FVF bias that the copy carries |
| mpcx0 | pfet | 4.000 | 0.500 | 1 | signal | yp0x | pnx | vdd | sources half the pull half into ha |
| kpcx0 | pfet | 4.000 | 0.500 | 1 | cascode | ha | vcq | yp0x | its cascode |
| mncx0 | nfet | 1.000 | 1.000 | 1 | signal | zp0x | npx | vss | sinks half the push half from ha |
| kncx0 | nfet | 4.000 | 0.500 | 1 | cascode | ha | vci | zp0x | its cascode |
| mpcx1 | pfet | 4.000 | 0.500 | 1 | signal | yp1x | pnx | vdd | sources half the pull half into hb |
| kpcx1 | pfet | 4.000 | 0.500 | 1 | cascode | hb | vcq | yp1x | its cascode |
| mncx1 | nfet | 1.000 | 1.000 | 1 | signal | zp1x | npx | vss | sinks half the push half from hb |
| kncx1 | nfet | 4.000 | 0.500 | 1 | cascode | hb | vci | zp1x | its cascode |
| kdy | nfet | 4.000 | 0.500 | 2 | cascode | iy | vci | zdy | cascode of the pull diode |
| ndy | nfet | 1.000 | 1.000 | 2 | signal | zdy | iy | vss | pull half, diode at the pin |
| nuy | nfet | 1.000 | 1.000 | 2 | signal | qy | vby | iy | push half, from q into the pin |
| pqy | pfet | 3.000 | 2.000 | 1 | bias | vby | pr | vdd | feed of the replica stack |
| rty | nfet | 1.000 | 1.000 | 1 | bias | vby | vby | rby | replica of the push half |
| rby | nfet | 1.000 | 1.000 | 1 | bias | rby | rby | vss | replica of the pull half |
| pfy | pfet | 4.000 | 0.500 | 4 | signal | yqy | rpy | vdd | FVF device, carries the push half and the FVF bias |
| kqy | pfet | 4.000 | 0.500 | 4 | cascode | qy | vcq | yqy | cascode of the FVF device |
| pwy | pfet | 8.000 | 0.500 | 1 | follower | rpy | vbp | qy | FVF follower, holds q |
| nwy | nfet | 1.000 | 4.000 | 2 | dc | rpy | ib | vss | FVF follower bias |
| ndiy | nfet | 1.000 | 1.000 | 1 | signal | zdiy | iy | vss | half copy of the pull half, to be inverted |
| kdiy | nfet | 4.000 | 0.500 | 1 | cascode | pny | vci | zdiy | its cascode |
| mpny | pfet | 4.000 | 0.500 | 1 | signal | ypny | pny | vdd | inverted pull half, pfet diode |
| kpny | pfet | 4.000 | 0.500 | 1 | cascode | pny | vcq | ypny | its cascode |
| pfiy | pfet | 4.000 | 0.500 | 2 | signal | ypiy | rpy | vdd | half copy of the FVF device, to be inverted |
| kpiy | pfet | 4.000 | 0.500 | 2 | cascode | npy | vcq | ypiy | its cascode |
| nwiy | nfet | 1.000 | 4.000 | 1 | dc | npy | ib | vss | removes the FVF bias from the inverted push half |
| knpy | nfet | 4.000 | 0.500 | 1 | cascode | npy | vci | znpy | cascode of the inverted push diode |
| mnpy | nfet | 1.000 | 1.000 | 1 | signal | znpy | npy | vss | inverted push half, nfet diode |
| ndcy0 | nfet | 1.000 | 1.000 | 1 | signal | zm0y | iy | vss | sinks half the pull half from d3a |
| kdcy0 | nfet | 4.000 | 0.500 | 1 | cascode | d3a | vci | zm0y | its cascode |
| pfcy0 | pfet | 4.000 | 0.500 | 2 | signal | ym0y | rpy | vdd | sources half the push half into d3a |
| kfcy0 | pfet | 4.000 | 0.500 | 2 | cascode | d3a | vcq | ym0y | its cascode |
| nwcy0 | nfet | 1.000 | 4.000 | 1 | dc | d3a | ib | vss | removes the FVF bias that the copy carries |
| ndcy1 | nfet | 1.000 | 1.000 | 1 | signal | zm1y | iy | vss | sinks half the pull half from hb |
| kdcy1 | nfet | 4.000 | 0.500 | 1 | cascode | hb | vci | zm1y | its cascode |
| pfcy1 | pfet | 4.000 | 0.500 | 2 | signal | ym1y | rpy | vdd | sources half the push half into hb |
| kfcy1 | pfet | 4.000 | 0.500 | 2 | cascode | hb | vcq | ym1y | its cascode |
| nwcy1 | nfet | 1.000 | 4.000 | 1 | dc | hb | ib | vss | removes the FVF bias that the copy carries |
| mpcy0 | pfet | 4.000 | 0.500 | 1 | signal | yp0y | pny | vdd | sources half the pull half into ha |
| kpcy0 | pfet | 4.000 | 0.500 | 1 | cascode | ha | vcq | yp0y | its cascode |
| mncy0 | nfet | 1.000 | 1.000 | 1 | signal | zp0y | npy | vss | sinks half the push half from ha |
| kncy0 | nfet | 4.000 | 0.500 | 1 | cascode | ha | vci | zp0y | its cascode |
| mpcy1 | pfet | 4.000 | 0.500 | 1 | signal | yp1y | pny | vdd | sources half the pull half into d3b |
| kpcy1 | pfet | 4.000 | 0.500 | 1 | cascode | d3b | vcq | yp1y | its cascode |
| mncy1 | nfet | 1.000 | 1.000 | 1 | signal | zp1y | npy | vss | sinks half the push half from d3b |
| kncy1 | nfet | 4.000 | 0.500 | 1 | cascode | d3b | vci | zp1y | its cascode |
| c3a | nfet | 3.200 | 3.200 | 1 | compensation | vss | ha | vss | damps the closure loop at h |
| c3b | nfet | 3.200 | 3.200 | 1 | compensation | vss | hb | vss | damps the closure loop at h |
| r1a | nfet | 0.420 | 2.000 | 1 | compensation | e1a | vdd | vss | series resistance of c1a |
| r2a | nfet | 0.420 | 2.000 | 1 | compensation | e2a | vdd | vss | series resistance of c2a |
| r1b | nfet | 0.420 | 2.000 | 1 | compensation | e1b | vdd | vss | series resistance of c1b |
| r2b | nfet | 0.420 | 2.000 | 1 | compensation | e2b | vdd | vss | series resistance of c2b |

Every matched pair whose error reaches a squarer's Iin, its gain or out:

| reference | copies | what its error moves |
|---|---|---|
| mr | mrc | every DC current, so the loops' bias and with it the gain |
| mrp | pf1a, pf2a, pf1b, pf2b | each loop's bias, so its gain and its standing output |
| mrp | pfha, pfda, pfhb, pfdb | each squarer's standing output, and its Iin through the difference of h and d3 |
| m1a, m2a | m3a, m4a (and squarer b's) | the loop's offset, so the standing output and the gain |
| mda | mca | squarer a's Iin, by half the closure current's error |
| mdb | mcb | squarer b's Iin |
| mda | moa | out, through path a's gain and standing |
| mdb | mob | out, through path b's gain and standing |
| ni | nic | out, through path b's gain and standing |
| ndx, ndy | ndix, ndcx0, ndcx1 (and y) | both squarers' Iin, the pull half |
| mpnx, mpny | mpcx0, mpcx1 (and y) | both squarers' Iin, the inverted pull half |
| pfx, pfy | pfix, pfcx0, pfcx1 (and y) | both squarers' Iin, the push half with the FVF bias |
| nwx, nwy | nwix, nwcx0, nwcx1 (and y) | both squarers' Iin, where the FVF bias is removed |
| mnpx, mnpy | mncx0, mncx1 (and y) | both squarers' Iin, the inverted push half |

The trims, sized by the mismatch ledger:

| trim | bits | step | unit | bit weights (steps) | full current (uA) | gate area (um2) | where |
|---|---|---|---|---|---|---|---|
| trim_a | 13 | 0.005 | uA of squarer a's Iin | 1 1 1 2 4 7 13 25 32 64 112 64 | 1.630 | 90.972 | adds to ha and takes the same from d3a, or with its sign bit the reverse |
| trim_b | 13 | 0.005 | uA of squarer b's Iin | 1 1 1 2 4 7 13 25 32 64 112 64 | 1.630 | 90.972 | adds to hb and takes the same from d3b, or with its sign bit the reverse |
| trim_bal | 14 | 0.005 | uA of squarer b's loop bias | 1 1 1 2 4 7 13 25 32 64 112 208 32 | 7.530 | 314.874 | adds to b's loop bias and to both its feeds, or with its sign bit takes from them |
| trim_out | 11 | 0.020 | uA of Iout | 1 1 1 2 4 7 13 25 32 32 | 2.360 | 74.340 | sources into out, or with its sign bit sinks from it |

As drawn, trim_out's bits hang on the same fine and coarse gate lines (ntf, ntc) as the other three trims, so its step is theirs and not the 0.02 uA that the mismatch ledger sized: 5.12 nA of Iout a step, and +0.588 and -0.598 uA at full code, from operating points at tt_27 with zero inputs and one bit set at a time on the schematic of commit 658349e (the fine bits keep their relative weights, and each coarse bit gives 30.5 of its 32 steps). That short range is part of the offset miss that signoff/pending lists.

## Mismatch calibration

Each matched unit size is calibrated against the kit's Monte Carlo at tt_27 (the `_mm` library sections, fixed seed), with 100 diode and copy pairs at the unit's design current and at four times it (80 and 320 nA for the DAC unit). The spread of the copies is fitted to sigma^2 = 2 ((gm/ID AVT)^2 + Abeta^2)/(W L) with gm/ID from the device table, once for each size and once for the type. A device takes its own size's pair of coefficients and draws a threshold and a current-factor deviation from them.

| type | size | AVT (mV um) | Abeta (% um) |
|---|---|---|---|
| nfet | all sizes | 5.686 | 0.000 |
| nfet | nfet_w0p42_l1 | 5.028 | 5.591 |
| nfet | nfet_w0p5_l2 | 4.148 | 1.325 |
| nfet | nfet_w0p8_l4 | 4.381 | 0.000 |
| nfet | nfet_w1_l1 | 4.712 | 0.000 |
| nfet | nfet_w1_l4 | 4.319 | 0.607 |
| nfet | nfet_w1p5_l1p5 | 3.855 | 0.000 |
| nfet | nfet_w2_l1 | 3.658 | 1.109 |
| nfet | nfet_w2_l2 | 4.243 | 0.000 |
| nfet | nfet_w2_l4 | 3.566 | 0.846 |
| nfet | nfet_w4_l2 | 3.209 | 2.094 |
| nfet | nfet_w4_l4 | 3.510 | 0.250 |
| pfet | all sizes | 5.895 | 0.000 |
| pfet | pfet_w0p42_l2 | 5.841 | 0.000 |
| pfet | pfet_w2_l1 | 5.688 | 0.951 |
| pfet | pfet_w3_l2 | 6.265 | 0.000 |
| pfet | pfet_w4_l0p5 | 5.871 | 0.000 |
| pfet | pfet_w4_l0p75 | 6.217 | 0.000 |
| pfet | pfet_w4_l1 | 6.375 | 0.000 |
| pfet | pfet_w4_l2 | 5.300 | 1.347 |
| pfet | pfet_w4_l4 | 5.799 | 0.945 |

The pair sets, with the measured sigma of a copy against its diode and the fit's:

| size | current (uA) | gm/ID (1/V) | measured sigma (%) | fitted sigma (%) |
|---|---|---|---|---|
| nfet_w0p42_l1 | 0.080 | 20.975 | 26.050 | 26.050 |
| nfet_w0p42_l1 | 0.320 | 17.601 | 22.844 | 22.844 |
| nfet_w2_l1 | 1.250 | 18.351 | 6.805 | 6.805 |
| nfet_w2_l1 | 5.000 | 12.593 | 4.739 | 4.739 |
| nfet_w4_l2 | 1.250 | 19.384 | 3.282 | 3.282 |
| nfet_w4_l2 | 5.000 | 13.288 | 2.376 | 2.376 |
| nfet_w4_l4 | 1.250 | 16.410 | 2.039 | 2.039 |
| nfet_w4_l4 | 5.000 | 9.626 | 1.198 | 1.198 |
| nfet_w0p5_l2 | 1.250 | 9.254 | 5.743 | 5.743 |
| nfet_w0p5_l2 | 5.000 | 4.242 | 3.115 | 3.115 |
| nfet_w0p8_l4 | 1.250 | 8.020 | 2.782 | 2.778 |
| nfet_w0p8_l4 | 5.000 | 3.762 | 1.266 | 1.303 |
| nfet_w1_l1 | 1.250 | 15.060 | 10.153 | 10.036 |
| nfet_w1_l1 | 5.000 | 9.141 | 5.542 | 6.091 |
| nfet_w1p5_l1p5 | 1.250 | 15.770 | 5.766 | 5.731 |
| nfet_w1p5_l1p5 | 5.000 | 9.303 | 3.205 | 3.381 |
| nfet_w2_l2 | 1.250 | 16.168 | 4.900 | 4.851 |
| nfet_w2_l2 | 5.000 | 9.444 | 2.578 | 2.834 |
| nfet_w2_l4 | 1.250 | 12.842 | 2.328 | 2.328 |
| nfet_w2_l4 | 5.000 | 6.540 | 1.240 | 1.240 |
| nfet_w1_l4 | 1.250 | 9.109 | 2.815 | 2.815 |
| nfet_w1_l4 | 5.000 | 4.279 | 1.376 | 1.376 |
| pfet_w2_l1 | 1.250 | 12.291 | 7.056 | 7.056 |
| pfet_w2_l1 | 5.000 | 7.071 | 4.133 | 4.133 |
| pfet_w4_l2 | 1.250 | 12.333 | 3.337 | 3.337 |
| pfet_w4_l2 | 5.000 | 7.085 | 1.995 | 1.995 |
| pfet_w4_l4 | 1.250 | 9.551 | 1.986 | 1.986 |
| pfet_w4_l4 | 5.000 | 5.001 | 1.078 | 1.078 |
| pfet_w0p42_l2 | 0.080 | 13.383 | 12.102 | 12.061 |
| pfet_w0p42_l2 | 0.320 | 8.647 | 7.637 | 7.792 |
| pfet_w4_l0p5 | 1.250 | 16.308 | 9.795 | 9.575 |
| pfet_w4_l0p5 | 5.000 | 12.279 | 6.669 | 7.210 |
| pfet_w4_l0p75 | 1.250 | 15.463 | 8.098 | 7.849 |
| pfet_w4_l0p75 | 5.000 | 10.790 | 4.676 | 5.477 |
| pfet_w4_l1 | 1.250 | 14.719 | 6.813 | 6.636 |
| pfet_w4_l1 | 5.000 | 9.723 | 3.708 | 4.383 |
| pfet_w3_l2 | 1.250 | 11.146 | 4.036 | 4.032 |
| pfet_w3_l2 | 5.000 | 6.122 | 2.186 | 2.214 |

## Ledgers

| ledger | target | worst | where | verdict |
|---|---|---|---|---|
| headroom | every saturation margin at least 50 mV over the grid's edge and at zero input | -0.047 | fs_125, +5, +5, pwx | missed |
| inversion | inversion coefficient of every loop device at least 4 at its smallest current, 1.25 uA | 2.993 | ff_125, m3a | missed |
| body | each loop pair on one source node, so the threshold shifts cancel exactly | 1.110e-13 | tt_27, -5 | met |
| square law | IO at |Iin| = 5 uA against Iin^2/(2 IB) and the nonlinearity the law leaves, at most 1 % of full scale | 1.270 | ss_125 | missed |
| gain over temperature | quadrant gains within 0.94 to 1.06 at -40 C and 125 C for every process | 1.052 | ff_m40 | met |
| linear feedthrough | systematic Iin error of each squarer and standing current at out, nonlinearity at most 1 % before trim | 3.051 | ss_125 | missed |
| mismatch pairs | every matched device whose error reaches a squarer's Iin or out, listed | 130.328 | ni | met |
| untrimmed mismatch | sigma with every trim at zero, printed | 0.635 | ff_m40 | met |
| trims | every sample's setting within range, and no gap between codes at 3 sigma | 0.196 | trim_a | met |
| trim residual | what the 27 C trim leaves at -40 and 125 C, printed | 550.842 | ff_m40 | met |
| offset | mean +- 3 sigma of Iout at zero input after the trim within +-0.32 uA | 0.333 | ff_m40 | missed |
| nonlinearity over mismatch | worst of 20 samples at every corner at most 1.6 % | 9.908 | ff_m40 | missed |
| dead zone | each squarer's closure current positive at zero input at 3 sigma, with its DACs at full code at 3 sigma | 0.078 | fs_m40, b | met |
| poles | every signal node's pole at least 100 MHz at ss_125 and sf_125, at the ac bench's bias | 20.795 | ss_125, hb | missed |
| loops | phase margin of every loop at least 60 degrees at ss_125 and sf_125 | 76.272 | ss_125, follower x1a | met |
| delay | difference of the output paths' delays within 0.3 ns at the ac bench's bias, every process at 125 C | 0.207 | fs_125 | met |
| supply | every branch from vdd summed at the worst grid point under 135 uA, every trim at full current | 142.268 | Ix (uA) -5, Iy (uA) -5 | missed |
| gate area | box estimated from footprints under 2500 um2 | 4446.718 | estimated box | missed |

### Headroom

Target: every saturation margin at least 50 mV over the grid's edge and at zero input. Verdict: missed, worst -0.047 at fs_125, +5, +5, pwx.

| corner | Ix, Iy (uA) | device | margin (V) |
|---|---|---|---|
| tt_27 | -5, -5 | m6a | -0.013 |
| tt_27 | -5, +5 | m6b | -0.013 |
| tt_27 | +5, +5 | ndx | 0.059 |
| tt_27 | +5, +5 | ndix | 0.059 |
| tt_m40 | -5, -5 | m6a | -0.014 |
| tt_m40 | -5, +5 | m6b | -0.014 |
| tt_m40 | +5, +5 | ndx | 0.049 |
| tt_m40 | +5, +5 | ndix | 0.049 |
| tt_125 | -5, -5 | m6a | -0.021 |
| tt_125 | -5, +5 | m6b | -0.021 |
| tt_125 | +5, +5 | pwx | -0.001 |
| tt_125 | +5, +5 | pwy | -0.001 |
| ss_m40 | -5, -5 | m6a | 0.004 |
| ss_m40 | -5, +5 | m6b | 0.004 |
| ss_m40 | +0, +0 | pqx | 0.045 |
| ss_m40 | +0, +0 | pqy | 0.045 |
| ss_125 | +5, +5 | pwx | -0.019 |
| ss_125 | +5, +5 | pwy | -0.019 |
| ss_125 | -5, -5 | m6a | 0.003 |
| ss_125 | -5, +5 | m6b | 0.003 |
| ff_m40 | -5, -5 | m6a | -0.030 |
| ff_m40 | -5, +5 | m6b | -0.030 |
| ff_m40 | +5, +5 | ndx | 0.036 |
| ff_m40 | +5, +5 | ndix | 0.036 |
| ff_125 | -5, -5 | m6a | -0.042 |
| ff_125 | -5, +5 | m6b | -0.042 |
| ff_125 | +5, +5 | pwx | 0.011 |
| ff_125 | +5, +5 | pwy | 0.011 |
| sf_m40 | -5, -5 | m6a | -0.023 |
| sf_m40 | -5, +5 | m6b | -0.023 |
| sf_m40 | +5, +5 | ndx | 0.039 |
| sf_m40 | +5, +5 | ndix | 0.039 |
| sf_125 | -5, -5 | m6a | -0.030 |
| sf_125 | -5, +5 | m6b | -0.030 |
| sf_125 | +0, +0 | nbp | 0.035 |
| sf_125 | +0, +0 | nck | 0.035 |
| fs_m40 | -5, -5 | m6a | -0.005 |
| fs_m40 | -5, +5 | m6b | -0.005 |
| fs_m40 | +0, +0 | pqx | 0.017 |
| fs_m40 | +0, +0 | pqy | 0.017 |
| fs_125 | +5, +5 | pwx | -0.047 |
| fs_125 | +5, +5 | pwy | -0.047 |
| fs_125 | -5, -5 | m6a | -0.012 |
| fs_125 | -5, +5 | m6b | -0.012 |

Each corner lists its four smallest margins; the saturation voltage is the overdrive from the diode table over a bulk-charge factor of 1.2, and three thermal voltages where that is smaller. Against the compact model's own saturation voltage this is within 0.03 V for L of 1 um and more, and up to 0.08 V high at L = 0.5 um.

### Inversion

Target: inversion coefficient of every loop device at least 4 at its smallest current, 1.25 uA. Verdict: missed, worst 2.993 at ff_125, m3a.

| corner | device | current (uA) | IC |
|---|---|---|---|
| tt_27 | m1a | 2.500 | 15.110 |
| tt_27 | m2a | 2.500 | 15.110 |
| tt_27 | m3a | 1.250 | 3.777 |
| tt_27 | m4a | 1.250 | 3.777 |
| tt_m40 | m1a | 2.500 | 17.827 |
| tt_m40 | m2a | 2.500 | 17.827 |
| tt_m40 | m3a | 1.250 | 4.457 |
| tt_m40 | m4a | 1.250 | 4.457 |
| tt_125 | m1a | 2.500 | 12.777 |
| tt_125 | m2a | 2.500 | 12.777 |
| tt_125 | m3a | 1.250 | 3.194 |
| tt_125 | m4a | 1.250 | 3.194 |
| ss_m40 | m1a | 2.500 | 18.869 |
| ss_m40 | m2a | 2.500 | 18.869 |
| ss_m40 | m3a | 1.250 | 4.717 |
| ss_m40 | m4a | 1.250 | 4.717 |
| ss_125 | m1a | 2.500 | 13.680 |
| ss_125 | m2a | 2.500 | 13.680 |
| ss_125 | m3a | 1.250 | 3.420 |
| ss_125 | m4a | 1.250 | 3.420 |
| ff_m40 | m1a | 2.500 | 16.893 |
| ff_m40 | m2a | 2.500 | 16.893 |
| ff_m40 | m3a | 1.250 | 4.223 |
| ff_m40 | m4a | 1.250 | 4.223 |
| ff_125 | m1a | 2.500 | 11.971 |
| ff_125 | m2a | 2.500 | 11.971 |
| ff_125 | m3a | 1.250 | 2.993 |
| ff_125 | m4a | 1.250 | 2.993 |
| sf_m40 | m1a | 2.500 | 17.700 |
| sf_m40 | m2a | 2.500 | 17.700 |
| sf_m40 | m3a | 1.250 | 4.425 |
| sf_m40 | m4a | 1.250 | 4.425 |
| sf_125 | m1a | 2.500 | 12.636 |
| sf_125 | m2a | 2.500 | 12.636 |
| sf_125 | m3a | 1.250 | 3.159 |
| sf_125 | m4a | 1.250 | 3.159 |
| fs_m40 | m1a | 2.500 | 17.973 |
| fs_m40 | m2a | 2.500 | 17.973 |
| fs_m40 | m3a | 1.250 | 4.493 |
| fs_m40 | m4a | 1.250 | 4.493 |
| fs_125 | m1a | 2.500 | 12.927 |
| fs_125 | m2a | 2.500 | 12.927 |
| fs_125 | m3a | 1.250 | 3.232 |
| fs_125 | m4a | 1.250 | 3.232 |

### Body

Target: each loop pair on one source node, so the threshold shifts cancel exactly. Verdict: met, worst 1.110e-13 at tt_27, -5.

| corner | Iin (uA) | VSB m1 = m4 (V) | VSB m2 = m3 (V) | residual (mV) |
|---|---|---|---|---|
| tt_27 | -5 | 0.223 | 0.130 | 1.110e-13 |
| tt_27 | +0 | 0.223 | 0.223 | 0.000 |
| tt_27 | +5 | 0.223 | 0.315 | 1.110e-13 |
| tt_m40 | -5 | 0.189 | 0.107 | 0.000 |
| tt_m40 | +0 | 0.189 | 0.189 | 1.110e-13 |
| tt_m40 | +5 | 0.189 | 0.268 | 1.110e-13 |
| tt_125 | -5 | 0.269 | 0.159 | 1.110e-13 |
| tt_125 | +0 | 0.269 | 0.269 | 0.000 |
| tt_125 | +5 | 0.269 | 0.376 | 0.000 |
| ss_m40 | -5 | 0.210 | 0.126 | 1.110e-13 |
| ss_m40 | +0 | 0.210 | 0.210 | 1.110e-13 |
| ss_m40 | +5 | 0.210 | 0.292 | 1.110e-13 |
| ss_125 | -5 | 0.295 | 0.182 | 0.000 |
| ss_125 | +0 | 0.295 | 0.295 | 0.000 |
| ss_125 | +5 | 0.295 | 0.406 | 1.110e-13 |
| ff_m40 | -5 | 0.171 | 0.090 | 1.110e-13 |
| ff_m40 | +0 | 0.171 | 0.171 | 1.110e-13 |
| ff_m40 | +5 | 0.171 | 0.248 | 0.000 |
| ff_125 | -5 | 0.245 | 0.137 | 0.000 |
| ff_125 | +0 | 0.245 | 0.245 | 0.000 |
| ff_125 | +5 | 0.245 | 0.349 | 5.551e-14 |
| sf_m40 | -5 | 0.180 | 0.098 | 0.000 |
| sf_m40 | +0 | 0.180 | 0.180 | 1.110e-13 |
| sf_m40 | +5 | 0.180 | 0.259 | 1.110e-13 |
| sf_125 | -5 | 0.259 | 0.149 | 0.000 |
| sf_125 | +0 | 0.259 | 0.259 | 0.000 |
| sf_125 | +5 | 0.259 | 0.366 | 0.000 |
| fs_m40 | -5 | 0.198 | 0.116 | 1.110e-13 |
| fs_m40 | +0 | 0.198 | 0.198 | 0.000 |
| fs_m40 | +5 | 0.198 | 0.278 | 0.000 |
| fs_125 | -5 | 0.278 | 0.168 | 0.000 |
| fs_125 | +0 | 0.278 | 0.278 | 0.000 |
| fs_125 | +5 | 0.278 | 0.386 | 0.000 |

### Square law

Target: IO at |Iin| = 5 uA against Iin^2/(2 IB) and the nonlinearity the law leaves, at most 1 % of full scale. Verdict: missed, worst 1.270 at ss_125.

| corner | IO(+edge) (uA) | IO(-edge) (uA) | Iin^2/(2 IB) (uA) | law gain | nonlinearity (%) |
|---|---|---|---|---|---|
| tt_27 | 1.301 | 1.301 | 1.250 | 1.041 | 0.864 |
| tt_m40 | 1.336 | 1.336 | 1.250 | 1.069 | 0.305 |
| tt_125 | 1.296 | 1.296 | 1.250 | 1.037 | 1.063 |
| ss_m40 | 1.328 | 1.328 | 1.250 | 1.062 | 0.369 |
| ss_125 | 1.278 | 1.278 | 1.250 | 1.023 | 1.270 |
| ff_m40 | 1.344 | 1.344 | 1.250 | 1.075 | 0.239 |
| ff_125 | 1.313 | 1.313 | 1.250 | 1.050 | 0.860 |
| sf_m40 | 1.338 | 1.338 | 1.250 | 1.070 | 0.281 |
| sf_125 | 1.299 | 1.299 | 1.250 | 1.039 | 1.026 |
| fs_m40 | 1.334 | 1.334 | 1.250 | 1.067 | 0.331 |
| fs_125 | 1.293 | 1.293 | 1.250 | 1.034 | 1.101 |

The loop is solved on the measured diode curves of the loop unit, with every device saturated and its drain voltage left out, so this is the law alone.

### Gain over temperature

Target: quadrant gains within 0.94 to 1.06 at -40 C and 125 C for every process. Verdict: met, worst 1.052 at ff_m40.

| corner | q1 | q2 | q3 | q4 | least | greatest | margin |
|---|---|---|---|---|---|---|---|
| tt_m40 | 1.045 | 1.048 | 1.048 | 1.045 | 1.045 | 1.048 | 0.012 |
| tt_125 | 0.998 | 1.000 | 0.999 | 0.998 | 0.998 | 1.000 | 0.058 |
| ss_m40 | 1.041 | 1.043 | 1.043 | 1.041 | 1.041 | 1.043 | 0.017 |
| ss_125 | 0.986 | 0.988 | 0.988 | 0.986 | 0.986 | 0.988 | 0.046 |
| ff_m40 | 1.050 | 1.052 | 1.052 | 1.050 | 1.050 | 1.052 | 0.008 |
| ff_125 | 1.010 | 1.011 | 1.011 | 1.010 | 1.010 | 1.011 | 0.049 |
| sf_m40 | 1.045 | 1.047 | 1.047 | 1.045 | 1.045 | 1.047 | 0.013 |
| sf_125 | 0.997 | 0.999 | 0.999 | 0.997 | 0.997 | 0.999 | 0.057 |
| fs_m40 | 1.046 | 1.048 | 1.048 | 1.046 | 1.046 | 1.048 | 0.012 |
| fs_125 | 0.998 | 1.000 | 1.000 | 0.998 | 0.998 | 1.000 | 0.058 |

Gains come from the loop law, the feeds' ratios and the copy ratios of both output paths, with IB taken as exactly 10 uA and the terms in Ix, Iy and Ix^2 + Iy^2 removed, as the input and balance trims remove them; the worst figure is the gain farthest outside the range.

### Linear feedthrough

Target: systematic Iin error of each squarer and standing current at out, nonlinearity at most 1 % before trim. Verdict: missed, worst 3.051 at ss_125.

| corner | Iin error a (uA) | Iin error b (uA) | standing at out (uA) | nonlinearity (%) |
|---|---|---|---|---|
| tt_27 | -0.009 | -0.009 | -0.067 | 2.953 |
| tt_m40 | -0.011 | -0.011 | -0.069 | 2.693 |
| tt_125 | -0.006 | -0.006 | -0.066 | 2.828 |
| ss_m40 | -0.012 | -0.012 | -0.064 | 2.780 |
| ss_125 | -0.008 | -0.008 | -0.059 | 3.051 |
| ff_m40 | -0.009 | -0.009 | -0.074 | 2.608 |
| ff_125 | -0.004 | -0.004 | -0.073 | 2.610 |
| sf_m40 | -0.011 | -0.011 | -0.072 | 2.744 |
| sf_125 | -0.006 | -0.006 | -0.069 | 2.858 |
| fs_m40 | -0.011 | -0.011 | -0.065 | 2.644 |
| fs_125 | -0.006 | -0.006 | -0.062 | 2.801 |

### Mismatch pairs

Target: every matched device whose error reaches a squarer's Iin or out, listed. Verdict: met, worst 130.328 at ni.

| device | matched to | group | units x W/L | Iin a (nA) | Iin b (nA) | out (nA) |
|---|---|---|---|---|---|---|
| ni | its copies | core | 1 x 2/1 | 0.000 | 0.000 | 130.328 |
| mob | mdb | core | 1 x 2/1 | 0.000 | 0.000 | 125.402 |
| pfcx1 | pfx | input path | 2 x 4/0.5 | 0.000 | 62.171 | 124.415 |
| pfcx0 | pfx | input path | 2 x 4/0.5 | 61.377 | 0.000 | 122.757 |
| pfcy0 | pfy | input path | 2 x 4/0.5 | 59.986 | 0.000 | 120.020 |
| pfcy1 | pfy | input path | 2 x 4/0.5 | 0.000 | 58.876 | 117.774 |
| pf2a | mrp | core | 2 x 3/2 | 0.000 | 0.000 | 99.894 |
| pf2b | mrp | core | 2 x 3/2 | 0.000 | 0.000 | 98.126 |
| pf1b | mrp | core | 2 x 3/2 | 0.000 | 0.000 | 96.544 |
| pf1a | mrp | core | 2 x 3/2 | 0.000 | 0.000 | 95.134 |
| mncy0 | mnpy | input path | 1 x 1/1 | 46.796 | 0.000 | 93.600 |
| ndcy1 | ndy | input path | 1 x 1/1 | 0.000 | 46.039 | 92.027 |
| ndcx1 | ndx | input path | 1 x 1/1 | 0.000 | 45.622 | 91.258 |
| mncx1 | mnpx | input path | 1 x 1/1 | 0.000 | 44.774 | 89.583 |
| ndcy0 | ndy | input path | 1 x 1/1 | 44.767 | 0.000 | 89.566 |
| mncy1 | mnpy | input path | 1 x 1/1 | 0.000 | 44.751 | 89.458 |
| mncx0 | mnpx | input path | 1 x 1/1 | 44.355 | 0.000 | 88.725 |
| ndcx0 | ndx | input path | 1 x 1/1 | 43.915 | 0.000 | 87.851 |
| mpcx1 | mpnx | input path | 1 x 4/0.5 | 0.000 | 43.422 | 86.841 |
| moa | mda | core | 2 x 2/1 | 0.000 | 0.000 | 85.058 |
| mpcx0 | mpnx | input path | 1 x 4/0.5 | 42.413 | 0.000 | 84.826 |
| nic | ni | core | 2 x 2/1 | 0.000 | 0.000 | 84.803 |
| mpcy1 | mpny | input path | 1 x 4/0.5 | 0.000 | 41.096 | 82.210 |
| mpcy0 | mpny | input path | 1 x 4/0.5 | 40.560 | 0.000 | 81.107 |
| m2b | loop b | core | 2 x 1/4 | 0.000 | 0.000 | 74.868 |
| m1a | loop a | core | 2 x 1/4 | 0.000 | 0.000 | 71.135 |
| m1b | loop b | core | 2 x 1/4 | 0.000 | 0.000 | 70.910 |
| m2a | loop a | core | 2 x 1/4 | 0.000 | 0.000 | 67.094 |
| mca | mda | core | 1 x 2/1 | 32.284 | 0.000 | 64.618 |
| mda | its copies | core | 1 x 2/1 | 31.867 | 0.000 | 63.692 |
| pfdb | mrp | core | 3 x 3/2 | 0.000 | 31.502 | 63.007 |
| mcb | mdb | core | 1 x 2/1 | 0.000 | 31.231 | 62.457 |
| pfda | mrp | core | 3 x 3/2 | 30.975 | 0.000 | 61.947 |
| pfhb | mrp | core | 3 x 3/2 | 0.000 | 30.776 | 61.543 |
| pfha | mrp | core | 3 x 3/2 | 30.696 | 0.000 | 61.398 |
| mdb | its copies | core | 1 x 2/1 | 0.000 | 30.692 | 61.386 |
| m3a | loop a | core | 4 x 1/4 | 0.000 | 0.000 | 50.453 |
| m4b | loop b | core | 4 x 1/4 | 0.000 | 0.000 | 50.084 |
| m3b | loop b | core | 4 x 1/4 | 0.000 | 0.000 | 48.625 |
| m4a | loop a | core | 4 x 1/4 | 0.000 | 0.000 | 48.563 |
| nwcx0 | mr | input path | 1 x 1/4 | 12.792 | 0.000 | 25.585 |
| nwcy0 | mr | input path | 1 x 1/4 | 11.889 | 0.000 | 23.779 |
| nwcx1 | mr | input path | 1 x 1/4 | 0.000 | 11.534 | 23.069 |
| nwcy1 | mr | input path | 1 x 1/4 | 0.000 | 11.530 | 23.059 |
| mr | its copies | core | 8 x 1/4 | 0.000 | 0.000 | 0.000 |
| mrc | mr | core | 1 x 1/4 | 0.000 | 0.000 | 0.000 |
| mrp | its copies | core | 1 x 3/2 | 0.000 | 0.000 | 0.000 |
| nwx | mr | input path | 2 x 1/4 | 17.554 | 17.554 | 0.000 |
| nwix | mr | input path | 1 x 1/4 | 12.732 | 12.732 | 0.000 |
| ndx | its copies | input path | 2 x 1/1 | 61.423 | 61.423 | 0.000 |
| ndix | ndx | input path | 1 x 1/1 | 45.692 | 45.692 | 0.000 |
| pfx | its copies | input path | 4 x 4/0.5 | 85.364 | 85.364 | 0.000 |
| pfix | pfx | input path | 2 x 4/0.5 | 60.026 | 60.026 | 0.000 |
| mpnx | its copies | input path | 1 x 4/0.5 | 43.475 | 43.475 | 0.000 |
| mnpx | its copies | input path | 1 x 1/1 | 43.942 | 43.942 | 0.000 |
| nwy | mr | input path | 2 x 1/4 | 16.735 | 16.735 | 0.000 |
| nwiy | mr | input path | 1 x 1/4 | 12.358 | 12.358 | 0.000 |
| ndy | its copies | input path | 2 x 1/1 | 64.850 | 64.850 | 0.000 |
| ndiy | ndy | input path | 1 x 1/1 | 42.639 | 42.639 | 0.000 |
| pfy | its copies | input path | 4 x 4/0.5 | 84.905 | 84.905 | 0.000 |
| pfiy | pfy | input path | 2 x 4/0.5 | 56.299 | 56.299 | 0.000 |
| mpny | its copies | input path | 1 x 4/0.5 | 44.418 | 44.418 | 0.000 |
| mnpy | its copies | input path | 1 x 1/1 | 46.153 | 46.153 | 0.000 |

Sigma at tt_27 and zero input of each device's own draw, from 400 samples; the rows add in power to 255 nA and 255 nA at the Iin of a and b and 548 nA at out. A row of zero at out is a device whose error cancels between the squarers at zero input and shows only with signal.

### Untrimmed mismatch

Target: sigma with every trim at zero, printed. Verdict: met, worst 0.635 at ff_m40.

| corner | Iout at zero (uA) | Iin error a (uA) | Iin error b (uA) | x copies a - b (%) | y copies a - b (%) | squarers a / b (%) |
|---|---|---|---|---|---|---|
| tt_27 | 0.529 | 0.262 | 0.264 | 3.509 | 3.562 | 12.392 |
| tt_m40 | 0.629 | 0.316 | 0.318 | 4.195 | 4.254 | 14.475 |
| tt_125 | 0.444 | 0.219 | 0.221 | 2.924 | 2.968 | 10.376 |
| ss_m40 | 0.622 | 0.314 | 0.315 | 4.116 | 4.175 | 14.321 |
| ss_125 | 0.439 | 0.217 | 0.219 | 2.873 | 2.917 | 10.280 |
| ff_m40 | 0.635 | 0.319 | 0.321 | 4.271 | 4.330 | 14.626 |
| ff_125 | 0.448 | 0.221 | 0.223 | 2.973 | 3.017 | 10.470 |
| sf_m40 | 0.628 | 0.316 | 0.318 | 4.195 | 4.254 | 14.463 |
| sf_125 | 0.443 | 0.219 | 0.221 | 2.924 | 2.968 | 10.366 |
| fs_m40 | 0.629 | 0.316 | 0.318 | 4.191 | 4.250 | 14.479 |
| fs_125 | 0.444 | 0.219 | 0.221 | 2.922 | 2.966 | 10.383 |

The copies' gain is the slope of a squarer's Iin error over the full input swing of one pin; the squarers' gain mismatch is the ratio of their loop biases with the output copies; 400 samples.

### Trims

Target: every sample's setting within range, and no gap between codes at 3 sigma. Verdict: met, worst 0.196 at trim_a.

| trim | quantity | error sigma | range (mean + 4 sigma) | step | bits | fine units | coarse units | full current (uA) | least margin (steps) | runs out of range |
|---|---|---|---|---|---|---|---|---|---|---|
| trim_a | uA of squarer a's Iin | 0.387 | 1.591 | 0.005 | 13 | 54 | 17 | 1.630 | 0.196 | 0 |
| trim_b | uA of squarer b's Iin | 0.387 | 1.582 | 0.005 | 13 | 54 | 17 | 1.630 | 0.196 | 0 |
| trim_bal | uA of squarer b's loop bias | 0.594 | 2.472 | 0.005 | 14 | 54 | 28 | 7.530 | 0.196 | 0 |
| trim_out | uA of Iout | 0.534 | 2.193 | 0.020 | 11 | 54 | 4 | 2.360 | 0.196 | 0 |

A fine unit is one step, a coarse unit 16 steps; bit weights, fine units first, trim_a 1, 1, 1, 2, 4, 7, 13, 25, 32, 64, 112, 64; trim_b 1, 1, 1, 2, 4, 7, 13, 25, 32, 64, 112, 64; trim_bal 1, 1, 1, 2, 4, 7, 13, 25, 32, 64, 112, 208, 32; trim_out 1, 1, 1, 2, 4, 7, 13, 25, 32, 32.

The range is the mean and four sigma of the setting the search finds at 27 C, worst process; runs out of range count the 20 samples at each process's trim corner.

### Trim residual

Target: what the 27 C trim leaves at -40 and 125 C, printed. Verdict: met, worst 550.842 at ff_m40.

| corner | drift of Iin a (nA) | drift of Iin b (nA) | copy error at the edges (nA) | half step (nA) | DAC drift (nA) |
|---|---|---|---|---|---|
| tt_m40 | 260.790 | 267.097 | 544.177 | 2.500 | 26.519 |
| tt_125 | 264.353 | 267.963 | 382.986 | 2.500 | 22.989 |
| ss_m40 | 256.518 | 262.463 | 537.273 | 2.500 | 24.847 |
| ss_125 | 258.952 | 262.923 | 379.097 | 2.500 | 21.537 |
| ff_m40 | 265.217 | 271.369 | 550.842 | 2.500 | 26.858 |
| ff_125 | 269.381 | 273.057 | 386.624 | 2.500 | 23.283 |
| sf_m40 | 260.795 | 267.075 | 544.047 | 2.500 | 26.519 |
| sf_125 | 264.326 | 267.921 | 382.421 | 2.500 | 22.989 |
| fs_m40 | 260.531 | 266.828 | 543.952 | 2.500 | 26.519 |
| fs_125 | 264.123 | 267.710 | 383.321 | 2.500 | 22.989 |

The drift is the sigma of each Iin error at zero input with the codes found at 27 C (400 samples); the search nulls the odd part at the grid's edges, so this holds the copies' error that varies with signal as well. The copy error at the edges is the largest change of an Iin error from zero input to a search point, worst of 20 samples, and the DAC drift the largest change of an input trim's value from 27 C.

### Offset

Target: mean +- 3 sigma of Iout at zero input after the trim within +-0.32 uA. Verdict: missed, worst 0.333 at ff_m40.

| corner | mean (uA) | sigma (uA) | mean - 3 sigma (uA) | mean + 3 sigma (uA) | worst (uA) |
|---|---|---|---|---|---|
| tt_27 | -1.126e-04 | 0.006 | -0.019 | 0.018 | 0.019 |
| tt_m40 | 2.591e-04 | 0.109 | -0.327 | 0.327 | 0.327 |
| tt_125 | -0.002 | 0.092 | -0.277 | 0.274 | 0.277 |
| ss_m40 | -0.001 | 0.108 | -0.326 | 0.324 | 0.326 |
| ss_125 | -1.328e-04 | 0.091 | -0.273 | 0.273 | 0.273 |
| ff_m40 | 0.001 | 0.111 | -0.331 | 0.333 | 0.333 |
| ff_125 | -0.003 | 0.092 | -0.279 | 0.274 | 0.279 |
| sf_m40 | 4.440e-04 | 0.109 | -0.326 | 0.327 | 0.327 |
| sf_125 | -0.002 | 0.092 | -0.277 | 0.273 | 0.277 |
| fs_m40 | -2.822e-05 | 0.109 | -0.328 | 0.328 | 0.328 |
| fs_125 | -0.002 | 0.092 | -0.277 | 0.273 | 0.277 |

400 samples, each trimmed at its process's 27 C corner with quantized codes and measured with the DAC's own drift; the systematic offset of the hand model is included.

### Nonlinearity over mismatch

Target: worst of 20 samples at every corner at most 1.6 %. Verdict: missed, worst 9.908 at ff_m40.

| corner | core systematic (%) | core random (%) | input path (%) | DAC steps (%) | sum of shares (%) | all together (%) | median (%) |
|---|---|---|---|---|---|---|---|
| tt_27 | 0.804 | 2.681 | 3.057 | 0.125 | 6.667 | 4.799 | 2.484 |
| tt_m40 | 0.545 | 3.970 | 9.364 | 0.125 | 14.003 | 9.835 | 5.541 |
| tt_125 | 1.153 | 4.866 | 6.842 | 0.125 | 12.986 | 6.653 | 4.271 |
| ss_m40 | 0.603 | 3.912 | 9.122 | 0.125 | 13.763 | 9.562 | 5.538 |
| ss_125 | 1.355 | 4.767 | 6.682 | 0.125 | 12.928 | 6.886 | 4.387 |
| ff_m40 | 0.487 | 4.027 | 9.593 | 0.125 | 14.232 | 9.908 | 5.759 |
| ff_125 | 0.959 | 4.964 | 6.995 | 0.125 | 13.043 | 6.409 | 4.259 |
| sf_m40 | 0.533 | 3.967 | 9.353 | 0.125 | 13.978 | 9.782 | 5.564 |
| sf_125 | 1.116 | 4.862 | 6.838 | 0.125 | 12.942 | 6.591 | 4.214 |
| fs_m40 | 0.559 | 3.970 | 9.364 | 0.125 | 14.017 | 9.831 | 5.526 |
| fs_125 | 1.192 | 4.868 | 6.838 | 0.125 | 13.022 | 6.687 | 4.325 |

Each share is the worst sample of that error alone, trimmed at 27 C with exact settings and measured at the corner; all together adds the quantized codes and the DACs' drift. The worst over the corners is the worst of 220 runs.

### Dead zone

Target: each squarer's closure current positive at zero input at 3 sigma, with its DACs at full code at 3 sigma. Verdict: met, worst 0.078 at fs_m40, b.

| corner | squarer | standing (uA) | systematic (uA) | random mean - 3 sigma (uA) | DACs at 3 sigma (uA) | least output (uA) |
|---|---|---|---|---|---|---|
| tt_27 | a | 1.250 | 5.483e-04 | -0.659 | 0.133 | 0.458 |
| tt_27 | b | 1.250 | 5.483e-04 | -0.676 | 0.325 | 0.250 |
| tt_m40 | a | 1.250 | -0.031 | -0.789 | 0.133 | 0.297 |
| tt_m40 | b | 1.250 | -0.031 | -0.811 | 0.325 | 0.084 |
| tt_125 | a | 1.250 | 0.053 | -0.552 | 0.133 | 0.618 |
| tt_125 | b | 1.250 | 0.053 | -0.565 | 0.325 | 0.414 |
| ss_m40 | a | 1.250 | -0.044 | -0.781 | 0.133 | 0.292 |
| ss_m40 | b | 1.250 | -0.044 | -0.803 | 0.325 | 0.079 |
| ss_125 | a | 1.250 | 0.037 | -0.546 | 0.133 | 0.608 |
| ss_125 | b | 1.250 | 0.037 | -0.559 | 0.325 | 0.404 |
| ff_m40 | a | 1.250 | -0.019 | -0.797 | 0.133 | 0.301 |
| ff_m40 | b | 1.250 | -0.019 | -0.818 | 0.325 | 0.088 |
| ff_125 | a | 1.250 | 0.068 | -0.558 | 0.133 | 0.627 |
| ff_125 | b | 1.250 | 0.068 | -0.570 | 0.325 | 0.423 |
| sf_m40 | a | 1.250 | -0.025 | -0.789 | 0.133 | 0.302 |
| sf_m40 | b | 1.250 | -0.025 | -0.810 | 0.325 | 0.090 |
| sf_125 | a | 1.250 | 0.060 | -0.552 | 0.133 | 0.625 |
| sf_125 | b | 1.250 | 0.060 | -0.565 | 0.325 | 0.421 |
| fs_m40 | a | 1.250 | -0.036 | -0.789 | 0.133 | 0.291 |
| fs_m40 | b | 1.250 | -0.036 | -0.811 | 0.325 | 0.078 |
| fs_125 | a | 1.250 | 0.046 | -0.552 | 0.133 | 0.611 |
| fs_125 | b | 1.250 | 0.046 | -0.565 | 0.325 | 0.407 |

400 samples with their codes from 27 C; each DAC's outputs are taken as matched to each other as its units are.

### Poles

Target: every signal node's pole at least 100 MHz at ss_125 and sf_125, at the ac bench's bias. Verdict: missed, worst 20.795 at ss_125, hb.

| corner | node | pole (MHz) |
|---|---|---|
| ss_125 | ha | 35.265 |
| ss_125 | d3a | 31.525 |
| ss_125 | s1a | 231.429 |
| ss_125 | s2a | 231.429 |
| ss_125 | x2a | 70.409 |
| ss_125 | hb | 20.795 |
| ss_125 | d3b | 38.610 |
| ss_125 | s1b | 231.429 |
| ss_125 | s2b | 231.429 |
| ss_125 | x2b | 98.211 |
| ss_125 | yoa | 272.545 |
| ss_125 | ni | 111.566 |
| ss_125 | zi | 551.748 |
| ss_125 | ix | 245.293 |
| ss_125 | rpx | 109.696 |
| ss_125 | pnx | 77.933 |
| ss_125 | npx | 90.951 |
| ss_125 | iy | 248.622 |
| ss_125 | rpy | 71.636 |
| ss_125 | pny | 154.666 |
| ss_125 | npy | 29.672 |
| sf_125 | ha | 36.711 |
| sf_125 | d3a | 31.842 |
| sf_125 | s1a | 232.199 |
| sf_125 | s2a | 232.199 |
| sf_125 | x2a | 72.648 |
| sf_125 | hb | 21.381 |
| sf_125 | d3b | 38.994 |
| sf_125 | s1b | 232.199 |
| sf_125 | s2b | 232.199 |
| sf_125 | x2b | 102.140 |
| sf_125 | yoa | 273.624 |
| sf_125 | ni | 112.479 |
| sf_125 | zi | 555.525 |
| sf_125 | ix | 250.570 |
| sf_125 | rpx | 110.151 |
| sf_125 | pnx | 78.233 |
| sf_125 | npx | 92.797 |
| sf_125 | iy | 255.366 |
| sf_125 | rpy | 71.861 |
| sf_125 | pny | 155.709 |
| sf_125 | npy | 30.021 |

A node's pole is the conductance of the device that holds it over the gate, source and drain capacitance on it, with 1 fF per um of drain width.

### Loops

Target: phase margin of every loop at least 60 degrees at ss_125 and sf_125. Verdict: met, worst 76.272 at ss_125, follower x1a.

| corner | loop | dc gain | first pole (MHz) | phase margin (deg) |
|---|---|---|---|---|
| ss_125 | closure a | 0.601 | 35.265 | 180.000 |
| ss_125 | follower x1a | 231.285 | 0.154 | 76.272 |
| ss_125 | follower x2a | 176.501 | 0.154 | 92.415 |
| ss_125 | closure b | 1.664 | 20.795 | 93.620 |
| ss_125 | follower x1b | 176.501 | 0.154 | 92.415 |
| ss_125 | follower x2b | 231.285 | 0.154 | 76.272 |
| sf_125 | closure a | 0.594 | 36.711 | 180.000 |
| sf_125 | follower x1a | 240.261 | 0.148 | 90.174 |
| sf_125 | follower x2a | 184.617 | 0.148 | 96.059 |
| sf_125 | closure b | 1.685 | 21.381 | 92.612 |
| sf_125 | follower x1b | 184.617 | 0.148 | 96.059 |
| sf_125 | follower x2b | 240.261 | 0.148 | 90.174 |

A follower loop has its dominant pole on the follower's drain, set by the output conductance of the follower and its feed and by C1 or C2; the triode nfet in series with that capacitor (r1, r2, its resistance from the fitted square law at vdd) adds a zero at 1/(R C) and a pole where the capacitor is cut off from the drain's own capacitance. The level shift and the follower's source node add one pole each. A closure loop's gain is gm3/gm4, with the poles of h, d3 and x2. The ledger holds each loop alone at the ac bench's bias; the follower and closure loops acting together are judged by the settle bench, not here.

### Delay

Target: difference of the output paths' delays within 0.3 ns at the ac bench's bias, every process at 125 C. Verdict: met, worst 0.207 at fs_125.

| corner | path a (ns) | path b (ns) | difference (ns) |
|---|---|---|---|
| tt_125 | 5.569 | 5.774 | 0.205 |
| ss_125 | 5.633 | 5.837 | 0.205 |
| ff_125 | 5.509 | 5.714 | 0.206 |
| sf_125 | 5.580 | 5.783 | 0.203 |
| fs_125 | 5.562 | 5.769 | 0.207 |

Each squarer's output carries a part in phase with Ix that cancels at out only when both paths delay it alike; 0.3 ns is 10 % of error at 50 MHz for an in-phase part as large as the wanted signal.

### Supply

Target: every branch from vdd summed at the worst grid point under 135 uA, every trim at full current. Verdict: missed, worst 142.268 at Ix (uA) -5, Iy (uA) -5.

| Ix (uA) | Iy (uA) | total (uA) |
|---|---|---|
| -5.000 | -5.000 | 142.268 |

Branches at the worst point: ib source of the bench 10, pg 2.5, prl 1.25, mvcp 1.25, pcn 1.25, pci 1.25, mvcq 1.25, mbp 1.25, mvck 1.25, mrp 1.25, pf1a 2.5, pf2a 2.5, m7a 2.5, m8a 2.5, pfha 3.75, pfda 3.75, mda 2.5, mca 2.5, pf1b 2.5, pf2b 2.5, m7b 2.5, m8b 2.5, pfhb 3.75, pfdb 3.75, mdb 1.25, mcb 1.25, moa 5, mob 1.25, pqx 1.25, pfx 8.12, pfix 4.06, pfcx 8.12, mpnx 0.313, mpcx 0.625, pqy 1.25, pfy 8.12, pfiy 4.06, pfcy 8.12, mpny 0.313, mpcy 0.625, trim_a 1.63, trim_b 1.63, trim_bal 7.53, trim_out 2.36, tr 1.25, trf 0.0781, tap 3.26, tbp 3.26, tbalp 5.02.

### Gate area

Target: box estimated from footprints under 2500 um2. Verdict: missed, worst 4446.718 at estimated box.

| group | gate area (um2) | footprints (um2) |
|---|---|---|
| bias | 94.120 | 181.122 |
| cascode | 97.000 | 311.659 |
| compensation | 167.840 | 211.640 |
| dc | 234.000 | 429.376 |
| follower | 48.000 | 108.558 |
| loop | 96.000 | 172.574 |
| signal | 99.000 | 302.220 |
| trim | 571.158 | 1173.218 |
| all | 1407.118 | 2890.366 |
| estimated box |  | 4446.718 |

Each unit's footprint is the bounding box that Magic's generator draws without a guard ring; the trims take the block's ratio of footprint to gate area, and the box is the footprints over a fill of 0.65, which leaves room for routing, one p-tap ring, one n-well with its n-tap ring and tap strips. The box is 1.78 of the 2500 um2 row and 2.96 of the 1500 um2 stretch row.

## Checks against ngspice

Three ledger figures are compared with ngspice runs of the same devices, typed out from the sizing table by `tests/test_analysis.py`. The squarer law at |Iin| = 5 uA is held within 10 % of a dc sweep of squarer a with ideal injection at tt_27. The inverter node's pole is held within 0.6 to 1.4 times the frequency where that node's impedance falls 3 dB in an ac run of the block at ss_125. The delays of the two output paths and their difference are held within 25 % of an ac run of the output paths alone at sf_125 and fs_125. The pole test prints the same comparison for the pin ix and for h and d3, which sit inside the closure loop and which the ledger takes without the loop's feedback.

The mismatch ledgers are compared with Monte Carlo runs of the kit by `tests/test_mismatch_sim.py`. The calibration is held within 0.7 to 1.4 times the spread of 48 samples of one nfet mirror (ni into nic) and one pfet mirror (mda into moa) at tt_27, with another seed than the calibration's. The untrimmed sigma of squarer a's Iin error is held within 0.6 to 1.6 times that of 20 fixed-seed runs of the whole block at zero input. Four fixed-seed samples and one run without mismatch are trimmed at 27 C by the plan's search, with ideal current sources in place of the DACs, and swept over the grid at ss_125; the median nonlinearity of the samples is held within half and twice the ledger's median, and the run without mismatch below the ledger's worst sample.

## Attempts

Each attempt below changes the chosen sizes in one way and runs every ledger again. The table gives each ledger's worst figure, with the chosen sizes first, and a star marks a ledger that the attempt meets.

| attempt | change | headroom | inversion | body | square law | gain over temperature | linear feedthrough | mismatch pairs | untrimmed mismatch | trims | trim residual | offset | nonlinearity over mismatch | dead zone | poles | loops | delay | supply | gate area |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chosen sizes |  | -0.047 | 2.993 | 1.110e-13 * | 1.270 | 1.052 * | 3.051 | 130.328 * | 0.635 * | 0.196 * | 550.842 * | 0.333 | 9.908 | 0.078 * | 20.795 | 76.272 * | 0.207 * | 142.268 | 4446.718 |
| higher loop overdrive | loop unit W = 0.8 um | -0.075 | 3.924 | 1.110e-13 * | 2.042 | 0.923 | 3.718 | 130.328 * | 0.637 * | 0.196 * | 550.804 * | 0.332 | 10.115 | 0.077 * | 20.923 | 75.674 * | 0.207 * | 142.268 | 4431.675 |
| shorter loop devices | loop unit W = 0.5 um, L = 2 um | -0.047 | 2.908 | 1.110e-13 * | 1.389 | 1.042 * | 3.158 | 153.227 * | 0.736 * | 0.196 * | 552.888 * | 0.370 | 10.931 | 0.005 * | 29.672 | 78.227 * | 0.207 * | 142.988 | 4347.317 |
| cascoded inverter input | mob through a delay cascode like moa | -0.047 | 2.993 | 1.110e-13 * | 1.270 | 1.036 * | 1.893 | 125.402 * | 0.676 * | 0.196 * | 712.287 * | 0.348 | 10.101 | 0.126 * | 20.795 | 76.272 * | 0.876 | 141.468 | 4435.202 |
| larger input units | pin unit 2 x 2 um, input pfet unit 4 x 1 um | -0.042 | 2.993 | 1.110e-13 * | 1.270 | 1.052 * | 3.051 | 130.328 * | 0.521 * | 0.196 * | 341.020 * | 0.250 * | 6.021 | 0.307 * | 10.915 | 76.272 * | 0.207 * | 137.708 | 4534.750 |
| slower feedback, faster shift | feedback unit W = 6 um, shift unit 8 x 0.5 um | -0.052 | 2.993 | 1.110e-13 * | 1.270 | 1.052 * | 3.052 | 130.328 * | 0.635 * | 0.196 * | 550.842 * | 0.333 | 9.909 | 0.078 * | 20.795 | 90.582 * | 0.207 * | 142.268 | 4426.689 |
| input units at the bandwidth's edge | pin unit 1.5 x 1.5 um, input pfet unit 4 x 0.75 um | -0.042 | 2.993 | 1.110e-13 * | 1.270 | 1.052 * | 3.051 | 130.328 * | 0.551 * | 0.196 * | 412.840 * | 0.268 * | 6.263 | 0.246 * | 17.532 | 76.272 * | 0.207 * | 138.668 | 4459.733 |
| larger closure mirrors | closure unit 4 x 2 um, inverter unit 4 x 2 um | -0.047 | 2.993 | 1.110e-13 * | 1.270 | 1.061 | 2.536 | 124.415 * | 0.591 * | 0.196 * | 514.888 * | 0.306 * | 9.502 | 0.160 * | 12.143 | 76.272 * | 2.295 | 136.668 | 4384.359 |
| larger input units and closure mirrors | pin unit 2 x 2 um, input pfet unit 4 x 1 um, closure and inverter units 4 x 2 um | -0.042 | 2.993 | 1.110e-13 * | 1.270 | 1.061 | 2.536 | 99.894 * | 0.462 * | 0.196 * | 306.398 * | 0.228 * | 4.550 | 0.404 * | 10.915 | 76.272 * | 2.295 | 131.708 * | 4478.279 |
| longer input units and closure mirrors | pin unit 2 x 4 um, input pfet unit 4 x 2 um, closure and inverter units 4 x 4 um | -0.042 | 2.993 | 1.110e-13 * | 1.270 | 1.067 | 2.175 | 99.894 * | 0.377 * | 0.196 * | 120.940 * | 0.179 * | 2.788 | 0.599 * | 5.066 | 76.272 * | 5.453 | 126.588 * | 4790.723 |

## Budget of the nonlinearity over mismatch

The budget does not close. With the chosen sizes the worst of 220 runs is 9.91 % at ff_m40, against 1.6 %. There the core's systematic share is 0.49 %, its random share 4.03 % and the input path's 9.59 %, so the random parts are cut first. Both grow with the copies' mismatch and not with any constant that a trim can null: a copy's error changes with its current, which in the class-AB stage swings from its quiescent to several times it, and the error of the closure copy multiplies IO, which leaves a cubic term. The copy error at the grid's edges reaches 551 nA of Iin at ff_m40, and each 10 nA of Iin error is 0.4 % of full scale at half scale. The best attempt, longer input units and closure mirrors, brings the worst run to 2.79 % at ss_125, and its poles ledger shows the cost. No attempt reaches the budget, and the chosen sizes keep the bandwidth, since the input units set the pole of the pins and the closure units that of d3.

## Misses

These ledgers miss their targets with the topology and sizes above. They stay missed until the design changes, and no target is eased.

- headroom: worst -0.047 at fs_125, +5, +5, pwx (every saturation margin at least 50 mV over the grid's edge and at zero input)
- inversion: worst 2.993 at ff_125, m3a (inversion coefficient of every loop device at least 4 at its smallest current, 1.25 uA)
- square law: worst 1.270 at ss_125 (IO at |Iin| = 5 uA against Iin^2/(2 IB) and the nonlinearity the law leaves, at most 1 % of full scale)
- linear feedthrough: worst 3.051 at ss_125 (systematic Iin error of each squarer and standing current at out, nonlinearity at most 1 % before trim)
- offset: worst 0.333 at ff_m40 (mean +- 3 sigma of Iout at zero input after the trim within +-0.32 uA)
- nonlinearity over mismatch: worst 9.908 at ff_m40 (worst of 20 samples at every corner at most 1.6 %)
- poles: worst 20.795 at ss_125, hb (every signal node's pole at least 100 MHz at ss_125 and sf_125, at the ac bench's bias)
- supply: worst 142.268 at Ix (uA) -5, Iy (uA) -5 (every branch from vdd summed at the worst grid point under 135 uA, every trim at full current)
- gate area: worst 4446.718 at estimated box (box estimated from footprints under 2500 um2)
