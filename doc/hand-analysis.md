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
| tt_27 | nfet | 0.420 | 4.000 | 0.505 | 163.270 | 0.100 | 5.800 | 1.037 |
| tt_27 | nfet | 1.000 | 1.000 | 0.561 | 189.887 | 0.118 | 5.092 | 0.729 |
| tt_27 | nfet | 1.000 | 4.000 | 0.536 | 190.259 | 0.042 | 5.616 | 0.856 |
| tt_27 | nfet | 2.000 | 0.500 | 0.558 | 119.292 | 0.144 | 4.900 | 0.670 |
| tt_27 | nfet | 2.000 | 1.000 | 0.542 | 168.109 | 0.117 | 4.944 | 0.672 |
| tt_27 | nfet | 4.000 | 0.500 | 0.528 | 78.700 | 0.159 | 4.612 | 0.627 |
| tt_27 | nfet | 4.000 | 1.000 | 0.521 | 125.915 | 0.122 | 4.887 | 0.630 |
| tt_27 | nfet | 4.000 | 2.000 | 0.526 | 187.000 | 0.089 | 5.197 | 0.649 |
| tt_27 | nfet | 12.000 | 0.500 | 0.482 | 33.577 | 0.206 | 4.211 | 0.571 |
| tt_27 | pfet | 0.420 | 2.000 | 0.897 | 67.850 | 0.159 | 5.780 | 1.493 |
| tt_27 | pfet | 0.420 | 6.000 | 0.903 | 66.682 | 0.584 | 5.853 | 1.937 |
| tt_27 | pfet | 0.600 | 2.000 | 0.915 | 63.899 | 0.083 | 5.628 | 1.423 |
| tt_27 | pfet | 2.000 | 0.500 | 0.890 | 48.705 | 0.112 | 4.999 | 1.059 |
| tt_27 | pfet | 2.000 | 1.000 | 0.945 | 58.615 | 0.042 | 5.160 | 1.157 |
| tt_27 | pfet | 3.000 | 2.000 | 0.979 | 60.004 | 0.024 | 5.198 | 1.218 |
| tt_27 | pfet | 4.000 | 0.500 | 0.885 | 37.834 | 0.126 | 4.651 | 1.025 |
| tt_27 | pfet | 8.000 | 0.500 | 0.866 | 24.901 | 0.124 | 4.301 | 0.991 |
| ss_m40 | nfet | 0.420 | 4.000 | 0.594 | 207.529 | 0.073 | 5.827 | 1.068 |
| ss_m40 | nfet | 1.000 | 1.000 | 0.643 | 254.348 | 0.127 | 5.300 | 0.788 |
| ss_m40 | nfet | 1.000 | 4.000 | 0.612 | 252.496 | 0.041 | 5.714 | 0.892 |
| ss_m40 | nfet | 2.000 | 0.500 | 0.636 | 155.309 | 0.153 | 5.109 | 0.734 |
| ss_m40 | nfet | 2.000 | 1.000 | 0.616 | 224.317 | 0.129 | 5.155 | 0.729 |
| ss_m40 | nfet | 4.000 | 0.500 | 0.607 | 103.826 | 0.174 | 4.830 | 0.694 |
| ss_m40 | nfet | 4.000 | 1.000 | 0.593 | 165.487 | 0.141 | 5.093 | 0.688 |
| ss_m40 | nfet | 4.000 | 2.000 | 0.600 | 252.155 | 0.104 | 5.352 | 0.705 |
| ss_m40 | nfet | 12.000 | 0.500 | 0.565 | 46.520 | 0.235 | 4.409 | 0.641 |
| ss_m40 | pfet | 0.420 | 2.000 | 1.027 | 91.242 | 0.111 | 5.897 | 1.550 |
| ss_m40 | pfet | 0.420 | 6.000 | 1.063 | 95.146 | 0.489 | 5.921 | 1.951 |
| ss_m40 | pfet | 0.600 | 2.000 | 1.042 | 78.208 | 0.057 | 5.697 | 1.501 |
| ss_m40 | pfet | 2.000 | 0.500 | 1.039 | 63.385 | 0.115 | 5.293 | 1.185 |
| ss_m40 | pfet | 2.000 | 1.000 | 1.075 | 73.559 | 0.041 | 5.382 | 1.262 |
| ss_m40 | pfet | 3.000 | 2.000 | 1.107 | 79.121 | 0.022 | 5.374 | 1.315 |
| ss_m40 | pfet | 4.000 | 0.500 | 1.041 | 52.712 | 0.132 | 4.981 | 1.157 |
| ss_m40 | pfet | 8.000 | 0.500 | 1.030 | 36.860 | 0.130 | 4.655 | 1.132 |
| ff_m40 | nfet | 0.420 | 4.000 | 0.559 | 273.433 | 0.062 | 5.849 | 0.973 |
| ff_m40 | nfet | 1.000 | 1.000 | 0.603 | 280.915 | 0.130 | 5.259 | 0.742 |
| ff_m40 | nfet | 1.000 | 4.000 | 0.576 | 282.041 | 0.040 | 5.694 | 0.842 |
| ff_m40 | nfet | 2.000 | 0.500 | 0.596 | 161.601 | 0.163 | 5.093 | 0.692 |
| ff_m40 | nfet | 2.000 | 1.000 | 0.580 | 234.073 | 0.129 | 5.147 | 0.691 |
| ff_m40 | nfet | 4.000 | 0.500 | 0.571 | 106.223 | 0.186 | 4.816 | 0.657 |
| ff_m40 | nfet | 4.000 | 1.000 | 0.560 | 168.736 | 0.140 | 5.092 | 0.655 |
| ff_m40 | nfet | 4.000 | 2.000 | 0.567 | 258.975 | 0.106 | 5.341 | 0.672 |
| ff_m40 | nfet | 12.000 | 0.500 | 0.532 | 47.058 | 0.242 | 4.409 | 0.607 |
| ff_m40 | pfet | 0.420 | 2.000 | 0.996 | 98.485 | 0.082 | 5.771 | 1.489 |
| ff_m40 | pfet | 0.420 | 6.000 | 0.999 | 96.069 | 0.410 | 5.840 | 1.863 |
| ff_m40 | pfet | 0.600 | 2.000 | 1.021 | 90.169 | 0.046 | 5.692 | 1.449 |
| ff_m40 | pfet | 2.000 | 0.500 | 1.007 | 67.784 | 0.126 | 5.263 | 1.149 |
| ff_m40 | pfet | 2.000 | 1.000 | 1.049 | 77.938 | 0.042 | 5.370 | 1.232 |
| ff_m40 | pfet | 3.000 | 2.000 | 1.085 | 82.538 | 0.022 | 5.362 | 1.288 |
| ff_m40 | pfet | 4.000 | 0.500 | 1.010 | 54.604 | 0.146 | 4.965 | 1.125 |
| ff_m40 | pfet | 8.000 | 0.500 | 0.998 | 37.375 | 0.148 | 4.645 | 1.100 |
| ss_125 | nfet | 0.420 | 4.000 | 0.405 | 87.652 | 0.244 | 5.744 | 1.120 |
| ss_125 | nfet | 1.000 | 1.000 | 0.505 | 127.405 | 0.110 | 4.926 | 0.709 |
| ss_125 | nfet | 1.000 | 4.000 | 0.474 | 119.424 | 0.056 | 5.528 | 0.871 |
| ss_125 | nfet | 2.000 | 0.500 | 0.502 | 80.789 | 0.126 | 4.749 | 0.638 |
| ss_125 | nfet | 2.000 | 1.000 | 0.490 | 116.810 | 0.108 | 4.767 | 0.646 |
| ss_125 | nfet | 4.000 | 0.500 | 0.462 | 51.956 | 0.135 | 4.460 | 0.585 |
| ss_125 | nfet | 4.000 | 1.000 | 0.462 | 86.343 | 0.106 | 4.714 | 0.594 |
| ss_125 | nfet | 4.000 | 2.000 | 0.461 | 124.108 | 0.075 | 5.069 | 0.613 |
| ss_125 | nfet | 12.000 | 0.500 | 0.403 | 20.963 | 0.173 | 4.062 | 0.517 |
| ss_125 | pfet | 0.420 | 2.000 | 0.751 | 41.260 | 0.307 | 5.806 | 1.515 |
| ss_125 | pfet | 0.420 | 6.000 | 0.742 | 41.561 | 0.766 | 5.871 | 2.038 |
| ss_125 | pfet | 0.600 | 2.000 | 0.747 | 42.101 | 0.173 | 5.539 | 1.369 |
| ss_125 | pfet | 2.000 | 0.500 | 0.713 | 34.080 | 0.103 | 4.691 | 0.916 |
| ss_125 | pfet | 2.000 | 1.000 | 0.786 | 42.497 | 0.044 | 4.901 | 1.036 |
| ss_125 | pfet | 3.000 | 2.000 | 0.818 | 42.020 | 0.027 | 4.992 | 1.106 |
| ss_125 | pfet | 4.000 | 0.500 | 0.699 | 25.828 | 0.112 | 4.318 | 0.869 |
| ss_125 | pfet | 8.000 | 0.500 | 0.676 | 17.066 | 0.109 | 3.981 | 0.827 |
| sf_125 | nfet | 0.420 | 4.000 | 0.356 | 103.264 | 0.199 | 5.751 | 1.017 |
| sf_125 | nfet | 1.000 | 1.000 | 0.449 | 134.827 | 0.110 | 4.900 | 0.647 |
| sf_125 | nfet | 1.000 | 4.000 | 0.426 | 129.299 | 0.053 | 5.513 | 0.808 |
| sf_125 | nfet | 2.000 | 0.500 | 0.447 | 82.491 | 0.130 | 4.744 | 0.582 |
| sf_125 | nfet | 2.000 | 1.000 | 0.441 | 119.821 | 0.108 | 4.766 | 0.595 |
| sf_125 | nfet | 4.000 | 0.500 | 0.412 | 52.478 | 0.139 | 4.458 | 0.535 |
| sf_125 | nfet | 4.000 | 1.000 | 0.416 | 87.395 | 0.106 | 4.716 | 0.547 |
| sf_125 | nfet | 4.000 | 2.000 | 0.417 | 125.896 | 0.075 | 5.066 | 0.568 |
| sf_125 | nfet | 12.000 | 0.500 | 0.356 | 21.061 | 0.175 | 4.069 | 0.470 |
| sf_125 | pfet | 0.420 | 2.000 | 0.782 | 45.402 | 0.266 | 5.711 | 1.503 |
| sf_125 | pfet | 0.420 | 6.000 | 0.753 | 42.642 | 0.742 | 5.823 | 2.022 |
| sf_125 | pfet | 0.600 | 2.000 | 0.792 | 45.537 | 0.153 | 5.528 | 1.391 |
| sf_125 | pfet | 2.000 | 0.500 | 0.750 | 34.872 | 0.107 | 4.670 | 0.951 |
| sf_125 | pfet | 2.000 | 1.000 | 0.819 | 43.388 | 0.044 | 4.888 | 1.067 |
| sf_125 | pfet | 3.000 | 2.000 | 0.848 | 42.477 | 0.027 | 4.984 | 1.134 |
| sf_125 | pfet | 4.000 | 0.500 | 0.734 | 26.127 | 0.117 | 4.308 | 0.903 |
| sf_125 | pfet | 8.000 | 0.500 | 0.709 | 17.142 | 0.115 | 3.976 | 0.859 |
| ff_125 | nfet | 0.420 | 4.000 | 0.385 | 115.944 | 0.167 | 5.746 | 1.009 |
| ff_125 | nfet | 1.000 | 1.000 | 0.464 | 141.018 | 0.111 | 4.869 | 0.658 |
| ff_125 | nfet | 1.000 | 4.000 | 0.442 | 136.479 | 0.051 | 5.496 | 0.814 |
| ff_125 | nfet | 2.000 | 0.500 | 0.461 | 84.096 | 0.134 | 4.731 | 0.595 |
| ff_125 | nfet | 2.000 | 1.000 | 0.454 | 122.347 | 0.108 | 4.758 | 0.607 |
| ff_125 | nfet | 4.000 | 0.500 | 0.425 | 52.941 | 0.143 | 4.447 | 0.547 |
| ff_125 | nfet | 4.000 | 1.000 | 0.428 | 88.046 | 0.106 | 4.711 | 0.559 |
| ff_125 | nfet | 4.000 | 2.000 | 0.429 | 127.119 | 0.076 | 5.057 | 0.579 |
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

