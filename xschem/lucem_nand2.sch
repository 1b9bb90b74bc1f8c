v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS 0.18 um: stronger at slow, leaks less at fast} -100 250 0 0 0.2 0.2 {}
T {NMOS 0.13 um: least leakage at fast} -100 280 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=B}
C {opin.sym} -300 -20 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 20 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 60 0 0 {name=p5 lab=VSS}
T {NMOS 0.5 um for the two-high stack} -60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPA l=0.18u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -60 0 0 {name=gMPA lab=A}
C {lab_pin.sym} 20 -90 0 1 {name=tMPA lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=bMPA lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=sMPA lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPB l=0.18u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -60 0 0 {name=gMPB lab=B}
C {lab_pin.sym} 220 -90 0 1 {name=tMPB lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=bMPB lab=VDD}
C {lab_pin.sym} 220 -30 0 1 {name=sMPB lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 60 0 0 {name=gMNA lab=A}
C {lab_pin.sym} 20 30 0 1 {name=tMNA lab=Y}
C {lab_pin.sym} 20 60 0 1 {name=bMNA lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=sMNA lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 160 0 0 {name=gMNB lab=B}
C {lab_pin.sym} 20 130 0 1 {name=tMNB lab=mid}
C {lab_pin.sym} 20 160 0 1 {name=bMNB lab=VSS}
C {lab_pin.sym} 20 190 0 1 {name=sMNB lab=VSS}
