<!-- written by python -m lazcell.analysis; make analysis rewrites it -->

# Hand analysis of the multiplier

The multiplier is two translinear squarers after the Radioengineering paper (Low Voltage High Performance CMOS Current Mode Four-Quadrant Analog Multiplier Circuit, sections 2.1 and 2.2), redrawn for sky130 on one 1.8 V supply. This report derives the squarer law, reads the device parameters of the kit at every corner, states the topology branch by branch and checks it against the design targets with one ledger for each hazard. The sizes are written to `design/multiplier/sizing.toml`.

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

The first-order mobility term that sympy derives depends on Iin and vanishes at zero input and at the edge of conduction, so it does not agree with the constant of equation (16). It also does not cancel between the squarers, where the paper's section 2.3.2 expects it to, and it leaves a gain error and a cubic term in Iout.

A fit of I = kp/2 (W/L) Vov^2 / (1 + theta Vov), with theta held at zero or above, to the nfet diode table at tt_27 and L = 4 um gives vth = 0.516 V, kp = 210.4 uA/V^2 and theta = 0.000 1/V.

The long loop devices show no measurable mobility reduction over the table's currents, so the term is below 0.01 nA at this sizing.

## Device parameters

The values below come from the short ngspice runs of `lazcell.analysis.devices`, one deck for each corner and device type, with W/L = 4 devices at the lengths used. VGS is the diode voltage at 10 uA per square (VSG for the pfet).

| corner | device | L (um) | vth (V) | kp (uA/V2) | lambda (1/V) | cgg (fF/um2) | VGS at 10 uA/sq (V) |
|---|---|---|---|---|---|---|---|
| tt_27 | nfet | 0.500 | 0.586 | 176.053 | 0.097 | 5.687 | 0.915 |
| tt_27 | nfet | 1.000 | 0.548 | 186.645 | 0.073 | 5.650 | 0.867 |
| tt_27 | nfet | 2.000 | 0.526 | 206.032 | 0.055 | 5.645 | 0.831 |
| tt_27 | nfet | 4.000 | 0.512 | 202.536 | 0.033 | 5.630 | 0.819 |
| tt_27 | pfet | 0.500 | 0.912 | 57.762 | 0.116 | 5.968 | 1.499 |
| tt_27 | pfet | 1.000 | 0.970 | 61.967 | 0.069 | 5.765 | 1.536 |
| tt_27 | pfet | 2.000 | 1.003 | 61.135 | 0.035 | 5.718 | 1.573 |
| tt_27 | pfet | 4.000 | 1.014 | 60.873 | 0.023 | 5.648 | 1.585 |
| ss_m40 | nfet | 0.500 | 0.660 | 229.778 | 0.095 | 5.785 | 0.948 |
| ss_m40 | nfet | 1.000 | 0.617 | 248.079 | 0.075 | 5.740 | 0.893 |
| ss_m40 | nfet | 2.000 | 0.598 | 280.707 | 0.059 | 5.726 | 0.859 |
| ss_m40 | nfet | 4.000 | 0.582 | 279.159 | 0.036 | 5.706 | 0.843 |
| ss_m40 | pfet | 0.500 | 1.052 | 71.324 | 0.107 | 6.034 | 1.582 |
| ss_m40 | pfet | 1.000 | 1.097 | 79.366 | 0.058 | 5.826 | 1.599 |
| ss_m40 | pfet | 2.000 | 1.129 | 80.175 | 0.028 | 5.773 | 1.628 |
| ss_m40 | pfet | 4.000 | 1.140 | 80.189 | 0.017 | 5.702 | 1.639 |
| ff_m40 | nfet | 0.500 | 0.620 | 243.801 | 0.099 | 5.772 | 0.899 |
| ff_m40 | nfet | 1.000 | 0.585 | 255.247 | 0.075 | 5.741 | 0.856 |
| ff_m40 | nfet | 2.000 | 0.568 | 285.905 | 0.059 | 5.722 | 0.825 |
| ff_m40 | nfet | 4.000 | 0.553 | 282.689 | 0.036 | 5.704 | 0.812 |
| ff_m40 | pfet | 0.500 | 1.022 | 77.468 | 0.109 | 6.019 | 1.530 |
| ff_m40 | pfet | 1.000 | 1.073 | 83.306 | 0.057 | 5.815 | 1.563 |
| ff_m40 | pfet | 2.000 | 1.107 | 82.285 | 0.028 | 5.770 | 1.599 |
| ff_m40 | pfet | 4.000 | 1.120 | 81.440 | 0.017 | 5.701 | 1.615 |
| ss_125 | nfet | 0.500 | 0.537 | 121.551 | 0.101 | 5.594 | 0.935 |
| ss_125 | nfet | 1.000 | 0.497 | 130.765 | 0.076 | 5.547 | 0.880 |
| ss_125 | nfet | 2.000 | 0.463 | 137.333 | 0.055 | 5.564 | 0.836 |
| ss_125 | nfet | 4.000 | 0.451 | 135.442 | 0.034 | 5.550 | 0.827 |
| ss_125 | pfet | 0.500 | 0.743 | 41.885 | 0.145 | 5.888 | 1.432 |
| ss_125 | pfet | 1.000 | 0.813 | 44.403 | 0.099 | 5.689 | 1.480 |
| ss_125 | pfet | 2.000 | 0.844 | 43.772 | 0.058 | 5.640 | 1.516 |
| ss_125 | pfet | 4.000 | 0.853 | 43.912 | 0.040 | 5.568 | 1.524 |
| sf_125 | nfet | 0.500 | 0.483 | 125.834 | 0.102 | 5.584 | 0.873 |
| sf_125 | nfet | 1.000 | 0.451 | 133.482 | 0.076 | 5.545 | 0.829 |
| sf_125 | nfet | 2.000 | 0.420 | 138.837 | 0.055 | 5.563 | 0.791 |
| sf_125 | nfet | 4.000 | 0.410 | 136.464 | 0.034 | 5.551 | 0.784 |
| sf_125 | pfet | 0.500 | 0.781 | 43.147 | 0.141 | 5.876 | 1.460 |
| sf_125 | pfet | 1.000 | 0.844 | 44.952 | 0.098 | 5.682 | 1.507 |
| sf_125 | pfet | 2.000 | 0.872 | 43.869 | 0.058 | 5.639 | 1.544 |
| sf_125 | pfet | 4.000 | 0.880 | 43.798 | 0.041 | 5.568 | 1.553 |
| ff_125 | nfet | 0.500 | 0.497 | 129.836 | 0.103 | 5.570 | 0.880 |
| ff_125 | nfet | 1.000 | 0.463 | 135.276 | 0.075 | 5.541 | 0.839 |
| ff_125 | nfet | 2.000 | 0.432 | 139.774 | 0.055 | 5.559 | 0.802 |
| ff_125 | nfet | 4.000 | 0.421 | 136.862 | 0.034 | 5.548 | 0.795 |
| ff_125 | pfet | 0.500 | 0.711 | 45.403 | 0.137 | 5.862 | 1.371 |
| ff_125 | pfet | 1.000 | 0.788 | 46.249 | 0.094 | 5.673 | 1.441 |
| ff_125 | pfet | 2.000 | 0.822 | 44.870 | 0.056 | 5.633 | 1.485 |
| ff_125 | pfet | 4.000 | 0.833 | 44.584 | 0.039 | 5.565 | 1.499 |

