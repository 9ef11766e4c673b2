v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: the 10 us supply ramp, a start at full supply from the zero state, and a replica of R_B} -200 -460 0 0 0.4 0.4 {}
T {The reference current of each conveyor is V(RS) over the resistance of the replica chain RB1 to RB6, which VRB drives.} -200 -420 0 0 0.25 0.25 {}
C {vsource.sym} 500 -200 0 0 {name=VDD2 value="pwl(0 0 10u \{vdd\})" savecurrent=false}
C {lab_pin.sym} 500 -230 0 0 {name=l24 lab=vdd2}
C {gnd.sym} 500 -170 0 0 {name=l25 lab=0}
C {vcvs.sym} 500 0 0 0 {name=EY2 value=0.5}
C {lab_pin.sym} 500 -30 0 0 {name=l27 lab=y2}
C {gnd.sym} 500 30 0 0 {name=l28 lab=0}
C {lab_pin.sym} 460 -20 0 0 {name=l29 lab=vdd2}
C {gnd.sym} 460 20 0 0 {name=l30 lab=0}
C {vcvs.sym} 500 200 0 0 {name=EZ2 value=0.5}
C {lab_pin.sym} 500 170 0 0 {name=l32 lab=z2}
C {gnd.sym} 500 230 0 0 {name=l33 lab=0}
C {lab_pin.sym} 460 180 0 0 {name=l34 lab=vdd2}
C {gnd.sym} 460 220 0 0 {name=l35 lab=0}
C {ccii.sym} 750 0 0 0 {name=XDUT2}
C {lab_pin.sym} 750 -80 0 1 {name=l37 lab=vdd2}
C {gnd.sym} 750 80 0 0 {name=l38 lab=0}
C {lab_pin.sym} 670 -20 0 0 {name=l39 lab=y2}
C {lab_pin.sym} 670 20 0 0 {name=l40 lab=x2}
C {lab_pin.sym} 830 0 0 1 {name=l41 lab=z2}
C {capa.sym} 620 120 0 0 {name=CX2 value=1p m=1}
C {lab_pin.sym} 620 90 0 0 {name=l43 lab=x2}
C {gnd.sym} 620 150 0 0 {name=l44 lab=0}
C {vsource.sym} 0 500 0 0 {name=VDDL value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 0 470 0 0 {name=l68 lab=vddl}
C {gnd.sym} 0 530 0 0 {name=l69 lab=0}
T {XDUT4 starts from the zero state (VBN held at 0 V)} 0 560 0 0 0.25 0.25 {}
C {vcvs.sym} 0 700 0 0 {name=EY4 value=0.5}
C {lab_pin.sym} 0 670 0 0 {name=l_ey4_p lab=y4}
C {gnd.sym} 0 730 0 0 {name=l_ey4_m lab=0}
C {lab_pin.sym} -40 680 0 0 {name=l_ey4_cp lab=vddl}
C {gnd.sym} -40 720 0 0 {name=l_ey4_cm lab=0}
C {vcvs.sym} 0 900 0 0 {name=EZ4 value=0.5}
C {lab_pin.sym} 0 870 0 0 {name=l_ez4_p lab=z4}
C {gnd.sym} 0 930 0 0 {name=l_ez4_m lab=0}
C {lab_pin.sym} -40 880 0 0 {name=l_ez4_cp lab=vddl}
C {gnd.sym} -40 920 0 0 {name=l_ez4_cm lab=0}
C {ccii.sym} 250 700 0 0 {name=XDUT4}
C {lab_pin.sym} 250 620 0 1 {name=l_dut4_vdd lab=vddl}
C {gnd.sym} 250 780 0 0 {name=l_dut4_vss lab=0}
C {lab_pin.sym} 170 680 0 0 {name=l_dut4_y lab=y4}
C {lab_pin.sym} 170 720 0 0 {name=l_dut4_x lab=x4}
C {lab_pin.sym} 330 700 0 1 {name=l_dut4_z lab=z4}
C {capa.sym} 120 820 0 0 {name=CX4 value=1p m=1}
C {lab_pin.sym} 120 790 0 0 {name=l_cx4 lab=x4}
C {gnd.sym} 120 850 0 0 {name=l_cx4_0 lab=0}
T {replica of R_B} 1600 600 0 0 0.3 0.3 {}
C {vsource.sym} 1600 700 0 0 {name=VRB value=0.2 savecurrent=false}
C {lab_pin.sym} 1600 670 0 0 {name=l_vrb_p lab=rb0}
C {gnd.sym} 1600 730 0 0 {name=l_vrb_m lab=0}
C {sg13g2_pr/rppd.sym} 1800 700 0 0 {name=RB1 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=0 b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 1800 670 0 1 {name=l_rb1_p lab=rb0}
C {lab_pin.sym} 1800 730 0 1 {name=l_rb1_m lab=rb1}
C {sg13g2_pr/rppd.sym} 1800 790 0 0 {name=RB2 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=0 b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 1800 760 0 1 {name=l_rb2_p lab=rb1}
C {lab_pin.sym} 1800 820 0 1 {name=l_rb2_m lab=rb2}
C {sg13g2_pr/rppd.sym} 1800 880 0 0 {name=RB3 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=0 b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 1800 850 0 1 {name=l_rb3_p lab=rb2}
C {lab_pin.sym} 1800 910 0 1 {name=l_rb3_m lab=rb3}
C {sg13g2_pr/rppd.sym} 1800 970 0 0 {name=RB4 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=0 b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 1800 940 0 1 {name=l_rb4_p lab=rb3}
C {lab_pin.sym} 1800 1000 0 1 {name=l_rb4_m lab=rb4}
C {sg13g2_pr/rppd.sym} 1800 1060 0 0 {name=RB5 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=0 b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 1800 1030 0 1 {name=l_rb5_p lab=rb4}
C {lab_pin.sym} 1800 1090 0 1 {name=l_rb5_m lab=rb5}
C {sg13g2_pr/rppd.sym} 1800 1150 0 0 {name=RB6 w="tcleval([ccii_rb w])" l="tcleval([ccii_rb l])" model=rppd body=0 b=0 value="" spiceprefix=X format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {lab_pin.sym} 1800 1120 0 1 {name=l_rb6_p lab=rb5}
C {gnd.sym} 1800 1180 0 0 {name=l_rb6_m lab=0}
T {Corner of a run from the schematic, left out of the committed decks (netlist.tcl -deck) and of CACE runs} 1000 490 0 0 0.2 0.2 {}
C {code_shown.sym} 1000 560 0 0 {name=corner only_toplevel=true spice_ignore="tcleval([expr [info exists ::acamp_deck] || [string match /* CACE\{simpath\}]])" value="
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=3.3
"}
C {code_shown.sym} 1500 -460 0 0 {name=CONTROL only_toplevel=false value="* XDUT4 starts with VBN at 0 V (the zero state). The .ic holds it in the op at t = 0 only (no uic, so
* the pieces of an extracted net follow); it then settles in the equilibrium that its start leads to, and
* startup.tcl counts the distinct states that it and the 10 us ramp end in.
.ic v(xdut4.vbn)=0
* 10 TOhm from every node to ground (0.3 pA at VDD) keeps the .ic in the op at -40 C. On the extracted conveyor
* a start-up edge could end in a too small time step, so Gear integration with trtol=1 (default 7) keeps the
* steps short through it.
.options rshunt=1e13 method=gear trtol=1
.control
set num_threads=1
* the 10 us ramp's window ends at 210 us, and every end state must hold still over 200 us more
save v(xdut2.xref.rs) v(xdut4.xref.rs) v(rb0) i(VRB)
tran 0.5u 0.42m
wrdata startup_tran.txt v(xdut2.xref.rs) v(xdut4.xref.rs) v(rb0) i(VRB)
.endc"}
