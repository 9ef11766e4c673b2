v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CCII+: class-AB follower core (VF-B cell), low-voltage cascode mirrors to Z, constant-gm bias} -460 -640 0 0 0.4 0.4 {}
T {Sizes come from the sizes file through tcleval(); MP1, MN2, MN4 and MP3 have their bodies on their own sources} -460 -600 0 0 0.25 0.25 {}
C {iopin.sym} -440 -520 0 0 {name=p1 lab=VDD}
C {iopin.sym} -440 -480 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 0 0 0 {name=p3 lab=Y}
C {iopin.sym} 460 0 0 1 {name=p4 lab=X}
C {opin.sym} 1060 0 0 0 {name=p5 lab=Z}
T {follower core} -60 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP5 l="tcleval([ccii_l MP5])" w="tcleval([ccii_w MP5])" ng="tcleval([ccii_ng MP5])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 -330 0 1 {name=l_MP5_s lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l_MP5_g lab=VBP}
C {lab_pin.sym} 20 -300 0 1 {name=l_MP5_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MP1 l="tcleval([ccii_l MP1])" w="tcleval([ccii_w MP1])" ng="tcleval([ccii_ng MP1])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 -180 0 1 {name=l_MP1_b lab=A}
C {lab_pin.sym} 20 -150 0 1 {name=l_MP1_d lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=MN2 l="tcleval([ccii_l MN2])" w="tcleval([ccii_w MN2])" ng="tcleval([ccii_ng MN2])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 20 150 0 1 {name=l_MN2_d lab=VDD}
C {lab_pin.sym} 20 180 0 1 {name=l_MN2_b lab=B}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN6 l="tcleval([ccii_l MN6])" w="tcleval([ccii_w MN6])" ng="tcleval([ccii_ng MN6])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} -20 300 0 0 {name=l_MN6_g lab=VBN}
C {lab_pin.sym} 20 330 0 1 {name=l_MN6_s lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l_MN6_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -120 0 0 {name=MN4 l="tcleval([ccii_l MN4])" w="tcleval([ccii_w MN4])" ng="tcleval([ccii_ng MN4])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 320 -120 0 1 {name=l_MN4_b lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 120 0 0 {name=MP3 l="tcleval([ccii_l MP3])" w="tcleval([ccii_w MP3])" ng="tcleval([ccii_ng MP3])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 320 120 0 1 {name=l_MP3_b lab=X}
N -160 0 -60 0 {lab=Y}
N -60 -180 -60 0 {lab=Y}
N -60 0 -60 180 {lab=Y}
N -60 -180 -20 -180 {lab=Y}
N -60 180 -20 180 {lab=Y}
N 20 -270 20 -240 {lab=A}
N 20 -240 20 -210 {lab=A}
N 20 -240 240 -240 {lab=A}
N 240 -240 240 -120 {lab=A}
N 240 -120 280 -120 {lab=A}
N 20 210 20 240 {lab=B}
N 20 240 20 270 {lab=B}
N 20 240 240 240 {lab=B}
N 240 240 240 120 {lab=B}
N 240 120 280 120 {lab=B}
N 320 -90 320 0 {lab=X}
N 320 0 320 90 {lab=X}
N 320 0 460 0 {lab=X}
T {PMOS mirror to Z} 560 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -420 0 0 {name=MP7 l="tcleval([ccii_l MP7])" w="tcleval([ccii_w MP7])" ng="tcleval([ccii_ng MP7])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 620 -450 0 1 {name=l_MP7_s lab=VDD}
C {lab_pin.sym} 620 -420 0 1 {name=l_MP7_b lab=VDD}
C {lab_pin.sym} 620 -390 0 1 {name=l_MP7_d lab=P7}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MP9 l="tcleval([ccii_l MP9])" w="tcleval([ccii_w MP9])" ng="tcleval([ccii_ng MP9])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 580 -300 0 0 {name=l_MP9_g lab=VCP}
C {lab_pin.sym} 620 -300 0 1 {name=l_MP9_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -420 0 0 {name=MP8 l="tcleval([ccii_l MP8])" w="tcleval([ccii_w MP8])" ng="tcleval([ccii_ng MP8])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 920 -450 0 1 {name=l_MP8_s lab=VDD}
C {lab_pin.sym} 920 -420 0 1 {name=l_MP8_b lab=VDD}
C {lab_pin.sym} 920 -390 0 1 {name=l_MP8_d lab=P8}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MP10 l="tcleval([ccii_l MP10])" w="tcleval([ccii_w MP10])" ng="tcleval([ccii_ng MP10])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 880 -300 0 0 {name=l_MP10_g lab=VCP}
C {lab_pin.sym} 920 -300 0 1 {name=l_MP10_b lab=VDD}
N 620 -390 620 -330 {lab=P7}
N 920 -390 920 -330 {lab=P8}
N 320 -150 320 -200 {lab=DP}
N 320 -200 540 -200 {lab=DP}
N 540 -200 620 -200 {lab=DP}
N 620 -200 620 -270 {lab=DP}
N 540 -200 540 -420 {lab=DP}
N 540 -420 580 -420 {lab=DP}
N 540 -420 540 -480 {lab=DP}
N 540 -480 860 -480 {lab=DP}
N 860 -480 860 -420 {lab=DP}
N 860 -420 880 -420 {lab=DP}
T {NMOS mirror to Z} 560 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN9 l="tcleval([ccii_l MN9])" w="tcleval([ccii_w MN9])" ng="tcleval([ccii_ng MN9])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 580 300 0 0 {name=l_MN9_g lab=VCN}
C {lab_pin.sym} 620 300 0 1 {name=l_MN9_b lab=VSS}
C {lab_pin.sym} 620 330 0 1 {name=l_MN9_s lab=N7}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 420 0 0 {name=MN7 l="tcleval([ccii_l MN7])" w="tcleval([ccii_w MN7])" ng="tcleval([ccii_ng MN7])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 620 450 0 1 {name=l_MN7_s lab=VSS}
C {lab_pin.sym} 620 420 0 1 {name=l_MN7_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MN10 l="tcleval([ccii_l MN10])" w="tcleval([ccii_w MN10])" ng="tcleval([ccii_ng MN10])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 880 300 0 0 {name=l_MN10_g lab=VCN}
C {lab_pin.sym} 920 300 0 1 {name=l_MN10_b lab=VSS}
C {lab_pin.sym} 920 330 0 1 {name=l_MN10_s lab=N8}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 420 0 0 {name=MN8 l="tcleval([ccii_l MN8])" w="tcleval([ccii_w MN8])" ng="tcleval([ccii_ng MN8])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 920 450 0 1 {name=l_MN8_s lab=VSS}
C {lab_pin.sym} 920 420 0 1 {name=l_MN8_b lab=VSS}
N 620 330 620 390 {lab=N7}
N 920 330 920 390 {lab=N8}
N 320 150 320 200 {lab=DN}
N 320 200 540 200 {lab=DN}
N 540 200 620 200 {lab=DN}
N 620 200 620 270 {lab=DN}
N 540 200 540 420 {lab=DN}
N 540 420 580 420 {lab=DN}
N 540 420 540 480 {lab=DN}
N 540 480 860 480 {lab=DN}
N 860 480 860 420 {lab=DN}
N 860 420 880 420 {lab=DN}
N 920 -270 920 0 {lab=Z}
N 920 0 920 270 {lab=Z}
N 920 0 1060 0 {lab=Z}
C {lab_pin.sym} 240 -240 0 1 {name=l_net_A lab=A}
C {lab_pin.sym} 240 240 0 1 {name=l_net_B lab=B}
C {lab_pin.sym} 540 -480 0 0 {name=l_net_DP lab=DP}
C {lab_pin.sym} 540 480 0 0 {name=l_net_DN lab=DN}
T {cascode bias} 1160 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -420 0 0 {name=MPB l="tcleval([ccii_l MPB])" w="tcleval([ccii_w MPB])" ng="tcleval([ccii_ng MPB])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1220 -450 0 1 {name=l_MPB_s lab=VDD}
C {lab_pin.sym} 1180 -420 0 0 {name=l_MPB_g lab=VBP}
C {lab_pin.sym} 1220 -420 0 1 {name=l_MPB_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -300 0 0 {name=MNC l="tcleval([ccii_l MNC])" w="tcleval([ccii_w MNC])" ng="tcleval([ccii_ng MNC])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1180 -300 0 0 {name=l_MNC_g lab=VCN}
C {lab_pin.sym} 1220 -270 0 1 {name=l_MNC_s lab=VSS}
C {lab_pin.sym} 1220 -300 0 1 {name=l_MNC_b lab=VSS}
C {lab_pin.sym} 1220 -330 0 1 {name=l_MNC_d lab=VCN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MPC l="tcleval([ccii_l MPC])" w="tcleval([ccii_w MPC])" ng="tcleval([ccii_ng MPC])" model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1220 270 0 1 {name=l_MPC_s lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l_MPC_g lab=VCP}
C {lab_pin.sym} 1220 300 0 1 {name=l_MPC_b lab=VDD}
C {lab_pin.sym} 1220 330 0 1 {name=l_MPC_d lab=VCP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 420 0 0 {name=MNB l="tcleval([ccii_l MNB])" w="tcleval([ccii_w MNB])" ng="tcleval([ccii_ng MNB])" model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {lab_pin.sym} 1180 420 0 0 {name=l_MNB_g lab=VBN}
C {lab_pin.sym} 1220 450 0 1 {name=l_MNB_s lab=VSS}
C {lab_pin.sym} 1220 420 0 1 {name=l_MNB_b lab=VSS}
N 1220 -390 1220 -330 {lab=VCN}
N 1220 330 1220 390 {lab=VCP}
T {reference} -360 -120 0 0 0.3 0.3 {}
C {ccii_ref.sym} -300 0 0 0 {name=xref}
C {lab_pin.sym} -300 -80 0 1 {name=l_ref_VDD_-300 lab=VDD}
C {lab_pin.sym} -300 80 0 1 {name=l_ref_VSS_-300 lab=VSS}
C {lab_pin.sym} -220 20 0 1 {name=l_ref_VBN_-220 lab=VBN}
C {lab_pin.sym} -220 -20 0 1 {name=l_ref_VBP_-220 lab=VBP}
C {lab_pin.sym} -380 0 0 0 {name=l_ref_VBN_-380 lab=VBN}
