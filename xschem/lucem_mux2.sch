v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS 0.18 um: stronger at slow, leaks less at fast} -100 200 0 0 0.2 0.2 {}
T {NMOS 0.13 um: least leakage at fast} -100 230 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=I0}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=I1}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=S}
C {ipin.sym} -400 20 0 0 {name=p4 lab=SB}
C {opin.sym} -400 60 0 0 {name=p5 lab=Y}
C {iopin.sym} -400 100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 140 0 0 {name=p7 lab=VSS}
T {gates 0.3 um, twice the minimum area} -100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 60 0 0 {name=gMN0 lab=SB}
C {lab_pin.sym} 20 30 0 1 {name=tMN0 lab=I0}
C {lab_pin.sym} 20 60 0 1 {name=bMN0 lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=sMN0 lab=M}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP0 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -60 0 0 {name=gMP0 lab=S}
C {lab_pin.sym} 20 -90 0 1 {name=tMP0 lab=M}
C {lab_pin.sym} 20 -60 0 1 {name=bMP0 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=sMP0 lab=I0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 60 0 0 {name=gMN1 lab=S}
C {lab_pin.sym} 220 30 0 1 {name=tMN1 lab=I1}
C {lab_pin.sym} 220 60 0 1 {name=bMN1 lab=VSS}
C {lab_pin.sym} 220 90 0 1 {name=sMN1 lab=M}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MP1 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -60 0 0 {name=gMP1 lab=SB}
C {lab_pin.sym} 220 -90 0 1 {name=tMP1 lab=M}
C {lab_pin.sym} 220 -60 0 1 {name=bMP1 lab=VDD}
C {lab_pin.sym} 220 -30 0 1 {name=sMP1 lab=I1}
T {restoring inverter} 360 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MPI l=0.18u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 -60 0 0 {name=gMPI lab=M}
C {lab_pin.sym} 420 -90 0 1 {name=tMPI lab=VDD}
C {lab_pin.sym} 420 -60 0 1 {name=bMPI lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=sMPI lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 60 0 0 {name=gMNI lab=M}
C {lab_pin.sym} 420 30 0 1 {name=tMNI lab=Y}
C {lab_pin.sym} 420 60 0 1 {name=bMNI lab=VSS}
C {lab_pin.sym} 420 90 0 1 {name=sMNI lab=VSS}
