* test input: vxvy for a run from the schematic, without its .temp line
**.subckt vxvy
VDD VDD GND {vdd}
VY Y GND dc {vdd/2} ac 1
XDUT VDD GND Y X Z ccii
CX X GND 1p m=1
VIZ HOLD Z 0
VHOLD HOLD GND {vdd/2}
**** begin user architecture code


.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=3.3




.options reltol=1e-6 vntol=1e-9
.control
set num_threads=1
op
let offset = v(x) - v(y)
let offset_abs = abs(offset)
print offset offset_abs

ac dec 50 1 10g
let gain = v(x) / v(y)
let gain_re = real(gain)
let gain_mag = abs(gain)
let target = gain_mag[0] / sqrt(2)
meas ac gain_1k find gain_re at=1k
meas ac bw when gain_mag=$&target fall=1
.endc


**** end user architecture code
**.ends

* expanding   symbol:  ccii.sym # of pins=5
.subckt ccii VDD VSS Y X Z
*.iopin VDD
*.iopin VSS
*.ipin Y
*.iopin X
*.opin Z
XMP5 A VBP VDD VDD sg13_hv_pmos w=55.84u l=4u ng=8
XMP1 VSS Y A A sg13_hv_pmos w=149.94u l=1u ng=18
XMN2 VDD Y B B sg13_hv_nmos w=34.48u l=1u ng=4
XMN6 B VBN VSS VSS sg13_hv_nmos w=34.48u l=1u ng=4
XMN4 DP A X X sg13_hv_nmos w=68.96u l=1u ng=8
XMP3 DN B X X sg13_hv_pmos w=299.88u l=1u ng=36
XMP7 P7 DP VDD VDD sg13_hv_pmos w=58.29u l=4u ng=6
XMP9 DP VCP P7 VDD sg13_hv_pmos w=58.29u l=1u ng=6
XMP8 P8 DP VDD VDD sg13_hv_pmos w=58.29u l=4u ng=6
XMP10 Z VCP P8 VDD sg13_hv_pmos w=58.29u l=1u ng=6
XMN9 DN VCN N7 VSS sg13_hv_nmos w=42.84u l=1u ng=6
XMN7 N7 DN VSS VSS sg13_hv_nmos w=42.84u l=10u ng=6
XMN10 Z VCN N8 VSS sg13_hv_nmos w=42.84u l=1u ng=6
XMN8 N8 DN VSS VSS sg13_hv_nmos w=42.84u l=10u ng=6
XMPB VCN VBP VDD VDD sg13_hv_pmos w=13.96u l=4u ng=2
XMNC VCN VCN VSS VSS sg13_hv_nmos w=1.125u l=10u ng=1
XMPC VCP VCP VDD VDD sg13_hv_pmos w=0.675u l=2u ng=1
XMNB VCP VBN VSS VSS sg13_hv_nmos w=8.62u l=1u ng=1
xref VDD VSS VBN VBP VBN ccii_ref
.ends


* expanding   symbol:  ccii_ref.sym # of pins=5
.subckt ccii_ref VDD VSS VBN VBP RET
*.iopin VDD
*.iopin VSS
*.opin VBN
*.opin VBP
*.iopin RET
XMPR1 RET VBP VDD VDD sg13_hv_pmos w=27.92u l=4u ng=4
XMPR2 VBP VBP VDD VDD sg13_hv_pmos w=27.92u l=4u ng=4
XMNR1 VBN VBN VSS VSS sg13_hv_nmos w=17.24u l=1u ng=2
XMNR2 VBP VBN RS VSS sg13_hv_nmos w=68.96u l=1u ng=8
XRB1 RS RB1 VSS rppd w=0.5u l=3.730u b=0
XRB2 RB1 RB2 VSS rppd w=0.5u l=3.730u b=0
XRB3 RB2 RB3 VSS rppd w=0.5u l=3.730u b=0
XRB4 RB3 RB4 VSS rppd w=0.5u l=3.730u b=0
XRB5 RB4 RB5 VSS rppd w=0.5u l=3.730u b=0
XRB6 RB5 VSS VSS rppd w=0.5u l=3.730u b=0
XMS1 VBP VBP S1 VSS sg13_hv_nmos w=0.5u l=10u ng=1
XMS2 S1 S1 VBN VSS sg13_hv_nmos w=0.5u l=10u ng=1
.ends

.GLOBAL GND
.end
