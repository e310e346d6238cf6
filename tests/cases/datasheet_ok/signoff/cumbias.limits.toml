# Datasheet case: three corners and one row of each kind

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_rhigh"
process = "ss"
res = "wcs"
cap = "wcs"
vdd = 3.3
temp = 27

[[corner]]
name = "ff_rlow"
process = "ff"
res = "bcs"
cap = "bcs"
vdd = 3.3
temp = 27

[[spec]]
name = "dc_gain"
about = "DC open-loop gain"
figure = "loop.dc_gain_db"
cell = "cumbias_amp"
min = 60
unit = "dB"
at = {temp = [0, 27, 120]}

[[spec]]
name = "ugf"
about = "Unity-gain frequency"
figure = "loop.ugf_mhz"
cell = "cumbias_amp"
min = 15
unit = "MHz"
at = {temp = [0, 27, 120]}

[[spec]]
name = "supply_current"
about = "Total supply current, load current included"
figure = "supply.idd_ua"
cell = "cumbias_amp"
max = 600
unit = "uA"
at = {temp = [0, 120]}

[[spec]]
name = "iref_value"
about = "Summed reference current"
figure = "iref.iref_ua"
cell = "cumbias_ref"
min = 5
max = 20
unit = "uA"

[[spec]]
name = "slew_rate"
about = "Slew rate, slower edge"
figure = "step.slew_vus"
cell = "cumbias_amp"
min = 10
unit = "V/us"
stretch = true
at = {temp = [27]}

[[spec]]
name = "iref_line"
about = "Reference current change with supply from 3.0 V to 3.6 V, per volt"
figure = "iref.line_pct_v"
cell = "cumbias_ref"
max = 0.1
unit = "%/V"
stretch = true

[[spec]]
name = "amp_area"
about = "Central block area"
figure = "cumbias_amp.area_um2"
unit = "um2"
stretch = true