Both squarers run at half scale. Each loop carries IB/2 = 5 uA in M3 and M4 at zero input and takes half the input current, (Ix + Iy)/2 for squarer a and (Ix - Iy)/2 for squarer b, so each squarer gives IO = Iin^2/(2 IB) and the output paths restore the factor 2. Half scale was chosen with the supply ledger: the same design at full scale carries about 150 uA at the grid's corner before the trims, against 120 uA here. The cost is that an error in a squarer's Iin counts twice at out, which the input-shift and offset ledgers show.

The loop is the up-down loop of the paper. M1 and M4 share the source node x1, and M2 and M3 share x2, so each pair sees one source-bulk voltage. The followers M1 and M2 are two loop units each at IB/4 and M3 and M4 are four units, so the loop's bias is IB/2 with every device at one current density at zero input. Each follower is held by a flipped voltage follower whose feedback device (M5, M6) takes its gate from the follower's drain through an nfet level shift (M7, M8), which keeps the follower saturated hot. The gate g of M1 and M3 is a narrow diode at IB/4, so x1 sits at the difference of two overdrives and follows the loop's overdrive over temperature.

Every current of the order of IB comes from one reference. The ib pin is a diode of eight units, one unit of which feeds a cascoded pfet reference diode, and every DC feed is a whole number of pfet units at IB/8. The feeds of h and d3 are cascoded to the reference's drain voltage, and the followers' feeds sit close to it.