## Topology

Each squarer is an up-down loop: the follower M1 and the diode M4 share the source node x1, and the follower M2 and the down device M3 share x2. Both followers carry IB and hold their sources through the feedback devices M5 and M6. M1 and M5 are shared by both loops, since x1 sits at the same level in both. The gate g of M1 and M3 is the ib pin itself, a replica of M1 over a triode level, so x1 sits at the level's voltage at every corner. M3's drain d3 takes the loop's free current through the pfet diode md, which a copy mc repeats into h, so the loop settles at I3 = IB - Iin + IO and I4 = IB + Iin + IO.

The input pins are an nfet diode (ix) and a pfet diode (iy), each with a standing current of 6 uA. Their copies and one inversion each inject -Iin into d3 and +Iin into h. Both outputs carry a standing current of 1.5 uA, which keeps md conducting at zero input and cancels at out, where squarer a's copy meets the inverted copy of squarer b.

| device | type | W (um) | L (um) | units | role | where |
|---|---|---|---|---|---|---|
| mg | nfet | 4.000 | 4.000 | 2 | dc | replica of m1, diode at ib, which is g |
| mr1 | nfet | 1.000 | 4.000 | 1 | dc | quarter copy of IB into the pfet reference, source at r |
| mlv | nfet | 1.000 | 4.000 | 1 | dc | triode level at r under the replica, gate at vdd |
| mrp | pfet | 4.000 | 2.000 | 1 | dc | pfet reference diode at IB/4 |
| m1 | nfet | 4.000 | 4.000 | 2 | loop | up device and follower shared by both loops, gate g, source x1 |
| m5 | nfet | 16.000 | 0.500 | 4 | follower | feedback of m1, sinks x1 for both loops |
| p1 | pfet | 16.000 | 2.000 | 4 | dc | IB into the drain of m1 |
| pxs | pfet | 12.000 | 2.000 | 3 | dc | standing current of pin ix |
| mxd | nfet | 1.000 | 2.000 | 1 | signal | diode at ix |
| mxc | nfet | 3.000 | 2.000 | 3 | signal | copies of ix into pxd, d3a, d3b |
| pxd | pfet | 2.000 | 2.000 | 1 | signal | pfet diode of the ix inversion |
| pxc | pfet | 4.000 | 2.000 | 2 | signal | copies of the ix inversion into ha, hb |
| nys | nfet | 2.000 | 4.000 | 1 | dc | standing sink of pin iy |
| myd | pfet | 2.000 | 2.000 | 1 | signal | pfet diode at iy |
| myc | pfet | 6.000 | 2.000 | 3 | signal | copies of iy into nyd, d3a, hb |
| nyd | nfet | 1.000 | 2.000 | 1 | signal | nfet diode of the iy inversion |
| nyc | nfet | 2.000 | 2.000 | 2 | signal | copies of the iy inversion into ha, d3b |
| ni | nfet | 1.000 | 1.000 | 1 | signal | inverter diode fed by mob |
| nic | nfet | 1.000 | 1.000 | 1 | signal | inverter copy that sinks from out |
| m2a | nfet | 4.000 | 4.000 | 2 | loop | up device and follower, gate ha, source x2a |
| m3a | nfet | 4.000 | 4.000 | 2 | loop | down device, gate g, source x2a, drain d3a |
| m4a | nfet | 4.000 | 4.000 | 2 | loop | down device, diode at ha, source x1 |
| m6a | nfet | 8.000 | 0.500 | 2 | follower | feedback of m2a, sinks x2a |
| p2a | pfet | 16.000 | 2.000 | 4 | dc | IB into the drain of m2a |
| pd3a | pfet | 16.000 | 2.000 | 4 | dc | standing feed of d3a, 8.5 uA |
| pha | pfet | 16.000 | 2.000 | 4 | dc | standing feed of ha, 8.5 uA |
| mda | pfet | 1.000 | 1.000 | 1 | signal | diode at d3a, carries IO and the output standing |
| mca | pfet | 1.000 | 1.000 | 1 | signal | copy of mda into ha |
| moa | pfet | 1.000 | 1.000 | 1 | signal | copy of mda to the output |
| m2b | nfet | 4.000 | 4.000 | 2 | loop | up device and follower, gate hb, source x2b |
| m3b | nfet | 4.000 | 4.000 | 2 | loop | down device, gate g, source x2b, drain d3b |
| m4b | nfet | 4.000 | 4.000 | 2 | loop | down device, diode at hb, source x1 |
| m6b | nfet | 8.000 | 0.500 | 2 | follower | feedback of m2b, sinks x2b |
| p2b | pfet | 16.000 | 2.000 | 4 | dc | IB into the drain of m2b |
| pd3b | pfet | 16.000 | 2.000 | 4 | dc | standing feed of d3b, 20.5 uA |
| nhb | nfet | 2.000 | 4.000 | 1 | dc | standing sink of hb, 3.5 uA |
| mdb | pfet | 1.000 | 1.000 | 1 | signal | diode at d3b, carries IO and the output standing |
| mcb | pfet | 1.000 | 1.000 | 1 | signal | copy of mdb into hb |
| mob | pfet | 1.000 | 1.000 | 1 | signal | copy of mdb to the output |

