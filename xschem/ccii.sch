v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CCII+: class-AB follower core (VF-B cell), low-voltage cascode mirrors to Z, constant-gm bias} -500 -620 0 0 0.4 0.4 {}
T {Sizes come from sizing/ccii_sizes.tcl through tcleval(); bodies of MP1, MN2, MN4, MP3 on their own sources} -500 -580 0 0 0.25 0.25 {}
C {iopin.sym} -500 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -420 0 0 {name=p3 lab=Y}
C {iopin.sym} -500 -380 0 0 {name=p4 lab=X}
C {opin.sym} -440 -340 0 0 {name=p5 lab=Z}
T {follower core} -40 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MP5 l="tcleval([ccii_l MP5])" w="tcleval([ccii_w MP5])" ng="tcleval([ccii_ng MP5])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} -20 -250 0 0 {name=l_MP5_g lab=VBP}
C {lab_pin.sym} 20 -220 0 1 {name=l_MP5_d lab=A}
C {lab_pin.sym} 20 -280 0 1 {name=l_MP5_s lab=VDD}
C {lab_pin.sym} 20 -250 0 1 {name=l_MP5_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP1 l="tcleval([ccii_l MP1])" w="tcleval([ccii_w MP1])" ng="tcleval([ccii_ng MP1])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} -20 -100 0 0 {name=l_MP1_g lab=Y}
C {lab_pin.sym} 20 -70 0 1 {name=l_MP1_d lab=VSS}
C {lab_pin.sym} 20 -130 0 1 {name=l_MP1_s lab=A}
C {lab_pin.sym} 20 -100 0 1 {name=l_MP1_b lab=A}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MN2 l="tcleval([ccii_l MN2])" w="tcleval([ccii_w MN2])" ng="tcleval([ccii_ng MN2])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} -20 150 0 0 {name=l_MN2_g lab=Y}
C {lab_pin.sym} 20 120 0 1 {name=l_MN2_d lab=VDD}
C {lab_pin.sym} 20 180 0 1 {name=l_MN2_s lab=B}
C {lab_pin.sym} 20 150 0 1 {name=l_MN2_b lab=B}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN6 l="tcleval([ccii_l MN6])" w="tcleval([ccii_w MN6])" ng="tcleval([ccii_ng MN6])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} -20 300 0 0 {name=l_MN6_g lab=VBN}
C {lab_pin.sym} 20 270 0 1 {name=l_MN6_d lab=B}
C {lab_pin.sym} 20 330 0 1 {name=l_MN6_s lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l_MN6_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MN4 l="tcleval([ccii_l MN4])" w="tcleval([ccii_w MN4])" ng="tcleval([ccii_ng MN4])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 280 -100 0 0 {name=l_MN4_g lab=A}
C {lab_pin.sym} 320 -130 0 1 {name=l_MN4_d lab=DP}
C {lab_pin.sym} 320 -70 0 1 {name=l_MN4_s lab=X}
C {lab_pin.sym} 320 -100 0 1 {name=l_MN4_b lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 150 0 0 {name=MP3 l="tcleval([ccii_l MP3])" w="tcleval([ccii_w MP3])" ng="tcleval([ccii_ng MP3])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 280 150 0 0 {name=l_MP3_g lab=B}
C {lab_pin.sym} 320 180 0 1 {name=l_MP3_d lab=DN}
C {lab_pin.sym} 320 120 0 1 {name=l_MP3_s lab=X}
C {lab_pin.sym} 320 150 0 1 {name=l_MP3_b lab=X}
T {PMOS mirror to Z} 560 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MP7 l="tcleval([ccii_l MP7])" w="tcleval([ccii_w MP7])" ng="tcleval([ccii_ng MP7])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 580 -400 0 0 {name=l_MP7_g lab=DP}
C {lab_pin.sym} 620 -370 0 1 {name=l_MP7_d lab=P7}
C {lab_pin.sym} 620 -430 0 1 {name=l_MP7_s lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l_MP7_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=MP9 l="tcleval([ccii_l MP9])" w="tcleval([ccii_w MP9])" ng="tcleval([ccii_ng MP9])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 580 -250 0 0 {name=l_MP9_g lab=VCP}
C {lab_pin.sym} 620 -220 0 1 {name=l_MP9_d lab=DP}
C {lab_pin.sym} 620 -280 0 1 {name=l_MP9_s lab=P7}
C {lab_pin.sym} 620 -250 0 1 {name=l_MP9_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 -400 0 0 {name=MP8 l="tcleval([ccii_l MP8])" w="tcleval([ccii_w MP8])" ng="tcleval([ccii_ng MP8])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 830 -400 0 0 {name=l_MP8_g lab=DP}
C {lab_pin.sym} 870 -370 0 1 {name=l_MP8_d lab=P8}
C {lab_pin.sym} 870 -430 0 1 {name=l_MP8_s lab=VDD}
C {lab_pin.sym} 870 -400 0 1 {name=l_MP8_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 -250 0 0 {name=MP10 l="tcleval([ccii_l MP10])" w="tcleval([ccii_w MP10])" ng="tcleval([ccii_ng MP10])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 830 -250 0 0 {name=l_MP10_g lab=VCP}
C {lab_pin.sym} 870 -220 0 1 {name=l_MP10_d lab=Z}
C {lab_pin.sym} 870 -280 0 1 {name=l_MP10_s lab=P8}
C {lab_pin.sym} 870 -250 0 1 {name=l_MP10_b lab=VDD}
T {NMOS mirror to Z} 560 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN9 l="tcleval([ccii_l MN9])" w="tcleval([ccii_w MN9])" ng="tcleval([ccii_ng MN9])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 580 300 0 0 {name=l_MN9_g lab=VCN}
C {lab_pin.sym} 620 270 0 1 {name=l_MN9_d lab=DN}
C {lab_pin.sym} 620 330 0 1 {name=l_MN9_s lab=N7}
C {lab_pin.sym} 620 300 0 1 {name=l_MN9_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 450 0 0 {name=MN7 l="tcleval([ccii_l MN7])" w="tcleval([ccii_w MN7])" ng="tcleval([ccii_ng MN7])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 580 450 0 0 {name=l_MN7_g lab=DN}
C {lab_pin.sym} 620 420 0 1 {name=l_MN7_d lab=N7}
C {lab_pin.sym} 620 480 0 1 {name=l_MN7_s lab=VSS}
C {lab_pin.sym} 620 450 0 1 {name=l_MN7_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 300 0 0 {name=MN10 l="tcleval([ccii_l MN10])" w="tcleval([ccii_w MN10])" ng="tcleval([ccii_ng MN10])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 830 300 0 0 {name=l_MN10_g lab=VCN}
C {lab_pin.sym} 870 270 0 1 {name=l_MN10_d lab=Z}
C {lab_pin.sym} 870 330 0 1 {name=l_MN10_s lab=N8}
C {lab_pin.sym} 870 300 0 1 {name=l_MN10_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 450 0 0 {name=MN8 l="tcleval([ccii_l MN8])" w="tcleval([ccii_w MN8])" ng="tcleval([ccii_ng MN8])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 830 450 0 0 {name=l_MN8_g lab=DN}
C {lab_pin.sym} 870 420 0 1 {name=l_MN8_d lab=N8}
C {lab_pin.sym} 870 480 0 1 {name=l_MN8_s lab=VSS}
C {lab_pin.sym} 870 450 0 1 {name=l_MN8_b lab=VSS}
T {cascode bias} 1060 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -400 0 0 {name=MPB l="tcleval([ccii_l MPB])" w="tcleval([ccii_w MPB])" ng="tcleval([ccii_ng MPB])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1080 -400 0 0 {name=l_MPB_g lab=VBP}
C {lab_pin.sym} 1120 -370 0 1 {name=l_MPB_d lab=VCN}
C {lab_pin.sym} 1120 -430 0 1 {name=l_MPB_s lab=VDD}
C {lab_pin.sym} 1120 -400 0 1 {name=l_MPB_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -250 0 0 {name=MNC l="tcleval([ccii_l MNC])" w="tcleval([ccii_w MNC])" ng="tcleval([ccii_ng MNC])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1080 -250 0 0 {name=l_MNC_g lab=VCN}
C {lab_pin.sym} 1120 -280 0 1 {name=l_MNC_d lab=VCN}
C {lab_pin.sym} 1120 -220 0 1 {name=l_MNC_s lab=VSS}
C {lab_pin.sym} 1120 -250 0 1 {name=l_MNC_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 300 0 0 {name=MPC l="tcleval([ccii_l MPC])" w="tcleval([ccii_w MPC])" ng="tcleval([ccii_ng MPC])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1080 300 0 0 {name=l_MPC_g lab=VCP}
C {lab_pin.sym} 1120 330 0 1 {name=l_MPC_d lab=VCP}
C {lab_pin.sym} 1120 270 0 1 {name=l_MPC_s lab=VDD}
C {lab_pin.sym} 1120 300 0 1 {name=l_MPC_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 450 0 0 {name=MNB l="tcleval([ccii_l MNB])" w="tcleval([ccii_w MNB])" ng="tcleval([ccii_ng MNB])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1080 450 0 0 {name=l_MNB_g lab=VBN}
C {lab_pin.sym} 1120 420 0 1 {name=l_MNB_d lab=VCP}
C {lab_pin.sym} 1120 480 0 1 {name=l_MNB_s lab=VSS}
C {lab_pin.sym} 1120 450 0 1 {name=l_MNB_b lab=VSS}
T {reference} -460 -120 0 0 0.3 0.3 {}
C {ccii_ref.sym} -400 0 0 0 {name=xref}
C {lab_pin.sym} -400 -80 0 1 {name=l_ref_VDD_-400 lab=VDD}
C {lab_pin.sym} -400 80 0 1 {name=l_ref_VSS_-400 lab=VSS}
C {lab_pin.sym} -320 20 0 1 {name=l_ref_VBN_-320 lab=VBN}
C {lab_pin.sym} -320 -20 0 1 {name=l_ref_VBP_-320 lab=VBP}
C {lab_pin.sym} -480 0 0 0 {name=l_ref_VBN_-480 lab=VBN}
