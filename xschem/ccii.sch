v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CCII+: class-AB follower core (VF-B cell) with a drain cascode on MN2, degenerated cascoded mirrors to Z, constant-gm bias} -460 -760 0 0 0.4 0.4 {}
T {Sizes come from the sizes file through tcleval(). Every bias and mirror device has an rppd in its source. MP1, MN2, MN4 and MP3 have their bodies on their own sources.} -460 -720 0 0 0.25 0.25 {}
C {iopin.sym} -440 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -440 -600 0 0 {name=p2 lab=VSS}
C {ipin.sym} -440 -560 0 0 {name=p3 lab=Y}
C {iopin.sym} -440 -520 0 0 {name=p4 lab=X}
C {opin.sym} -400 -480 0 1 {name=p5 lab=Z}
T {follower core} -20 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 20 -420 0 0 {name=R5 w="tcleval([ccii_res R5 w])" l="tcleval([ccii_res R5 l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 20 -450 0 1 {name=l_R5_p lab=VDD}
C {lab_pin.sym} 20 -390 0 1 {name=l_R5_m lab=S5}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP5 l="tcleval([ccii_l MP5])" w="tcleval([ccii_w MP5])" ng="tcleval([ccii_ng MP5])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 -270 0 1 {name=l_MP5_d lab=A}
C {lab_pin.sym} -20 -300 0 0 {name=l_MP5_g lab=VBP}
C {lab_pin.sym} 20 -330 0 1 {name=l_MP5_s lab=S5}
C {lab_pin.sym} 20 -300 0 1 {name=l_MP5_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MP1 l="tcleval([ccii_l MP1])" w="tcleval([ccii_w MP1])" ng="tcleval([ccii_ng MP1])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 -150 0 1 {name=l_MP1_d lab=VSS}
C {lab_pin.sym} -20 -180 0 0 {name=l_MP1_g lab=Y}
C {lab_pin.sym} 20 -210 0 1 {name=l_MP1_s lab=A}
C {lab_pin.sym} 20 -180 0 1 {name=l_MP1_b lab=A}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN2C l="tcleval([ccii_l MN2C])" w="tcleval([ccii_w MN2C])" ng="tcleval([ccii_ng MN2C])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 30 0 1 {name=l_MN2C_d lab=VDD}
C {lab_pin.sym} -20 60 0 0 {name=l_MN2C_g lab=A}
C {lab_pin.sym} 20 90 0 1 {name=l_MN2C_s lab=D2}
C {lab_pin.sym} 20 60 0 1 {name=l_MN2C_b lab=D2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=MN2 l="tcleval([ccii_l MN2])" w="tcleval([ccii_w MN2])" ng="tcleval([ccii_ng MN2])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 150 0 1 {name=l_MN2_d lab=D2}
C {lab_pin.sym} -20 180 0 0 {name=l_MN2_g lab=Y}
C {lab_pin.sym} 20 210 0 1 {name=l_MN2_s lab=B}
C {lab_pin.sym} 20 180 0 1 {name=l_MN2_b lab=B}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN6 l="tcleval([ccii_l MN6])" w="tcleval([ccii_w MN6])" ng="tcleval([ccii_ng MN6])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 270 0 1 {name=l_MN6_d lab=B}
C {lab_pin.sym} -20 300 0 0 {name=l_MN6_g lab=VBN}
C {lab_pin.sym} 20 330 0 1 {name=l_MN6_s lab=S6}
C {lab_pin.sym} 20 300 0 1 {name=l_MN6_b lab=VSS}
C {sg13g2_pr/rppd.sym} 20 420 0 0 {name=R6 w="tcleval([ccii_res R6 w])" l="tcleval([ccii_res R6 l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 20 390 0 1 {name=l_R6_p lab=S6}
C {lab_pin.sym} 20 450 0 1 {name=l_R6_m lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -120 0 0 {name=MN4 l="tcleval([ccii_l MN4])" w="tcleval([ccii_w MN4])" ng="tcleval([ccii_ng MN4])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 320 -150 0 1 {name=l_MN4_d lab=DP}
C {lab_pin.sym} 280 -120 0 0 {name=l_MN4_g lab=A}
C {lab_pin.sym} 320 -90 0 1 {name=l_MN4_s lab=X}
C {lab_pin.sym} 320 -120 0 1 {name=l_MN4_b lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 120 0 0 {name=MP3 l="tcleval([ccii_l MP3])" w="tcleval([ccii_w MP3])" ng="tcleval([ccii_ng MP3])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 320 150 0 1 {name=l_MP3_d lab=DN}
C {lab_pin.sym} 280 120 0 0 {name=l_MP3_g lab=B}
C {lab_pin.sym} 320 90 0 1 {name=l_MP3_s lab=X}
C {lab_pin.sym} 320 120 0 1 {name=l_MP3_b lab=X}
T {PMOS mirror to Z} 560 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 620 -540 0 0 {name=R7 w="tcleval([ccii_res R7 w])" l="tcleval([ccii_res R7 l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 620 -570 0 1 {name=l_R7_p lab=VDD}
C {lab_pin.sym} 620 -510 0 1 {name=l_R7_m lab=SP7}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -420 0 0 {name=MP7 l="tcleval([ccii_l MP7])" w="tcleval([ccii_w MP7])" ng="tcleval([ccii_ng MP7])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 620 -390 0 1 {name=l_MP7_d lab=P7}
C {lab_pin.sym} 580 -420 0 0 {name=l_MP7_g lab=DP}
C {lab_pin.sym} 620 -450 0 1 {name=l_MP7_s lab=SP7}
C {lab_pin.sym} 620 -420 0 1 {name=l_MP7_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MP9 l="tcleval([ccii_l MP9])" w="tcleval([ccii_w MP9])" ng="tcleval([ccii_ng MP9])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 620 -270 0 1 {name=l_MP9_d lab=DP}
C {lab_pin.sym} 580 -300 0 0 {name=l_MP9_g lab=VCP}
C {lab_pin.sym} 620 -330 0 1 {name=l_MP9_s lab=P7}
C {lab_pin.sym} 620 -300 0 1 {name=l_MP9_b lab=VDD}
C {sg13g2_pr/rppd.sym} 920 -540 0 0 {name=R8 w="tcleval([ccii_res R8 w])" l="tcleval([ccii_res R8 l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 920 -570 0 1 {name=l_R8_p lab=VDD}
C {lab_pin.sym} 920 -510 0 1 {name=l_R8_m lab=SP8}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -420 0 0 {name=MP8 l="tcleval([ccii_l MP8])" w="tcleval([ccii_w MP8])" ng="tcleval([ccii_ng MP8])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 920 -390 0 1 {name=l_MP8_d lab=P8}
C {lab_pin.sym} 880 -420 0 0 {name=l_MP8_g lab=DP}
C {lab_pin.sym} 920 -450 0 1 {name=l_MP8_s lab=SP8}
C {lab_pin.sym} 920 -420 0 1 {name=l_MP8_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MP10 l="tcleval([ccii_l MP10])" w="tcleval([ccii_w MP10])" ng="tcleval([ccii_ng MP10])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 920 -270 0 1 {name=l_MP10_d lab=Z}
C {lab_pin.sym} 880 -300 0 0 {name=l_MP10_g lab=VCP}
C {lab_pin.sym} 920 -330 0 1 {name=l_MP10_s lab=P8}
C {lab_pin.sym} 920 -300 0 1 {name=l_MP10_b lab=VDD}
T {NMOS mirror to Z} 560 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN9 l="tcleval([ccii_l MN9])" w="tcleval([ccii_w MN9])" ng="tcleval([ccii_ng MN9])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 620 270 0 1 {name=l_MN9_d lab=DN}
C {lab_pin.sym} 580 300 0 0 {name=l_MN9_g lab=VCN}
C {lab_pin.sym} 620 330 0 1 {name=l_MN9_s lab=N7}
C {lab_pin.sym} 620 300 0 1 {name=l_MN9_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 420 0 0 {name=MN7 l="tcleval([ccii_l MN7])" w="tcleval([ccii_w MN7])" ng="tcleval([ccii_ng MN7])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 620 390 0 1 {name=l_MN7_d lab=N7}
C {lab_pin.sym} 580 420 0 0 {name=l_MN7_g lab=DN}
C {lab_pin.sym} 620 450 0 1 {name=l_MN7_s lab=SN7}
C {lab_pin.sym} 620 420 0 1 {name=l_MN7_b lab=VSS}
C {sg13g2_pr/rppd.sym} 620 540 0 0 {name=RN7 w="tcleval([ccii_res RN7 w])" l="tcleval([ccii_res RN7 l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 620 510 0 1 {name=l_RN7_p lab=SN7}
C {lab_pin.sym} 620 570 0 1 {name=l_RN7_m lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MN10 l="tcleval([ccii_l MN10])" w="tcleval([ccii_w MN10])" ng="tcleval([ccii_ng MN10])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 920 270 0 1 {name=l_MN10_d lab=Z}
C {lab_pin.sym} 880 300 0 0 {name=l_MN10_g lab=VCN}
C {lab_pin.sym} 920 330 0 1 {name=l_MN10_s lab=N8}
C {lab_pin.sym} 920 300 0 1 {name=l_MN10_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 420 0 0 {name=MN8 l="tcleval([ccii_l MN8])" w="tcleval([ccii_w MN8])" ng="tcleval([ccii_ng MN8])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 920 390 0 1 {name=l_MN8_d lab=N8}
C {lab_pin.sym} 880 420 0 0 {name=l_MN8_g lab=DN}
C {lab_pin.sym} 920 450 0 1 {name=l_MN8_s lab=SN8}
C {lab_pin.sym} 920 420 0 1 {name=l_MN8_b lab=VSS}
C {sg13g2_pr/rppd.sym} 920 540 0 0 {name=RN8 w="tcleval([ccii_res RN8 w])" l="tcleval([ccii_res RN8 l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 920 510 0 1 {name=l_RN8_p lab=SN8}
C {lab_pin.sym} 920 570 0 1 {name=l_RN8_m lab=VSS}
T {cascode bias: diodes over replica resistors} 1160 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1220 -540 0 0 {name=RPB w="tcleval([ccii_res RPB w])" l="tcleval([ccii_res RPB l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 1220 -570 0 1 {name=l_RPB_p lab=VDD}
C {lab_pin.sym} 1220 -510 0 1 {name=l_RPB_m lab=SPB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -420 0 0 {name=MPB l="tcleval([ccii_l MPB])" w="tcleval([ccii_w MPB])" ng="tcleval([ccii_ng MPB])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1220 -390 0 1 {name=l_MPB_d lab=VCN}
C {lab_pin.sym} 1180 -420 0 0 {name=l_MPB_g lab=VBP}
C {lab_pin.sym} 1220 -450 0 1 {name=l_MPB_s lab=SPB}
C {lab_pin.sym} 1220 -420 0 1 {name=l_MPB_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -300 0 0 {name=MNC l="tcleval([ccii_l MNC])" w="tcleval([ccii_w MNC])" ng="tcleval([ccii_ng MNC])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1220 -330 0 1 {name=l_MNC_d lab=VCN}
C {lab_pin.sym} 1180 -300 0 0 {name=l_MNC_g lab=VCN}
C {lab_pin.sym} 1220 -270 0 1 {name=l_MNC_s lab=CN}
C {lab_pin.sym} 1220 -300 0 1 {name=l_MNC_b lab=VSS}
C {sg13g2_pr/rppd.sym} 1220 -180 0 0 {name=RCN w="tcleval([ccii_res RCN w])" l="tcleval([ccii_res RCN l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 1220 -210 0 1 {name=l_RCN_p lab=CN}
C {lab_pin.sym} 1220 -150 0 1 {name=l_RCN_m lab=VSS}
C {sg13g2_pr/rppd.sym} 1220 180 0 0 {name=RCP w="tcleval([ccii_res RCP w])" l="tcleval([ccii_res RCP l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 1220 150 0 1 {name=l_RCP_p lab=VDD}
C {lab_pin.sym} 1220 210 0 1 {name=l_RCP_m lab=CP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MPC l="tcleval([ccii_l MPC])" w="tcleval([ccii_w MPC])" ng="tcleval([ccii_ng MPC])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1220 330 0 1 {name=l_MPC_d lab=VCP}
C {lab_pin.sym} 1180 300 0 0 {name=l_MPC_g lab=VCP}
C {lab_pin.sym} 1220 270 0 1 {name=l_MPC_s lab=CP}
C {lab_pin.sym} 1220 300 0 1 {name=l_MPC_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 420 0 0 {name=MNB l="tcleval([ccii_l MNB])" w="tcleval([ccii_w MNB])" ng="tcleval([ccii_ng MNB])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1220 390 0 1 {name=l_MNB_d lab=VCP}
C {lab_pin.sym} 1180 420 0 0 {name=l_MNB_g lab=VBN}
C {lab_pin.sym} 1220 450 0 1 {name=l_MNB_s lab=SNB}
C {lab_pin.sym} 1220 420 0 1 {name=l_MNB_b lab=VSS}
C {sg13g2_pr/rppd.sym} 1220 540 0 0 {name=RNB w="tcleval([ccii_res RNB w])" l="tcleval([ccii_res RNB l])" model=rppd body=VSS b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 1220 510 0 1 {name=l_RNB_p lab=SNB}
C {lab_pin.sym} 1220 570 0 1 {name=l_RNB_m lab=VSS}
T {reference} -360 -120 0 0 0.3 0.3 {}
C {ccii_ref.sym} -300 0 0 0 {name=xref}
C {lab_pin.sym} -300 -80 0 1 {name=l_ref_VDD_-300 lab=VDD}
C {lab_pin.sym} -300 80 0 1 {name=l_ref_VSS_-300 lab=VSS}
C {lab_pin.sym} -220 20 0 1 {name=l_ref_VBN_-220 lab=VBN}
C {lab_pin.sym} -220 -20 0 1 {name=l_ref_VBP_-220 lab=VBP}
C {lab_pin.sym} -380 0 0 0 {name=l_ref_VBN_-380 lab=VBN}