Each squarer closes its loop through a pfet diode md at d3, which takes IO plus a standing current of 1.25 uA, and its copy mc into h. The standing current keeps md conducting at zero input and cancels at out. Squarer a's output is a copy of md at twice its current, which sources into out through a pfet cascode whose pole matches the inverter's. Squarer b's output is a full copy into the 2:1 nfet inverter, which sinks twice that current from out, so out carries 2 (IO_a - IO_b).

Each input pin is held by an nfet translinear pair. The pull half is a cascoded diode at the pin and the push half an nfet from the folding node q, whose gate sits one replica stack above ground, so both halves carry 2.5 uA at zero input. The push half is folded through a pfet FVF at q. Half copies of the two halves and of their inversions inject +Iin/2 into h and -Iin/2 into d3 of each squarer, so that every node gets a source and a sink and no standing current. Every copy is cascoded to its reference's drain voltage, and the FVF bias that each pfet copy carries is removed by one reference unit.

The four trims are a first estimate, counted by the supply and gate-area ledgers. The mismatch ledger of the next issue sizes them.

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

The trims, a first estimate:

| trim | bits | step | unit | full current (uA) | gate area (um2) | where |
|---|---|---|---|---|---|---|
| trim_a | 6 | 0.013 | uA of Iin | 0.800 | 40.000 | steers each bit between ha and d3a; the fixed half is a DC sink |
| trim_b | 6 | 0.013 | uA of Iin | 0.800 | 40.000 | steers each bit between hb and d3b; the fixed half is a DC sink |
| trim_bal | 5 | 0.100 | % of squarer b's gain | 0.400 | 20.000 | adds to b's follower feeds and to its standing removal |
| trim_out | 6 | 0.020 | uA of Iout | 1.300 | 40.000 | sources into out against a fixed sink of half its range |

