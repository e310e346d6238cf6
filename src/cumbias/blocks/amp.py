"""Central block"""

# Layout: ports in order, the parts left to right, and the top net that each part's port reaches
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IREF"]
PLACED = ("cumbias_opamp", "cumbias_ref")
NETS = {"cumbias_opamp": {"VDD": "VDD", "VSS": "VSS", "INP": "INP", "INN": "INN", "OUT": "OUT", "IBIAS": "ibias"},
        "cumbias_ref": {"VDD": "VDD", "VSS": "VSS", "IOUT_AMP": "ibias", "IOUT_DIST": "IREF"}}