## Ledgers

| ledger | target | worst | where | verdict |
|---|---|---|---|---|
| headroom | every saturation margin at least 50 mV | -0.226 | sf_125, +10, m2 (follower) | missed |
| inversion | inversion coefficient of every loop device at least 4 at its smallest current, 2.5 uA | 5.969 | ff_125, m3a | met |
| body | each loop pair on one source node, so the threshold shifts cancel exactly | 1.110e-13 | tt_27, -10 | met |
| offset | sigma of Iout at zero input under 0.11 uA at ff_m40 and ss_m40 | 0.268 | ff_m40 | missed |
| dead zone | each squarer output stays positive at zero input at 3 sigma | 1.038 | ff_m40 | met |
| poles | every node's pole at least 100 MHz at ss_125 and sf_125 | 10.981 | ss_125, pin iy | missed |
| supply | every branch from vdd summed at the worst grid point under 135 uA | 179.500 | Ix (uA) 5, Iy (uA) -5 | missed |
| input shift | nonlinearity from the 3 sigma shift of Iin at most 1 % of full scale | 8.017 | ff_m40 | missed |
| gate area | gate area that the offset ledger needs under 2500 um2 | 2619.657 | all devices | missed |

### Headroom

Target: every saturation margin at least 50 mV. Verdict: missed, worst -0.226 at sf_125, +10, m2 (follower).

