* margins check case
.subckt bias VDD VSS BIAS
XMN1 BIAS BIAS VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMP2 BIAS BIAS VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMD3 BIAS BIAS VDD VDD sg13_hv_pmos w=1u l=1u ng=1
.ends
