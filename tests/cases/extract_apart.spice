* extract_apart.spice  devices that share nets but must stay apart
.subckt cell VDD VSS IN OUT
X1 OUT IN VSS VSS sg13_hv_nmos w=1u l=4u
X2 OUT IN VSS VSS sg13_hv_nmos w=1u l=8u
X3 OUT IN VSS VDD sg13_hv_nmos w=1u l=4u
X4 OUT IN mid VSS sg13_hv_nmos w=1u l=4u
X5 mid IN VSS VSS sg13_hv_nmos w=1u l=4u
X6 OUT VDD VSS VSS sg13_hv_nmos w=1u l=4u
.ends