## Ledgers

| ledger | target | worst | where | verdict |
|---|---|---|---|---|
| headroom | every saturation margin at least 50 mV over the grid's edge and at zero input | -0.047 | fs_125, +5, +5, pwx | missed |
| inversion | inversion coefficient of every loop device at least 4 at its smallest current, 1.25 uA | 2.993 | ff_125, m3a | missed |
| body | each loop pair on one source node, so the threshold shifts cancel exactly | 1.110e-13 | tt_27, -5 | met |
| square law | IO at |Iin| = 5 uA against Iin^2/(2 IB) and the nonlinearity the law leaves, at most 1 % of full scale | 1.270 | ss_125 | missed |
| gain over temperature | quadrant gains within 0.94 to 1.06 at -40 C and 125 C for every process | 1.052 | ff_m40 | met |
| linear feedthrough | systematic Iin error of each squarer and standing current at out, nonlinearity at most 1 % before trim | 3.051 | ss_125 | missed |
| offset | sigma of Iout at zero input under 0.11 uA at ff_m40 and ss_m40 | 1.043 | ff_m40 | missed |
| dead zone | each squarer output stays positive at zero input at 3 sigma | 0.159 | fs_m40 | met |
| input shift | nonlinearity from the 3 sigma shift of Iin at most 1 % of full scale | 37.673 | ff_m40 | missed |
| poles | every signal node's pole at least 100 MHz at ss_125 and sf_125, at the ac bench's bias | 27.733 | ss_125, hb | missed |
| loops | phase margin of every loop at least 60 degrees at ss_125 and sf_125 | 4.417 | ss_125, follower x1a | missed |
| delay | difference of the output paths' delays within 0.3 ns at the ac bench's bias, every process at 125 C | 0.207 | fs_125 | met |
| supply | every branch from vdd summed at the worst grid point under 135 uA, every trim at full current | 119.550 | Ix (uA) -5, Iy (uA) -5 | met |
| gate area | box estimated from footprints under 2500 um2 | 2801.503 | estimated box | missed |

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

