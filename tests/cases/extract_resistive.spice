* extract_resistive.spice  a wire resistor on a drain, as a resistive extraction writes it
.subckt cell VDD VSS IN OUT
X1 OUT_1 IN VSS VSS sg13_hv_nmos w=1u l=4u
R1 OUT_1 OUT 12.5
C1 OUT VSS 1f
.ends
