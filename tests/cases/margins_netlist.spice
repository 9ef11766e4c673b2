* margins check case
.subckt amp VDD VSS IN OUT
XMN1 OUT IN TAIL VSS sg13_hv_nmos w=1u l=1u ng=1
XMP2 OUT BIAS VDD VDD sg13_hv_pmos
+ w=1u l=1u ng=1
XR1 TAIL VSS VSS rppd w=0.5u l=1u b=0
xbias VDD VSS BIAS bias
.ends

.subckt bias VDD VSS BIAS
XMD3 BIAS BIAS VDD VDD sg13_hv_pmos w=1u l=1u ng=1
.ends