### Offset

Target: sigma of Iout at zero input under 0.11 uA at ff_m40 and ss_m40. Verdict: missed, worst 1.043 at ff_m40.

| corner | squarer standing sigma (uA) | output copies sigma (uA) | sigma (uA) |
|---|---|---|---|
| ss_m40 | 0.349 | 0.286 | 1.027 |
| ff_m40 | 0.354 | 0.292 | 1.043 |

Each copy's sigma is the area law times its gm/ID from the diode table, with the reference's own deviation; the kit's Monte Carlo is calibrated in the mismatch ledger.

### Dead zone

Target: each squarer output stays positive at zero input at 3 sigma. Verdict: met, worst 0.159 at fs_m40.

| corner | standing (uA) | systematic (uA) | 3 sigma (uA) | least output (uA) |
|---|---|---|---|---|
| tt_27 | 1.250 | 5.483e-04 | 0.875 | 0.376 |
| tt_m40 | 1.250 | -0.031 | 1.055 | 0.165 |
| tt_125 | 1.250 | 0.053 | 0.726 | 0.577 |
| ss_m40 | 1.250 | -0.044 | 1.046 | 0.160 |
| ss_125 | 1.250 | 0.037 | 0.720 | 0.567 |
| ff_m40 | 1.250 | -0.019 | 1.063 | 0.169 |
| ff_125 | 1.250 | 0.068 | 0.732 | 0.586 |
| sf_m40 | 1.250 | -0.025 | 1.054 | 0.171 |
| sf_125 | 1.250 | 0.060 | 0.726 | 0.584 |
| fs_m40 | 1.250 | -0.036 | 1.055 | 0.159 |
| fs_125 | 1.250 | 0.046 | 0.727 | 0.570 |

### Input shift

Target: nonlinearity from the 3 sigma shift of Iin at most 1 % of full scale. Verdict: missed, worst 37.673 at ff_m40.

| corner | shift sigma (uA) | output error at the edge (uA) | nonlinearity (%) |
|---|---|---|---|
| tt_27 | 0.257 | 0.771 | 30.841 |
| tt_m40 | 0.312 | 0.935 | 37.417 |
| tt_125 | 0.213 | 0.639 | 25.553 |
| ss_m40 | 0.310 | 0.929 | 37.147 |
| ss_125 | 0.211 | 0.634 | 25.366 |
| ff_m40 | 0.314 | 0.942 | 37.673 |
| ff_125 | 0.214 | 0.643 | 25.731 |
| sf_m40 | 0.312 | 0.935 | 37.409 |
| sf_125 | 0.213 | 0.639 | 25.540 |
| fs_m40 | 0.312 | 0.935 | 37.410 |
| fs_125 | 0.213 | 0.639 | 25.558 |

### Poles

Target: every signal node's pole at least 100 MHz at ss_125 and sf_125, at the ac bench's bias. Verdict: missed, worst 27.733 at ss_125, hb.

