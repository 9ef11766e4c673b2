v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm reference, K = 4, with R_B of rppd units and a two-diode start-up} -240 -380 0 0 0.4 0.4 {}
T {RET is the drain of MPR1. The conveyor ties it to VBN; the start-up bench breaks the loop there.} -240 -340 0 0 0.25 0.25 {}
C {iopin.sym} -220 -280 0 0 {name=p1 lab=VDD}
C {iopin.sym} -220 -250 0 0 {name=p2 lab=VSS}
C {opin.sym} -160 0 0 1 {name=p3 lab=VBN}
C {opin.sym} 420 -80 0 0 {name=p4 lab=VBP}
C {iopin.sym} 20 -90 0 0 {name=p5 lab=RET}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MPR1 l="tcleval([ccii_l MPR1])" w="tcleval([ccii_w MPR1])" ng="tcleval([ccii_ng MPR1])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 -180 0 1 {name=l_MPR1_s lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l_MPR1_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=MPR2 l="tcleval([ccii_l MPR2])" w="tcleval([ccii_w MPR2])" ng="tcleval([ccii_ng MPR2])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 320 -180 0 1 {name=l_MPR2_s lab=VDD}
C {lab_pin.sym} 320 -150 0 1 {name=l_MPR2_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MNR1 l="tcleval([ccii_l MNR1])" w="tcleval([ccii_w MNR1])" ng="tcleval([ccii_ng MNR1])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 80 0 1 {name=l_MNR1_s lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l_MNR1_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 50 0 0 {name=MNR2 l="tcleval([ccii_l MNR2])" w="tcleval([ccii_w MNR2])" ng="tcleval([ccii_ng MNR2])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 320 50 0 1 {name=l_MNR2_b lab=VSS}
C {lab_pin.sym} 320 80 0 1 {name=l_MNR2_s lab=RS}
N 320 -120 320 -80 {lab=VBP}
N 320 -80 320 20 {lab=VBP}
N 260 -80 320 -80 {lab=VBP}
N 320 -80 420 -80 {lab=VBP}
N 280 -150 260 -150 {lab=VBP}
N 260 -150 260 -80 {lab=VBP}
N 260 -220 260 -150 {lab=VBP}
N -20 -150 -60 -150 {lab=VBP}
N -60 -150 -60 -220 {lab=VBP}
N -60 -220 260 -220 {lab=VBP}
N 260 -220 620 -220 {lab=VBP}
N 20 -120 20 -90 {lab=RET}
N 20 0 20 20 {lab=VBN}
N -60 0 20 0 {lab=VBN}
N -60 0 -60 50 {lab=VBN}
N -60 50 -20 50 {lab=VBN}
N 20 0 240 0 {lab=VBN}
N 240 0 240 50 {lab=VBN}
N 240 50 280 50 {lab=VBN}
N -160 0 -60 0 {lab=VBN}
N 320 80 320 110 {lab=RS}
C {sg13g2_pr/rppd.sym} 320 140 0 0 {name=RB1 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
N 320 170 320 200 {lab=RB1}
C {lab_pin.sym} 320 170 0 1 {name=l_RB1 lab=RB1}
C {sg13g2_pr/rppd.sym} 320 230 0 0 {name=RB2 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
N 320 260 320 290 {lab=RB2}
C {lab_pin.sym} 320 260 0 1 {name=l_RB2 lab=RB2}
C {sg13g2_pr/rppd.sym} 320 320 0 0 {name=RB3 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
N 320 350 320 380 {lab=RB3}
C {lab_pin.sym} 320 350 0 1 {name=l_RB3 lab=RB3}
C {sg13g2_pr/rppd.sym} 320 410 0 0 {name=RB4 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
N 320 440 320 470 {lab=RB4}
C {lab_pin.sym} 320 440 0 1 {name=l_RB4 lab=RB4}
C {sg13g2_pr/rppd.sym} 320 500 0 0 {name=RB5 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
N 320 530 320 560 {lab=RB5}
C {lab_pin.sym} 320 530 0 1 {name=l_RB5 lab=RB5}
C {sg13g2_pr/rppd.sym} 320 590 0 0 {name=RB6 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 320 620 0 1 {name=l_rb_vss lab=VSS}
T {R_B} 360 120 0 0 0.3 0.3 {}
T {start-up} 560 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -40 0 0 {name=MS1 l="tcleval([ccii_l MS1])" w="tcleval([ccii_w MS1])" ng="tcleval([ccii_ng MS1])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 620 -40 0 1 {name=l_MS1_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 90 0 0 {name=MS2 l="tcleval([ccii_l MS2])" w="tcleval([ccii_w MS2])" ng="tcleval([ccii_ng MS2])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 620 90 0 1 {name=l_MS2_b lab=VSS}
C {lab_pin.sym} 620 120 0 1 {name=l_MS2_s lab=VBN}
N 620 -220 620 -90 {lab=VBP}
N 620 -90 620 -70 {lab=VBP}
N 560 -90 620 -90 {lab=VBP}
N 560 -90 560 -40 {lab=VBP}
N 560 -40 580 -40 {lab=VBP}
N 620 -10 620 40 {lab=S1}
N 620 40 620 60 {lab=S1}
N 560 40 620 40 {lab=S1}
N 560 40 560 90 {lab=S1}
N 560 90 580 90 {lab=S1}
C {lab_pin.sym} 620 -10 0 1 {name=l_s1 lab=S1}
