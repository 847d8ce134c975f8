* extract_fingers.spice  fingers of one device, drawn in both orientations and widths
.subckt cell VDD VSS IN OUT
X$1 OUT IN VSS VSS sg13_hv_nmos w=1e-06 l=4e-06 as=3.4e-13 ad=1.9e-13 ps=2.68e-06 pd=1.38e-06
X$2 VSS IN OUT VSS sg13_hv_nmos w=2e-06 l=4e-06 as=1.9e-13 ad=4.4e-13
+ ps=1.38e-06 pd=4.68e-06
X$3 OUT IN VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.1p ad=0.12p ps=1.1u pd=1.3u
X$4 OUT IN VDD VDD sg13_hv_pmos w=2u l=1u as=0.5p ad=0.5p ps=4u pd=4u
X$5 VDD VDD VDD VDD sg13_hv_pmos w=4u l=1u as=1p ad=1p ps=8u pd=8u
Cext_1 OUT VSS 1.5f
Cext_2 VSS OUT 0.5f
Cext_3 \$9 IN 2f
Cext_4 VSS VSS 3f
.ENDS cell