| corner | Iin (uA) | stack | margin (V) |
|---|---|---|---|
| tt_27 | -10 | m1 (follower) | 0.142 |
| tt_27 | -10 | m2 (follower) | 0.348 |
| tt_27 | -10 | m3 (down device) | -0.081 |
| tt_27 | -10 | m5 (feedback) | 0.136 |
| tt_27 | -10 | m6 (feedback) | -0.070 |
| tt_27 | -10 | p1, p2 (drain feeds) | 0.844 |
| tt_27 | -10 | feed and copy into h | 0.501 |
| tt_27 | -10 | feed into d3 | 1.128 |
| tt_27 | -10 | ib pin (replica) | 0.424 |
| tt_27 | +0 | m1 (follower) | 0.177 |
| tt_27 | +0 | m2 (follower) | 0.196 |
| tt_27 | +0 | m3 (down device) | 0.085 |
| tt_27 | +0 | m5 (feedback) | 0.101 |
| tt_27 | +0 | m6 (feedback) | 0.082 |
| tt_27 | +0 | p1, p2 (drain feeds) | 0.878 |
| tt_27 | +0 | feed and copy into h | 0.495 |
| tt_27 | +0 | feed into d3 | 0.989 |
| tt_27 | +0 | ib pin (replica) | 0.424 |
| tt_27 | +10 | m1 (follower) | 0.218 |
| tt_27 | +10 | m2 (follower) | 0.043 |
| tt_27 | +10 | m3 (down device) | -0.028 |
| tt_27 | +10 | m5 (feedback) | 0.059 |
| tt_27 | +10 | m6 (feedback) | 0.235 |
| tt_27 | +10 | p1, p2 (drain feeds) | 0.855 |
| tt_27 | +10 | feed and copy into h | 0.207 |
| tt_27 | +10 | feed into d3 | 1.128 |
| tt_27 | +10 | ib pin (replica) | 0.424 |
| tt_m40 | -10 | m1 (follower) | 0.289 |
| tt_m40 | -10 | m2 (follower) | 0.464 |
| tt_m40 | -10 | m3 (down device) | -0.042 |
| tt_m40 | -10 | m5 (feedback) | 0.091 |
| tt_m40 | -10 | m6 (feedback) | -0.084 |
| tt_m40 | -10 | p1, p2 (drain feeds) | 0.840 |
| tt_m40 | -10 | feed and copy into h | 0.584 |
| tt_m40 | -10 | feed into d3 | 1.224 |
| tt_m40 | -10 | ib pin (replica) | 0.484 |
| tt_m40 | +0 | m1 (follower) | 0.319 |
| tt_m40 | +0 | m2 (follower) | 0.336 |
| tt_m40 | +0 | m3 (down device) | 0.102 |
| tt_m40 | +0 | m5 (feedback) | 0.061 |
| tt_m40 | +0 | m6 (feedback) | 0.044 |
| tt_m40 | +0 | p1, p2 (drain feeds) | 0.869 |
| tt_m40 | +0 | feed and copy into h | 0.584 |
| tt_m40 | +0 | feed into d3 | 1.103 |
| tt_m40 | +0 | ib pin (replica) | 0.484 |
| tt_m40 | +10 | m1 (follower) | 0.355 |
| tt_m40 | +10 | m2 (follower) | 0.210 |
| tt_m40 | +10 | m3 (down device) | 0.002 |
| tt_m40 | +10 | m5 (feedback) | 0.025 |
| tt_m40 | +10 | m6 (feedback) | 0.170 |
| tt_m40 | +10 | p1, p2 (drain feeds) | 0.850 |
| tt_m40 | +10 | feed and copy into h | 0.341 |
| tt_m40 | +10 | feed into d3 | 1.224 |
| tt_m40 | +10 | ib pin (replica) | 0.484 |
| tt_125 | -10 | m1 (follower) | -0.075 |
| tt_125 | -10 | m2 (follower) | 0.173 |
| tt_125 | -10 | m3 (down device) | -0.141 |
| tt_125 | -10 | m5 (feedback) | 0.216 |
| tt_125 | -10 | m6 (feedback) | -0.032 |
| tt_125 | -10 | p1, p2 (drain feeds) | 0.845 |
| tt_125 | -10 | feed and copy into h | 0.362 |
| tt_125 | -10 | feed into d3 | 0.984 |
| tt_125 | -10 | ib pin (replica) | 0.317 |
| tt_125 | +0 | m1 (follower) | -0.033 |
| tt_125 | +0 | m2 (follower) | -0.011 |
| tt_125 | +0 | m3 (down device) | 0.052 |
| tt_125 | +0 | m5 (feedback) | 0.175 |
| tt_125 | +0 | m6 (feedback) | 0.152 |
| tt_125 | +0 | p1, p2 (drain feeds) | 0.885 |
| tt_125 | +0 | feed and copy into h | 0.348 |
| tt_125 | +0 | feed into d3 | 0.823 |
| tt_125 | +0 | ib pin (replica) | 0.317 |
| tt_125 | +10 | m1 (follower) | 0.016 |
| tt_125 | +10 | m2 (follower) | -0.201 |
| tt_125 | +10 | m3 (down device) | -0.076 |
| tt_125 | +10 | m5 (feedback) | 0.126 |
| tt_125 | +10 | m6 (feedback) | 0.343 |
| tt_125 | +10 | p1, p2 (drain feeds) | 0.859 |
| tt_125 | +10 | feed and copy into h | -0.002 |
| tt_125 | +10 | feed into d3 | 0.984 |
| tt_125 | +10 | ib pin (replica) | 0.317 |
| ss_m40 | -10 | m1 (follower) | 0.306 |
| ss_m40 | -10 | m2 (follower) | 0.482 |
| ss_m40 | -10 | m3 (down device) | -0.062 |
| ss_m40 | -10 | m5 (feedback) | 0.093 |
| ss_m40 | -10 | m6 (feedback) | -0.083 |
| ss_m40 | -10 | p1, p2 (drain feeds) | 0.817 |
| ss_m40 | -10 | feed and copy into h | 0.561 |
| ss_m40 | -10 | feed into d3 | 1.239 |
| ss_m40 | -10 | ib pin (replica) | 0.464 |
| ss_m40 | +0 | m1 (follower) | 0.336 |
| ss_m40 | +0 | m2 (follower) | 0.353 |
| ss_m40 | +0 | m3 (down device) | 0.083 |
| ss_m40 | +0 | m5 (feedback) | 0.063 |
| ss_m40 | +0 | m6 (feedback) | 0.046 |
| ss_m40 | +0 | p1, p2 (drain feeds) | 0.847 |
| ss_m40 | +0 | feed and copy into h | 0.562 |
| ss_m40 | +0 | feed into d3 | 1.116 |
| ss_m40 | +0 | ib pin (replica) | 0.464 |
| ss_m40 | +10 | m1 (follower) | 0.372 |
| ss_m40 | +10 | m2 (follower) | 0.226 |
| ss_m40 | +10 | m3 (down device) | -0.018 |
| ss_m40 | +10 | m5 (feedback) | 0.027 |
| ss_m40 | +10 | m6 (feedback) | 0.173 |
| ss_m40 | +10 | p1, p2 (drain feeds) | 0.827 |
| ss_m40 | +10 | feed and copy into h | 0.317 |
| ss_m40 | +10 | feed into d3 | 1.239 |
| ss_m40 | +10 | ib pin (replica) | 0.464 |
| ss_125 | -10 | m1 (follower) | -0.061 |
| ss_125 | -10 | m2 (follower) | 0.189 |
| ss_125 | -10 | m3 (down device) | -0.166 |
| ss_125 | -10 | m5 (feedback) | 0.221 |
| ss_125 | -10 | m6 (feedback) | -0.029 |
| ss_125 | -10 | p1, p2 (drain feeds) | 0.821 |
| ss_125 | -10 | feed and copy into h | 0.335 |
| ss_125 | -10 | feed into d3 | 1.000 |
| ss_125 | -10 | ib pin (replica) | 0.294 |
| ss_125 | +0 | m1 (follower) | -0.019 |
| ss_125 | +0 | m2 (follower) | 0.004 |
| ss_125 | +0 | m3 (down device) | 0.029 |
| ss_125 | +0 | m5 (feedback) | 0.179 |
| ss_125 | +0 | m6 (feedback) | 0.156 |
| ss_125 | +0 | p1, p2 (drain feeds) | 0.861 |
| ss_125 | +0 | feed and copy into h | 0.322 |
| ss_125 | +0 | feed into d3 | 0.837 |
| ss_125 | +0 | ib pin (replica) | 0.294 |
| ss_125 | +10 | m1 (follower) | 0.031 |
| ss_125 | +10 | m2 (follower) | -0.187 |
| ss_125 | +10 | m3 (down device) | -0.100 |
| ss_125 | +10 | m5 (feedback) | 0.129 |
| ss_125 | +10 | m6 (feedback) | 0.348 |
| ss_125 | +10 | p1, p2 (drain feeds) | 0.835 |
| ss_125 | +10 | feed and copy into h | -0.031 |
| ss_125 | +10 | feed into d3 | 1.000 |
| ss_125 | +10 | ib pin (replica) | 0.294 |
| ff_m40 | -10 | m1 (follower) | 0.272 |
| ff_m40 | -10 | m2 (follower) | 0.446 |
| ff_m40 | -10 | m3 (down device) | -0.022 |
| ff_m40 | -10 | m5 (feedback) | 0.089 |
| ff_m40 | -10 | m6 (feedback) | -0.085 |
| ff_m40 | -10 | p1, p2 (drain feeds) | 0.862 |
| ff_m40 | -10 | feed and copy into h | 0.607 |
| ff_m40 | -10 | feed into d3 | 1.210 |
| ff_m40 | -10 | ib pin (replica) | 0.503 |
| ff_m40 | +0 | m1 (follower) | 0.302 |
| ff_m40 | +0 | m2 (follower) | 0.319 |
| ff_m40 | +0 | m3 (down device) | 0.120 |
| ff_m40 | +0 | m5 (feedback) | 0.059 |
| ff_m40 | +0 | m6 (feedback) | 0.043 |
| ff_m40 | +0 | p1, p2 (drain feeds) | 0.891 |
| ff_m40 | +0 | feed and copy into h | 0.606 |
| ff_m40 | +0 | feed into d3 | 1.090 |
| ff_m40 | +0 | ib pin (replica) | 0.503 |
| ff_m40 | +10 | m1 (follower) | 0.337 |
| ff_m40 | +10 | m2 (follower) | 0.194 |
| ff_m40 | +10 | m3 (down device) | 0.021 |
| ff_m40 | +10 | m5 (feedback) | 0.024 |
| ff_m40 | +10 | m6 (feedback) | 0.168 |
| ff_m40 | +10 | p1, p2 (drain feeds) | 0.872 |
| ff_m40 | +10 | feed and copy into h | 0.365 |
| ff_m40 | +10 | feed into d3 | 1.210 |
| ff_m40 | +10 | ib pin (replica) | 0.503 |
| ff_125 | -10 | m1 (follower) | -0.089 |
| ff_125 | -10 | m2 (follower) | 0.157 |
| ff_125 | -10 | m3 (down device) | -0.117 |
| ff_125 | -10 | m5 (feedback) | 0.212 |
| ff_125 | -10 | m6 (feedback) | -0.034 |
| ff_125 | -10 | p1, p2 (drain feeds) | 0.869 |
| ff_125 | -10 | feed and copy into h | 0.389 |
| ff_125 | -10 | feed into d3 | 0.968 |
| ff_125 | -10 | ib pin (replica) | 0.341 |
| ff_125 | +0 | m1 (follower) | -0.048 |
| ff_125 | +0 | m2 (follower) | -0.026 |
| ff_125 | +0 | m3 (down device) | 0.074 |
| ff_125 | +0 | m5 (feedback) | 0.171 |
| ff_125 | +0 | m6 (feedback) | 0.149 |
| ff_125 | +0 | p1, p2 (drain feeds) | 0.909 |
| ff_125 | +0 | feed and copy into h | 0.374 |
| ff_125 | +0 | feed into d3 | 0.809 |
| ff_125 | +0 | ib pin (replica) | 0.341 |
| ff_125 | +10 | m1 (follower) | 2.465e-04 |
| ff_125 | +10 | m2 (follower) | -0.215 |
| ff_125 | +10 | m3 (down device) | -0.052 |
| ff_125 | +10 | m5 (feedback) | 0.122 |
| ff_125 | +10 | m6 (feedback) | 0.338 |
| ff_125 | +10 | p1, p2 (drain feeds) | 0.883 |
| ff_125 | +10 | feed and copy into h | 0.027 |
| ff_125 | +10 | feed into d3 | 0.968 |
| ff_125 | +10 | ib pin (replica) | 0.341 |
| sf_m40 | -10 | m1 (follower) | 0.260 |
| sf_m40 | -10 | m2 (follower) | 0.435 |
| sf_m40 | -10 | m3 (down device) | -0.082 |
| sf_m40 | -10 | m5 (feedback) | 0.087 |
| sf_m40 | -10 | m6 (feedback) | -0.088 |
| sf_m40 | -10 | p1, p2 (drain feeds) | 0.873 |
| sf_m40 | -10 | feed and copy into h | 0.615 |
| sf_m40 | -10 | feed into d3 | 1.269 |
| sf_m40 | -10 | ib pin (replica) | 0.516 |
| sf_m40 | +0 | m1 (follower) | 0.290 |
| sf_m40 | +0 | m2 (follower) | 0.307 |
| sf_m40 | +0 | m3 (down device) | 0.062 |
| sf_m40 | +0 | m5 (feedback) | 0.057 |
| sf_m40 | +0 | m6 (feedback) | 0.040 |
| sf_m40 | +0 | p1, p2 (drain feeds) | 0.902 |
| sf_m40 | +0 | feed and copy into h | 0.616 |
| sf_m40 | +0 | feed into d3 | 1.147 |
| sf_m40 | +0 | ib pin (replica) | 0.516 |
| sf_m40 | +10 | m1 (follower) | 0.326 |
| sf_m40 | +10 | m2 (follower) | 0.181 |
| sf_m40 | +10 | m3 (down device) | -0.039 |
| sf_m40 | +10 | m5 (feedback) | 0.021 |
| sf_m40 | +10 | m6 (feedback) | 0.165 |
| sf_m40 | +10 | p1, p2 (drain feeds) | 0.883 |
| sf_m40 | +10 | feed and copy into h | 0.373 |
| sf_m40 | +10 | feed into d3 | 1.269 |
| sf_m40 | +10 | ib pin (replica) | 0.516 |
| sf_125 | -10 | m1 (follower) | -0.100 |
| sf_125 | -10 | m2 (follower) | 0.148 |
| sf_125 | -10 | m3 (down device) | -0.178 |
| sf_125 | -10 | m5 (feedback) | 0.208 |
| sf_125 | -10 | m6 (feedback) | -0.039 |
| sf_125 | -10 | p1, p2 (drain feeds) | 0.878 |
| sf_125 | -10 | feed and copy into h | 0.397 |
| sf_125 | -10 | feed into d3 | 1.028 |
| sf_125 | -10 | ib pin (replica) | 0.355 |
| sf_125 | +0 | m1 (follower) | -0.059 |
| sf_125 | +0 | m2 (follower) | -0.036 |
| sf_125 | +0 | m3 (down device) | 0.016 |
| sf_125 | +0 | m5 (feedback) | 0.167 |
| sf_125 | +0 | m6 (feedback) | 0.144 |
| sf_125 | +0 | p1, p2 (drain feeds) | 0.918 |
| sf_125 | +0 | feed and copy into h | 0.384 |
| sf_125 | +0 | feed into d3 | 0.866 |
| sf_125 | +0 | ib pin (replica) | 0.355 |
| sf_125 | +10 | m1 (follower) | -0.010 |
| sf_125 | +10 | m2 (follower) | -0.226 |
| sf_125 | +10 | m3 (down device) | -0.113 |
| sf_125 | +10 | m5 (feedback) | 0.118 |
| sf_125 | +10 | m6 (feedback) | 0.334 |
| sf_125 | +10 | p1, p2 (drain feeds) | 0.892 |
| sf_125 | +10 | feed and copy into h | 0.034 |
| sf_125 | +10 | feed into d3 | 1.028 |
| sf_125 | +10 | ib pin (replica) | 0.355 |
| fs_m40 | -10 | m1 (follower) | 0.318 |
| fs_m40 | -10 | m2 (follower) | 0.493 |
| fs_m40 | -10 | m3 (down device) | -0.003 |
| fs_m40 | -10 | m5 (feedback) | 0.096 |
| fs_m40 | -10 | m6 (feedback) | -0.079 |
| fs_m40 | -10 | p1, p2 (drain feeds) | 0.806 |
| fs_m40 | -10 | feed and copy into h | 0.553 |
| fs_m40 | -10 | feed into d3 | 1.180 |
| fs_m40 | -10 | ib pin (replica) | 0.451 |
| fs_m40 | +0 | m1 (follower) | 0.348 |
| fs_m40 | +0 | m2 (follower) | 0.365 |
| fs_m40 | +0 | m3 (down device) | 0.141 |
| fs_m40 | +0 | m5 (feedback) | 0.066 |
| fs_m40 | +0 | m6 (feedback) | 0.049 |
| fs_m40 | +0 | p1, p2 (drain feeds) | 0.836 |
| fs_m40 | +0 | feed and copy into h | 0.552 |
| fs_m40 | +0 | feed into d3 | 1.059 |
| fs_m40 | +0 | ib pin (replica) | 0.451 |
| fs_m40 | +10 | m1 (follower) | 0.384 |
| fs_m40 | +10 | m2 (follower) | 0.238 |
| fs_m40 | +10 | m3 (down device) | 0.041 |
| fs_m40 | +10 | m5 (feedback) | 0.030 |
| fs_m40 | +10 | m6 (feedback) | 0.175 |
| fs_m40 | +10 | p1, p2 (drain feeds) | 0.816 |
| fs_m40 | +10 | feed and copy into h | 0.309 |
| fs_m40 | +10 | feed into d3 | 1.180 |
| fs_m40 | +10 | ib pin (replica) | 0.451 |
| fs_125 | -10 | m1 (follower) | -0.050 |
| fs_125 | -10 | m2 (follower) | 0.199 |
| fs_125 | -10 | m3 (down device) | -0.105 |
| fs_125 | -10 | m5 (feedback) | 0.225 |
| fs_125 | -10 | m6 (feedback) | -0.024 |
| fs_125 | -10 | p1, p2 (drain feeds) | 0.812 |
| fs_125 | -10 | feed and copy into h | 0.326 |
| fs_125 | -10 | feed into d3 | 0.940 |
| fs_125 | -10 | ib pin (replica) | 0.280 |
| fs_125 | +0 | m1 (follower) | -0.009 |
| fs_125 | +0 | m2 (follower) | 0.014 |
| fs_125 | +0 | m3 (down device) | 0.087 |
| fs_125 | +0 | m5 (feedback) | 0.184 |
| fs_125 | +0 | m6 (feedback) | 0.161 |
| fs_125 | +0 | p1, p2 (drain feeds) | 0.852 |
| fs_125 | +0 | feed and copy into h | 0.311 |
| fs_125 | +0 | feed into d3 | 0.779 |
| fs_125 | +0 | ib pin (replica) | 0.280 |
| fs_125 | +10 | m1 (follower) | 0.041 |
| fs_125 | +10 | m2 (follower) | -0.177 |
| fs_125 | +10 | m3 (down device) | -0.040 |
| fs_125 | +10 | m5 (feedback) | 0.134 |
| fs_125 | +10 | m6 (feedback) | 0.352 |
| fs_125 | +10 | p1, p2 (drain feeds) | 0.826 |
| fs_125 | +10 | feed and copy into h | -0.039 |
| fs_125 | +10 | feed into d3 | 0.940 |
| fs_125 | +10 | ib pin (replica) | 0.280 |