| corner | node | pole (MHz) |
|---|---|---|
| ss_125 | ha | 47.330 |
| ss_125 | d3a | 31.525 |
| ss_125 | s1a | 231.429 |
| ss_125 | s2a | 231.429 |
| ss_125 | x2a | 70.409 |
| ss_125 | hb | 27.733 |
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
| sf_125 | ha | 49.298 |
| sf_125 | d3a | 31.842 |
| sf_125 | s1a | 232.199 |
| sf_125 | s2a | 232.199 |
| sf_125 | x2a | 72.648 |
| sf_125 | hb | 28.529 |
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

Target: phase margin of every loop at least 60 degrees at ss_125 and sf_125. Verdict: missed, worst 4.417 at ss_125, follower x1a.

| corner | loop | dc gain | first pole (MHz) | phase margin (deg) |
|---|---|---|---|---|
| ss_125 | closure a | 0.601 | 47.330 | 180.000 |
| ss_125 | follower x1a | 231.285 | 1.230 | 4.417 |
| ss_125 | follower x2a | 176.501 | 1.230 | 8.867 |
| ss_125 | closure b | 1.664 | 27.733 | 90.298 |
| ss_125 | follower x1b | 176.501 | 1.230 | 8.867 |
| ss_125 | follower x2b | 231.285 | 1.230 | 4.417 |
| sf_125 | closure a | 0.594 | 49.298 | 180.000 |
| sf_125 | follower x1a | 240.261 | 1.184 | 4.806 |
| sf_125 | follower x2a | 184.617 | 1.184 | 8.975 |
| sf_125 | closure b | 1.685 | 28.529 | 89.339 |
| sf_125 | follower x1b | 184.617 | 1.184 | 8.975 |
| sf_125 | follower x2b | 240.261 | 1.184 | 4.806 |

A follower loop has its dominant pole on the follower's drain, set by the output conductance of the follower and its feed; the level shift and the follower's source node add one pole each. A closure loop's gain is gm3/gm4, with the poles of h, d3 and x2.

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

Target: every branch from vdd summed at the worst grid point under 135 uA, every trim at full current. Verdict: met, worst 119.550 at Ix (uA) -5, Iy (uA) -5.

| Ix (uA) | Iy (uA) | total (uA) |
|---|---|---|
| -5.000 | -5.000 | 119.550 |

Branches at the worst point: ib source of the bench 10, pg 2.5, prl 1.25, mvcp 1.25, pcn 1.25, pci 1.25, mvcq 1.25, mbp 1.25, mvck 1.25, mrp 1.25, pf1a 2.5, pf2a 2.5, m7a 2.5, m8a 2.5, pfha 3.75, pfda 3.75, mda 2.5, mca 2.5, pf1b 2.5, pf2b 2.5, m7b 2.5, m8b 2.5, pfhb 3.75, pfdb 3.75, mdb 1.25, mcb 1.25, moa 5, mob 1.25, pqx 1.25, pfx 8.12, pfix 4.06, pfcx 8.12, mpnx 0.313, mpcx 0.625, pqy 1.25, pfy 8.12, pfiy 4.06, pfcy 8.12, mpny 0.313, mpcy 0.625, trim_a 0.8, trim_b 0.8, trim_bal 0.4, trim_out 1.3.

### Gate area

Target: box estimated from footprints under 2500 um2. Verdict: missed, worst 2801.503 at estimated box.

| group | gate area (um2) | footprints (um2) |
|---|---|---|
| bias | 94.120 | 181.122 |
| cascode | 97.000 | 311.659 |
| dc | 234.000 | 429.376 |
| follower | 48.000 | 108.558 |
| loop | 96.000 | 172.574 |
| signal | 99.000 | 302.220 |
| trim (estimate) | 140.000 | 315.469 |
| all | 808.120 | 1820.977 |
| estimated box |  | 2801.503 |

Each unit's footprint is the bounding box that Magic's generator draws without a guard ring; the trims take the block's ratio of footprint to gate area, and the box is the footprints over a fill of 0.65, which leaves room for routing, one p-tap ring, one n-well with its n-tap ring and tap strips. The box is 1.12 of the 2500 um2 row and 1.87 of the 1500 um2 stretch row.

