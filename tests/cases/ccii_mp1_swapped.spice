* test input derived from xschem/ccii.spice with the drain and source of MP1 swapped (an equivalent netlist, not a fault)
.subckt ccii VDD VSS Y X Z
*.PININFO VDD:B VSS:B Y:I X:B Z:O
XR5 VDD S5 VSS rppd w=0.5u l=57.840u b=0
XMP5 A VBP S5 VDD sg13_hv_pmos w=55.84u l=4u ng=8
XMP1 A Y VSS A sg13_hv_pmos w=652.05u l=2u ng=90
XMN2C VDD A D2 D2 sg13_hv_nmos w=16.77u l=1u ng=2
XMN2 D2 Y B B sg13_hv_nmos w=144u l=5u ng=16
XMN6 B VBN S6 VSS sg13_hv_nmos w=30.46u l=4u ng=4
XR6 S6 VSS VSS rppd w=0.5u l=22.810u b=0
XMN4 DP A X X sg13_hv_nmos w=216u l=5u ng=24
XMP3 DN B X X sg13_hv_pmos w=978.075u l=2u ng=135
XR7 VDD SP7 VSS rppd w=2u l=61.185u b=0
XMP7 P7 DP SP7 VDD sg13_hv_pmos w=120u l=3u ng=24
XMP9 DP VCP P7 VDD sg13_hv_pmos w=120u l=1u ng=24
XR8 VDD SP8 VSS rppd w=2u l=61.185u b=0
XMP8 P8 DP SP8 VDD sg13_hv_pmos w=120u l=3u ng=24
XMP10 Z VCP P8 VDD sg13_hv_pmos w=120u l=1u ng=24
XMN9 DN VCN N7 VSS sg13_hv_nmos w=36u l=1u ng=6
XMN7 N7 DN SN7 VSS sg13_hv_nmos w=36u l=4u ng=6
XRN7 SN7 VSS VSS rppd w=2u l=61.185u b=0
XMN10 Z VCN N8 VSS sg13_hv_nmos w=36u l=1u ng=6
XMN8 N8 DN SN8 VSS sg13_hv_nmos w=36u l=4u ng=6
XRN8 SN8 VSS VSS rppd w=2u l=61.185u b=0
XRPB VDD SPB VSS rppd w=0.5u l=116.225u b=0
XMPB VCN VBP SPB VDD sg13_hv_pmos w=27.92u l=4u ng=4
XMNC VCN VCN CN VSS sg13_hv_nmos w=12u l=1u ng=2
XRCN CN VSS VSS rppd w=0.5u l=182.395u b=0
XRCP VDD CP VSS rppd w=0.5u l=174.610u b=0
XMPC VCP VCP CP VDD sg13_hv_pmos w=40u l=1u ng=8
XMNB VCP VBN SNB VSS sg13_hv_nmos w=15.23u l=4u ng=2
XRNB SNB VSS VSS rppd w=0.5u l=46.165u b=0
xref VDD VSS VBN VBP VBN ccii_ref
.ends

* expanding   symbol:  ccii_ref.sym # of pins=5
.subckt ccii_ref VDD VSS VBN VBP RET
*.PININFO VDD:B VSS:B VBN:O VBP:O RET:B
XRPR1 VDD SR1 VSS rppd w=0.5u l=116.225u b=0
XMPR1 RET VBP SR1 VDD sg13_hv_pmos w=27.92u l=4u ng=4
XRPR2 VDD SR2 VSS rppd w=0.5u l=116.225u b=0
XMPR2 VBP VBP SR2 VDD sg13_hv_pmos w=27.92u l=4u ng=4
XMNR1 VBN VBN SNR1 VSS sg13_hv_nmos w=15.23u l=4u ng=2
XRNR1 SNR1 VSS VSS rppd w=0.5u l=46.165u b=0
XMNR2 VBP VBN RS VSS sg13_hv_nmos w=60.92u l=4u ng=8
XRB1 RS RB1 VSS rppd w=0.5u l=13.165u b=0
XRB2 RB1 RB2 VSS rppd w=0.5u l=13.165u b=0
XRB3 RB2 RB3 VSS rppd w=0.5u l=13.165u b=0
XRB4 RB3 RB4 VSS rppd w=0.5u l=13.165u b=0
XRB5 RB4 RB5 VSS rppd w=0.5u l=13.165u b=0
XRB6 RB5 VSS VSS rppd w=0.5u l=13.165u b=0
XMS1 VBP VBP S1 VSS sg13_hv_nmos w=0.5u l=10u ng=1
XMS2 S1 S1 VBN VSS sg13_hv_nmos w=0.5u l=10u ng=1
.ends