### Inversion

Target: inversion coefficient of every loop device at least 4 at its smallest current, 2.5 uA. Verdict: met, worst 5.969 at ff_125, m3a.

| corner | device | current (uA) | IC |
|---|---|---|---|
| tt_27 | m1 | 10.000 | 28.388 |
| tt_27 | m2a | 10.000 | 28.388 |
| tt_27 | m3a | 2.500 | 7.097 |
| tt_27 | m4a | 2.500 | 7.097 |
| tt_m40 | m1 | 10.000 | 33.918 |
| tt_m40 | m2a | 10.000 | 33.918 |
| tt_m40 | m3a | 2.500 | 8.479 |
| tt_m40 | m4a | 2.500 | 8.479 |
| tt_125 | m1 | 10.000 | 23.998 |
| tt_125 | m2a | 10.000 | 23.998 |
| tt_125 | m3a | 2.500 | 5.999 |
| tt_125 | m4a | 2.500 | 5.999 |
| ss_m40 | m1 | 10.000 | 34.134 |
| ss_m40 | m2a | 10.000 | 34.134 |
| ss_m40 | m3a | 2.500 | 8.534 |
| ss_m40 | m4a | 2.500 | 8.534 |
| ss_125 | m1 | 10.000 | 24.125 |
| ss_125 | m2a | 10.000 | 24.125 |
| ss_125 | m3a | 2.500 | 6.031 |
| ss_125 | m4a | 2.500 | 6.031 |
| ff_m40 | m1 | 10.000 | 33.708 |
| ff_m40 | m2a | 10.000 | 33.708 |
| ff_m40 | m3a | 2.500 | 8.427 |
| ff_m40 | m4a | 2.500 | 8.427 |
| ff_125 | m1 | 10.000 | 23.875 |
| ff_125 | m2a | 10.000 | 23.875 |
| ff_125 | m3a | 2.500 | 5.969 |
| ff_125 | m4a | 2.500 | 5.969 |
| sf_m40 | m1 | 10.000 | 33.782 |
| sf_m40 | m2a | 10.000 | 33.782 |
| sf_m40 | m3a | 2.500 | 8.446 |
| sf_m40 | m4a | 2.500 | 8.446 |
| sf_125 | m1 | 10.000 | 23.944 |
| sf_125 | m2a | 10.000 | 23.944 |
| sf_125 | m3a | 2.500 | 5.986 |
| sf_125 | m4a | 2.500 | 5.986 |
| fs_m40 | m1 | 10.000 | 34.068 |
| fs_m40 | m2a | 10.000 | 34.068 |
| fs_m40 | m3a | 2.500 | 8.517 |
| fs_m40 | m4a | 2.500 | 8.517 |
| fs_125 | m1 | 10.000 | 24.060 |
| fs_125 | m2a | 10.000 | 24.060 |
| fs_125 | m3a | 2.500 | 6.015 |
| fs_125 | m4a | 2.500 | 6.015 |

