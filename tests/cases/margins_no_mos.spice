* margins check case
.subckt divider TOP VSS MID
XR1 TOP MID VSS rppd w=0.5u l=1u b=0
XR2 MID VSS VSS rppd w=0.5u l=1u b=0
.ends