## Checks against ngspice

Three ledger figures are compared with ngspice runs of the same devices, typed out from the sizing table by `tests/test_analysis.py`. The squarer law at |Iin| = 5 uA is held within 10 % of a dc sweep of squarer a with ideal injection at tt_27. The inverter node's pole is held within 0.6 to 1.4 times the frequency where that node's impedance falls 3 dB in an ac run of the block at ss_125. The delays of the two output paths and their difference are held within 25 % of an ac run of the output paths alone at sf_125 and fs_125. The pole test prints the same comparison for the pin ix and for h and d3, which sit inside the closure loop and which the ledger takes without the loop's feedback.

## Attempts

Each attempt below changes the chosen sizes in one way and runs every ledger again. The table gives each ledger's worst figure, with the chosen sizes first, and a star marks a ledger that the attempt meets.

| attempt | change | headroom | inversion | body | square law | gain over temperature | linear feedthrough | offset | dead zone | input shift | poles | loops | delay | supply | gate area |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chosen sizes |  | -0.047 | 2.993 | 1.110e-13 * | 1.270 | 1.052 * | 3.051 | 1.043 | 0.159 * | 37.673 | 27.733 | 4.417 | 0.207 * | 119.550 * | 2801.503 |
| higher loop overdrive | loop unit W = 0.8 um | -0.075 | 3.924 | 1.110e-13 * | 2.042 | 0.923 | 3.718 | 1.044 | 0.159 * | 37.673 | 29.186 | 4.122 | 0.207 * | 119.550 * | 2774.745 |
| shorter loop devices | loop unit W = 0.5 um, L = 2 um | -0.047 | 2.908 | 1.110e-13 * | 1.389 | 1.042 * | 3.158 | 1.097 | 0.106 * | 37.673 | 29.672 | 16.538 | 0.207 * | 119.550 * | 2658.139 |
| cascoded inverter input | mob through a delay cascode like moa | -0.047 | 2.993 | 1.110e-13 * | 1.270 | 1.036 * | 1.893 | 1.043 | 0.159 * | 37.673 | 27.733 | 4.417 | 0.876 | 119.550 * | 2812.937 |
| larger input units | pin unit 2 x 2 um, input pfet unit 4 x 1 um | -0.042 | 2.993 | 1.110e-13 * | 1.270 | 1.052 * | 3.051 | 0.795 | 0.435 * | 24.424 | 10.915 | 4.417 | 0.207 * | 119.550 * | 3019.043 |
| slower feedback, faster shift | feedback unit W = 6 um, shift unit 8 x 0.5 um | -0.052 | 2.993 | 1.110e-13 * | 1.270 | 1.052 * | 3.052 | 1.043 | 0.159 * | 37.673 | 27.733 | 17.461 | 0.207 * | 119.550 * | 2777.189 |

## Misses

These ledgers miss their targets with the topology and sizes above. They stay missed until the design changes, and no target is eased.

- headroom: worst -0.047 at fs_125, +5, +5, pwx (every saturation margin at least 50 mV over the grid's edge and at zero input)
- inversion: worst 2.993 at ff_125, m3a (inversion coefficient of every loop device at least 4 at its smallest current, 1.25 uA)
- square law: worst 1.270 at ss_125 (IO at |Iin| = 5 uA against Iin^2/(2 IB) and the nonlinearity the law leaves, at most 1 % of full scale)
- linear feedthrough: worst 3.051 at ss_125 (systematic Iin error of each squarer and standing current at out, nonlinearity at most 1 % before trim)
- offset: worst 1.043 at ff_m40 (sigma of Iout at zero input under 0.11 uA at ff_m40 and ss_m40)
- input shift: worst 37.673 at ff_m40 (nonlinearity from the 3 sigma shift of Iin at most 1 % of full scale)
- poles: worst 27.733 at ss_125, hb (every signal node's pole at least 100 MHz at ss_125 and sf_125, at the ac bench's bias)
- loops: worst 4.417 at ss_125, follower x1a (phase margin of every loop at least 60 degrees at ss_125 and sf_125)
- gate area: worst 2801.503 at estimated box (box estimated from footprints under 2500 um2)
