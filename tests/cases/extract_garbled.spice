* extract_garbled.spice  a capacitor value that is not a number
.subckt cell VDD VSS IN OUT
X1 OUT IN VSS VSS sg13_hv_nmos w=1u l=4u
C1 OUT VSS one.f
.ends
