v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm reference, K = 4, with R_B of rppd units, degenerated mirrors and a two-diode start-up} -240 -480 0 0 0.4 0.4 {}
T {RET is the drain of MPR1. The conveyor ties it to VBN; the start-up bench breaks the loop there.} -240 -440 0 0 0.25 0.25 {}
C {iopin.sym} -220 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -220 -350 0 0 {name=p2 lab=VSS}
C {opin.sym} -220 -320 0 1 {name=p3 lab=VBN}
C {opin.sym} -220 -290 0 1 {name=p4 lab=VBP}
C {iopin.sym} -220 -260 0 0 {name=p5 lab=RET}
C {sg13g2_pr/rppd.sym} 20 -270 0 0 {name=RPR1 w="tcleval([ccii_res RPR1 w])" l="tcleval([ccii_res RPR1 l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 20 -300 0 1 {name=l_RPR1_p lab=VDD}
C {lab_pin.sym} 20 -240 0 1 {name=l_RPR1_m lab=SR1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MPR1 l="tcleval([ccii_l MPR1])" w="tcleval([ccii_w MPR1])" ng="tcleval([ccii_ng MPR1])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 -120 0 1 {name=l_MPR1_d lab=RET}
C {lab_pin.sym} -20 -150 0 0 {name=l_MPR1_g lab=VBP}
C {lab_pin.sym} 20 -180 0 1 {name=l_MPR1_s lab=SR1}
C {lab_pin.sym} 20 -150 0 1 {name=l_MPR1_b lab=VDD}
C {sg13g2_pr/rppd.sym} 320 -270 0 0 {name=RPR2 w="tcleval([ccii_res RPR2 w])" l="tcleval([ccii_res RPR2 l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 320 -300 0 1 {name=l_RPR2_p lab=VDD}
C {lab_pin.sym} 320 -240 0 1 {name=l_RPR2_m lab=SR2}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=MPR2 l="tcleval([ccii_l MPR2])" w="tcleval([ccii_w MPR2])" ng="tcleval([ccii_ng MPR2])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 320 -120 0 1 {name=l_MPR2_d lab=VBP}
C {lab_pin.sym} 280 -150 0 0 {name=l_MPR2_g lab=VBP}
C {lab_pin.sym} 320 -180 0 1 {name=l_MPR2_s lab=SR2}
C {lab_pin.sym} 320 -150 0 1 {name=l_MPR2_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MNR1 l="tcleval([ccii_l MNR1])" w="tcleval([ccii_w MNR1])" ng="tcleval([ccii_ng MNR1])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 20 0 1 {name=l_MNR1_d lab=VBN}
C {lab_pin.sym} -20 50 0 0 {name=l_MNR1_g lab=VBN}
C {lab_pin.sym} 20 80 0 1 {name=l_MNR1_s lab=SNR1}
C {lab_pin.sym} 20 50 0 1 {name=l_MNR1_b lab=VSS}
C {sg13g2_pr/rppd.sym} 20 170 0 0 {name=RNR1 w="tcleval([ccii_res RNR1 w])" l="tcleval([ccii_res RNR1 l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 20 140 0 1 {name=l_RNR1_p lab=SNR1}
C {lab_pin.sym} 20 200 0 1 {name=l_RNR1_m lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 50 0 0 {name=MNR2 l="tcleval([ccii_l MNR2])" w="tcleval([ccii_w MNR2])" ng="tcleval([ccii_ng MNR2])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 320 20 0 1 {name=l_MNR2_d lab=VBP}
C {lab_pin.sym} 280 50 0 0 {name=l_MNR2_g lab=VBN}
C {lab_pin.sym} 320 80 0 1 {name=l_MNR2_s lab=RS}
C {lab_pin.sym} 320 50 0 1 {name=l_MNR2_b lab=VSS}
T {R_B} 360 120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 320 140 0 0 {name=RB1 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 320 110 0 1 {name=l_RB1_p lab=RS}
C {lab_pin.sym} 320 170 0 1 {name=l_RB1_m lab=RB1}
C {sg13g2_pr/rppd.sym} 320 230 0 0 {name=RB2 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 320 200 0 1 {name=l_RB2_p lab=RB1}
C {lab_pin.sym} 320 260 0 1 {name=l_RB2_m lab=RB2}
C {sg13g2_pr/rppd.sym} 320 320 0 0 {name=RB3 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 320 290 0 1 {name=l_RB3_p lab=RB2}
C {lab_pin.sym} 320 350 0 1 {name=l_RB3_m lab=RB3}
C {sg13g2_pr/rppd.sym} 320 410 0 0 {name=RB4 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 320 380 0 1 {name=l_RB4_p lab=RB3}
C {lab_pin.sym} 320 440 0 1 {name=l_RB4_m lab=RB4}
C {sg13g2_pr/rppd.sym} 320 500 0 0 {name=RB5 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 320 470 0 1 {name=l_RB5_p lab=RB4}
C {lab_pin.sym} 320 530 0 1 {name=l_RB5_m lab=RB5}
C {sg13g2_pr/rppd.sym} 320 590 0 0 {name=RB6 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 320 560 0 1 {name=l_RB6_p lab=RB5}
C {lab_pin.sym} 320 620 0 1 {name=l_RB6_m lab=VSS}
T {start-up} 560 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -40 0 0 {name=MS1 l="tcleval([ccii_l MS1])" w="tcleval([ccii_w MS1])" ng="tcleval([ccii_ng MS1])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 620 -70 0 1 {name=l_MS1_d lab=VBP}
C {lab_pin.sym} 580 -40 0 0 {name=l_MS1_g lab=VBP}
C {lab_pin.sym} 620 -10 0 1 {name=l_MS1_s lab=S1}
C {lab_pin.sym} 620 -40 0 1 {name=l_MS1_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 90 0 0 {name=MS2 l="tcleval([ccii_l MS2])" w="tcleval([ccii_w MS2])" ng="tcleval([ccii_ng MS2])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 620 60 0 1 {name=l_MS2_d lab=S1}
C {lab_pin.sym} 580 90 0 0 {name=l_MS2_g lab=S1}
C {lab_pin.sym} 620 120 0 1 {name=l_MS2_s lab=VBN}
C {lab_pin.sym} 620 90 0 1 {name=l_MS2_b lab=VSS}
