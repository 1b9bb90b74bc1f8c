v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS 0.18 um: stronger at slow, leaks less at fast} -100 150 0 0 0.2 0.2 {}
T {NMOS 0.13 um: least leakage at fast} -100 180 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=A}
C {opin.sym} -300 -60 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 20 0 0 {name=p4 lab=VSS}
T {line driver, four times lucem_inv} -60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP l=0.18u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.544p ad=0.544p ps=3.88u pd=3.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 -60 0 0 {name=gMP lab=A}
C {lab_pin.sym} 20 -90 0 1 {name=tMP lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=bMP lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=sMP lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 60 0 0 {name=gMN lab=A}
C {lab_pin.sym} 20 30 0 1 {name=tMN lab=Y}
C {lab_pin.sym} 20 60 0 1 {name=bMN lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=sMN lab=VSS}
