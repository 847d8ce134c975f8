* extract_layout.spice  the same cell as the layout gives it, one finger a device
.subckt cell VDD VSS IN OUT
X$1 \$3 IN VSS VSS sg13_hv_nmos w=1e-06 l=4e-06 as=3.4e-13 ad=1.9e-13 ps=2.68e-06 pd=1.38e-06
X$2 VSS IN \$3 VSS sg13_hv_nmos w=2e-06 l=4e-06 as=1.9e-13 ad=3.4e-13 ps=1.38e-06 pd=2.68e-06
X$3 \$3 IN VDD VDD sg13_hv_pmos w=2e-06 l=1e-06
X$4 OUT \$3 VSS VSS sg13_hv_nmos w=1e-06 l=4e-06
X$5 OUT \$3 VDD VDD sg13_hv_pmos w=2e-06 l=1e-06
Cext_1 \$3 VSS 2.5f
Cext_2 \$3 OUT 0.4f
.ENDS cell
