* Resistor pair test cell
.subckt resistor_pair A1 B1 A2 B2 VSS
XR1 A1 B1 VSS rppd w=0.5u l=5u m=1 b=0
XR2 A2 B2 VSS rhigh w=0.5u l=5u m=1 b=0
.ends resistor_pair
