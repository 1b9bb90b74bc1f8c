v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS 0.18 um: stronger at slow, leaks less at fast} -100 200 0 0 0.2 0.2 {}
T {NMOS 0.13 um: least leakage at fast} -100 230 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=ENB}
C {opin.sym} -400 20 0 0 {name=p4 lab=Q}
C {opin.sym} -400 60 0 0 {name=p5 lab=QB}
C {iopin.sym} -400 100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 140 0 0 {name=p7 lab=VSS}
T {input gate} -100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 60 0 0 {name=gMNT lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=tMNT lab=D}
C {lab_pin.sym} 20 60 0 1 {name=bMNT lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=sMNT lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPT l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -60 0 0 {name=gMPT lab=ENB}
C {lab_pin.sym} 20 -90 0 1 {name=tMPT lab=Q}
C {lab_pin.sym} 20 -60 0 1 {name=bMPT lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=sMPT lab=D}
T {forward inverter} 160 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPF l=0.18u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -60 0 0 {name=gMPF lab=Q}
C {lab_pin.sym} 220 -90 0 1 {name=tMPF lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=bMPF lab=VDD}
C {lab_pin.sym} 220 -30 0 1 {name=sMPF lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MNF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 60 0 0 {name=gMNF lab=Q}
C {lab_pin.sym} 220 30 0 1 {name=tMNF lab=QB}
C {lab_pin.sym} 220 60 0 1 {name=bMNF lab=VSS}
C {lab_pin.sym} 220 90 0 1 {name=sMNF lab=VSS}
T {feedback inverter} 360 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MPB l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 -60 0 0 {name=gMPB lab=QB}
C {lab_pin.sym} 420 -90 0 1 {name=tMPB lab=VDD}
C {lab_pin.sym} 420 -60 0 1 {name=bMPB lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=sMPB lab=QF}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 60 0 0 {name=gMNB lab=QB}
C {lab_pin.sym} 420 30 0 1 {name=tMNB lab=QF}
C {lab_pin.sym} 420 60 0 1 {name=bMNB lab=VSS}
C {lab_pin.sym} 420 90 0 1 {name=sMNB lab=VSS}
T {feedback gate, on while EN is low} 560 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MPK l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -60 0 0 {name=gMPK lab=EN}
C {lab_pin.sym} 620 -90 0 1 {name=tMPK lab=Q}
C {lab_pin.sym} 620 -60 0 1 {name=bMPK lab=VDD}
C {lab_pin.sym} 620 -30 0 1 {name=sMPK lab=QF}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MNK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 60 0 0 {name=gMNK lab=ENB}
C {lab_pin.sym} 620 30 0 1 {name=tMNK lab=QF}
C {lab_pin.sym} 620 60 0 1 {name=bMNK lab=VSS}
C {lab_pin.sym} 620 90 0 1 {name=sMNK lab=Q}