### Body

Target: each loop pair on one source node, so the threshold shifts cancel exactly. Verdict: met, worst 1.110e-13 at tt_27, -10.

| corner | Iin (uA) | VSB m1 = m4 (V) | VSB m2 = m3 (V) | residual (mV) |
|---|---|---|---|---|
| tt_27 | -10 | 0.208 | 0.091 | 1.110e-13 |
| tt_27 | +0 | 0.208 | 0.209 | 1.110e-13 |
| tt_27 | +10 | 0.208 | 0.332 | 1.110e-13 |
| tt_m40 | -10 | 0.154 | 0.055 | 0.000 |
| tt_m40 | +0 | 0.154 | 0.154 | 1.110e-13 |
| tt_m40 | +10 | 0.154 | 0.254 | 0.000 |
| tt_125 | -10 | 0.303 | 0.159 | 0.000 |
| tt_125 | +0 | 0.303 | 0.303 | 0.000 |
| tt_125 | +10 | 0.303 | 0.458 | 0.000 |
| ss_m40 | -10 | 0.157 | 0.058 | 0.000 |
| ss_m40 | +0 | 0.157 | 0.157 | 1.110e-13 |
| ss_m40 | +10 | 0.157 | 0.258 | 1.110e-13 |
| ss_125 | -10 | 0.309 | 0.165 | 0.000 |
| ss_125 | +0 | 0.309 | 0.309 | 1.110e-13 |
| ss_125 | +10 | 0.309 | 0.465 | 0.000 |
| ff_m40 | -10 | 0.151 | 0.052 | 0.000 |
| ff_m40 | +0 | 0.151 | 0.151 | 1.110e-13 |
| ff_m40 | +10 | 0.151 | 0.250 | 1.110e-13 |
| ff_125 | -10 | 0.297 | 0.154 | 5.551e-14 |
| ff_125 | +0 | 0.297 | 0.297 | 0.000 |
| ff_125 | +10 | 0.297 | 0.451 | 0.000 |
| sf_m40 | -10 | 0.150 | 0.051 | 0.000 |
| sf_m40 | +0 | 0.150 | 0.150 | 0.000 |
| sf_m40 | +10 | 0.150 | 0.249 | 1.110e-13 |
| sf_125 | -10 | 0.295 | 0.151 | 0.000 |
| sf_125 | +0 | 0.295 | 0.295 | 5.551e-14 |
| sf_125 | +10 | 0.295 | 0.449 | 5.551e-14 |
| fs_m40 | -10 | 0.159 | 0.059 | 0.000 |
| fs_m40 | +0 | 0.159 | 0.159 | 0.000 |
| fs_m40 | +10 | 0.159 | 0.259 | 1.110e-13 |
| fs_125 | -10 | 0.312 | 0.167 | 1.110e-13 |
| fs_125 | +0 | 0.312 | 0.312 | 0.000 |
| fs_125 | +10 | 0.312 | 0.467 | 0.000 |

