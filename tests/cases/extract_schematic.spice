* extract_schematic.spice  a two-stage cell with inner nets named
.subckt cell VDD VSS IN OUT
XMN1 mid IN VSS VSS sg13_hv_nmos w=3u l=4u ng=2
XMP1 mid IN VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XMN2 OUT mid VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMP2 OUT mid VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XMD1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=4u ng=1
.ends
