# Reference design frozen for the render and layout tests, first written by `cumbias size bias --tc-window 0:120`
kit = "ihp-sg13g2"

# Unit devices in um
[unit]
nmos = {w = 4.00, l = 4.00, ng = 1}
pmos = {w = 4.00, l = 2.00, ng = 1}

# Unit counts: the NTC mirror and its copy set the NTC weight, and the outputs repeat the PMOS unit
[units]
ntc_mirror = 3
ntc_copy = 2
ptc_mirror = 1
ptc_diode = 1
ptc_wide = 4
sum = 2
source = 3

# Devices drawn whole, in um; the compensation is a cap_cmim on g2
[ntc]
wide = {w = 20.00, l = 2.00, ng = 2}
feedback = {w = 4.00, l = 2.00, ng = 1}
r0 = {w = 1.00, l = 13.50, segments = 20}
compensation = {w = 15.00, l = 15.00}

[ptc]
cascode = {w = 8.00, l = 1.00, ng = 2}
rp = {w = 1.00, l = 22.45, segments = 6}

[output]
cascode = {w = 4.00, l = 1.00, ng = 1}

[cascode_bias]
nmos = {w = 1.00, l = 4.00, ng = 1}
pmos = {w = 1.00, l = 2.00, ng = 1}

[startup]
injector = {w = 0.30, l = 4.00, ng = 1}
holder = {w = 0.30, l = 10.00, ng = 1}
ntc_sense = {w = 2.00, l = 4.00, ng = 2}
ptc_sense = {w = 8.00, l = 4.00, ng = 2}

# Running node voltages in V at tt and 27 C
[operating_point]
pg1 = 2.3110
g2 = 1.8281
r0 = 0.7185
pg2 = 2.3096
ng2 = 0.8545
rp = 0.1195
n1 = 0.9180
po = 2.3129
nc = 1.5183
pc = 1.4685
sg1 = 0.0505
sg2 = 0.0571

# Prediction of this design, its branch runs' figures without the output stage's slope and the box, kept
# fixed for the accuracy tests
[prediction]
window = [0, 120]
ntc_weight = 0.6667
tt = {ntc_ua = 6.75, ntc_ppm = -1374.3, ptc_ua = 3.40, ptc_ppm = 2601.5, out_0c_ua = 10.02, out_ua = 10.02, out_120c_ua = 10.02}
ss_rhigh = {ntc_ua = 6.52, ntc_ppm = -1315.3, ptc_ua = 3.00, ptc_ppm = 2581.7, out_0c_ua = 9.38, out_ua = 9.38, out_120c_ua = 9.38}
ff_rlow = {ntc_ua = 7.01, ntc_ppm = -1447.9, ptc_ua = 3.91, ptc_ppm = 2622.4, out_0c_ua = 10.79, out_ua = 10.79, out_120c_ua = 10.79}
ss_rlow = {ntc_ua = 8.15, ntc_ppm = -1229.9, ptc_ua = 4.15, ptc_ppm = 2661.0, out_0c_ua = 12.18, out_ua = 12.18, out_120c_ua = 12.18}
ff_rhigh = {ntc_ua = 5.59, ntc_ppm = -1545.9, ptc_ua = 2.84, ptc_ppm = 2563.1, out_0c_ua = 8.30, out_ua = 8.30, out_120c_ua = 8.30}

# Branch runs of this design over 0 to 120 C: currents at 27 C in uA, end-point slopes of the branches and of the output stage's gain, and the box coefficient of the output, in ppm/C
[branch_runs]
window = [0, 120]
ntc_weight = 0.6667
tt = {ntc_ua = 6.75, ntc_ppm = -1374.3, ptc_ua = 3.40, ptc_ppm = 2601.5, gain_ppm = 43.2, out_ua = 10.02, box_ppm = 10.6}
ss_rhigh = {ntc_ua = 6.52, ntc_ppm = -1315.3, ptc_ua = 3.00, ptc_ppm = 2581.7, gain_ppm = 44.0, out_ua = 9.38, box_ppm = 42.9}
ff_rlow = {ntc_ua = 7.01, ntc_ppm = -1447.9, ptc_ua = 3.91, ptc_ppm = 2622.4, gain_ppm = 42.0, out_ua = 10.79, box_ppm = 52.0}
ss_rlow = {ntc_ua = 8.15, ntc_ppm = -1229.9, ptc_ua = 4.15, ptc_ppm = 2661.0, gain_ppm = 45.6, out_ua = 12.18, box_ppm = 128.3}
ff_rhigh = {ntc_ua = 5.59, ntc_ppm = -1545.9, ptc_ua = 2.84, ptc_ppm = 2563.1, gain_ppm = 36.3, out_ua = 8.30, box_ppm = 126.5}