### Offset

Target: sigma of Iout at zero input under 0.11 uA at ff_m40 and ss_m40. Verdict: missed, worst 0.268 at ff_m40.

| corner | squarer standing sigma (uA) | output copies sigma (uA) | sigma (uA) |
|---|---|---|---|
| ss_m40 | 0.147 | 0.163 | 0.265 |
| ff_m40 | 0.149 | 0.166 | 0.268 |

### Dead zone

Target: each squarer output stays positive at zero input at 3 sigma. Verdict: met, worst 1.038 at ff_m40.

| corner | standing (uA) | systematic (uA) | 3 sigma (uA) | least output (uA) |
|---|---|---|---|---|
| tt_27 | 1.500 | -0.045 | 0.374 | 1.081 |
| tt_m40 | 1.500 | -0.009 | 0.444 | 1.047 |
| tt_125 | 1.500 | -0.103 | 0.306 | 1.091 |
| ss_m40 | 1.500 | -0.002 | 0.442 | 1.056 |
| ss_125 | 1.500 | -0.096 | 0.305 | 1.099 |
| ff_m40 | 1.500 | -0.016 | 0.446 | 1.038 |
| ff_125 | 1.500 | -0.109 | 0.307 | 1.084 |
| sf_m40 | 1.500 | -0.007 | 0.443 | 1.050 |
| sf_125 | 1.500 | -0.100 | 0.305 | 1.094 |
| fs_m40 | 1.500 | -0.011 | 0.445 | 1.045 |
| fs_125 | 1.500 | -0.105 | 0.307 | 1.088 |

