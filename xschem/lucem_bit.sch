v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS 0.18 um: stronger at slow, leaks less at fast} -100 160 0 0 0.2 0.2 {}
T {NMOS 0.13 um: least leakage at fast} -100 190 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=WWL}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=WWLB}
C {opin.sym} -400 20 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 100 0 0 {name=p6 lab=VSS}
T {write gate 0.5 um, clear of the narrow-width threshold} -100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 60 0 0 {name=gMNW lab=WWL}
C {lab_pin.sym} 20 30 0 1 {name=tMNW lab=D}
C {lab_pin.sym} 20 60 0 1 {name=bMNW lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=sMNW lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPW l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -60 0 0 {name=gMPW lab=WWLB}
C {lab_pin.sym} 20 -90 0 1 {name=tMPW lab=S}
C {lab_pin.sym} 20 -60 0 1 {name=bMPW lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=sMPW lab=D}
T {storage inverter} 160 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPF l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -60 0 0 {name=gMPF lab=S}
C {lab_pin.sym} 220 -90 0 1 {name=tMPF lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=bMPF lab=VDD}
C {lab_pin.sym} 220 -30 0 1 {name=sMPF lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MNF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 60 0 0 {name=gMNF lab=S}
C {lab_pin.sym} 220 30 0 1 {name=tMNF lab=SB}
C {lab_pin.sym} 220 60 0 1 {name=bMNF lab=VSS}
C {lab_pin.sym} 220 90 0 1 {name=sMNF lab=VSS}
T {feedback inverter} 360 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MPB l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 -60 0 0 {name=gMPB lab=SB}
C {lab_pin.sym} 420 -90 0 1 {name=tMPB lab=VDD}
C {lab_pin.sym} 420 -60 0 1 {name=bMPB lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=sMPB lab=SF}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 60 0 0 {name=gMNB lab=SB}
C {lab_pin.sym} 420 30 0 1 {name=tMNB lab=SF}
C {lab_pin.sym} 420 60 0 1 {name=bMNB lab=VSS}
C {lab_pin.sym} 420 90 0 1 {name=sMNB lab=VSS}
T {feedback gate, on while WWL is low} 560 -340 0 0 0.2 0.2 {}
T {gate feedback keeps every node driven} 560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MPK l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -60 0 0 {name=gMPK lab=WWL}
C {lab_pin.sym} 620 -90 0 1 {name=tMPK lab=S}
C {lab_pin.sym} 620 -60 0 1 {name=bMPK lab=VDD}
C {lab_pin.sym} 620 -30 0 1 {name=sMPK lab=SF}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MNK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 60 0 0 {name=gMNK lab=WWLB}
C {lab_pin.sym} 620 30 0 1 {name=tMNK lab=SF}
C {lab_pin.sym} 620 60 0 1 {name=bMNK lab=VSS}
C {lab_pin.sym} 620 90 0 1 {name=sMNK lab=S}
T {output, twice the minimum area} 760 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MPO l=0.18u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 -60 0 0 {name=gMPO lab=SB}
C {lab_pin.sym} 820 -90 0 1 {name=tMPO lab=VDD}
C {lab_pin.sym} 820 -60 0 1 {name=bMPO lab=VDD}
C {lab_pin.sym} 820 -30 0 1 {name=sMPO lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MNO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 60 0 0 {name=gMNO lab=SB}
C {lab_pin.sym} 820 30 0 1 {name=tMNO lab=Q}
C {lab_pin.sym} 820 60 0 1 {name=bMNO lab=VSS}
C {lab_pin.sym} 820 90 0 1 {name=sMNO lab=VSS}