### Poles

Target: every node's pole at least 100 MHz at ss_125 and sf_125. Verdict: missed, worst 10.981 at ss_125, pin iy.

| corner | node | pole (MHz) |
|---|---|---|
| ss_125 | pin ix | 20.441 |
| ss_125 | pin iy | 10.981 |
| ss_125 | ix inversion | 14.238 |
| ss_125 | iy inversion | 29.110 |
| ss_125 | h | 13.439 |
| ss_125 | d3 | 28.084 |
| ss_125 | x2 (follower loop) | 394.083 |
| ss_125 | x1 (follower loop) | 305.509 |
| ss_125 | inverter | 144.965 |
| sf_125 | pin ix | 20.508 |
| sf_125 | pin iy | 10.993 |
| sf_125 | ix inversion | 14.253 |
| sf_125 | iy inversion | 29.207 |
| sf_125 | h | 13.467 |
| sf_125 | d3 | 28.223 |
| sf_125 | x2 (follower loop) | 398.092 |
| sf_125 | x1 (follower loop) | 308.246 |
| sf_125 | inverter | 145.854 |

The follower loops are given as their feedback device's gm over the gate and drain capacitance at the follower's drain, which is the loop's unity-gain frequency.

### Supply

Target: every branch from vdd summed at the worst grid point under 135 uA. Verdict: missed, worst 179.500 at Ix (uA) 5, Iy (uA) -5.

| Ix (uA) | Iy (uA) | total (uA) |
|---|---|---|
| 5.000 | -5.000 | 179.500 |

Branches at the worst point: ib source of the bench 10, mrp 2.5, p1 10, pxs 6, pxd 11, pxc 22, myd 11, myc 33, p2a 10, pd3a 8.5, pha 8.5, mda 1.5, mca 1.5, moa 1.5, p2b 10, pd3b 20.5, phb 0, mdb 4, mcb 4, mob 4.

### Input shift

Target: nonlinearity from the 3 sigma shift of Iin at most 1 % of full scale. Verdict: missed, worst 8.017 at ff_m40.

| corner | shift sigma (uA) | output error at the edge (uA) | nonlinearity (%) |
|---|---|---|---|
| tt_27 | 0.112 | 0.168 | 6.724 |
| tt_m40 | 0.133 | 0.199 | 7.976 |
| tt_125 | 0.092 | 0.138 | 5.513 |
| ss_m40 | 0.132 | 0.198 | 7.935 |
| ss_125 | 0.091 | 0.137 | 5.488 |
| ff_m40 | 0.134 | 0.200 | 8.017 |
| ff_125 | 0.092 | 0.138 | 5.538 |
| sf_m40 | 0.133 | 0.199 | 7.959 |
| sf_125 | 0.092 | 0.138 | 5.501 |
| fs_m40 | 0.133 | 0.200 | 7.991 |
| fs_125 | 0.092 | 0.138 | 5.525 |

### Gate area

Target: gate area that the offset ledger needs under 2500 um2. Verdict: missed, worst 2619.657 at all devices.

| group | gate area (um2) |
|---|---|
| dc | 264.000 |
| follower | 16.000 |
| loop | 112.000 |
| signal | 50.000 |
| all | 442.000 |
| needed by the offset ledger | 2619.657 |

The needed area is 1.05 of the 2500 um2 row and 1.75 of the 1500 um2 stretch row, before any routing, rings or spacing.

## Misses

These ledgers miss their targets with the topology and sizes above. They stay missed until the design changes, and no target is eased.

- headroom: worst -0.226 at sf_125, +10, m2 (follower) (every saturation margin at least 50 mV)
- offset: worst 0.268 at ff_m40 (sigma of Iout at zero input under 0.11 uA at ff_m40 and ss_m40)
- poles: worst 10.981 at ss_125, pin iy (every node's pole at least 100 MHz at ss_125 and sf_125)
- supply: worst 179.500 at Ix (uA) 5, Iy (uA) -5 (every branch from vdd summed at the worst grid point under 135 uA)
- input shift: worst 8.017 at ff_m40 (nonlinearity from the 3 sigma shift of Iin at most 1 % of full scale)
- gate area: worst 2619.657 at all devices (gate area that the offset ledger needs under 2500 um2)
