* LUCEM write drivers and output buffers

.subckt lucem_io
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9 Y10 Y11 Y12 Y13 Y14 Y15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VSS

* WRITE DRIVERS
xinvd0 DIN0 dn0 VDD VSS lucem_inv
xinvd1 DIN1 dn1 VDD VSS lucem_inv
xinvd2 DIN2 dn2 VDD VSS lucem_inv
xinvd3 DIN3 dn3 VDD VSS lucem_inv
xinvd4 DIN4 dn4 VDD VSS lucem_inv
xinvd5 DIN5 dn5 VDD VSS lucem_inv
xinvd6 DIN6 dn6 VDD VSS lucem_inv
xinvd7 DIN7 dn7 VDD VSS lucem_inv
xinvd8 DIN8 dn8 VDD VSS lucem_inv
xinvd9 DIN9 dn9 VDD VSS lucem_inv
xinvd10 DIN10 dn10 VDD VSS lucem_inv
xinvd11 DIN11 dn11 VDD VSS lucem_inv
xinvd12 DIN12 dn12 VDD VSS lucem_inv
xinvd13 DIN13 dn13 VDD VSS lucem_inv
xinvd14 DIN14 dn14 VDD VSS lucem_inv
xinvd15 DIN15 dn15 VDD VSS lucem_inv
xdrvd0 dn0 D0 VDD VSS lucem_inv
xdrvd1 dn1 D1 VDD VSS lucem_inv
xdrvd2 dn2 D2 VDD VSS lucem_inv
xdrvd3 dn3 D3 VDD VSS lucem_inv
xdrvd4 dn4 D4 VDD VSS lucem_inv
xdrvd5 dn5 D5 VDD VSS lucem_inv
xdrvd6 dn6 D6 VDD VSS lucem_inv
xdrvd7 dn7 D7 VDD VSS lucem_inv
xdrvd8 dn8 D8 VDD VSS lucem_inv
xdrvd9 dn9 D9 VDD VSS lucem_inv
xdrvd10 dn10 D10 VDD VSS lucem_inv
xdrvd11 dn11 D11 VDD VSS lucem_inv
xdrvd12 dn12 D12 VDD VSS lucem_inv
xdrvd13 dn13 D13 VDD VSS lucem_inv
xdrvd14 dn14 D14 VDD VSS lucem_inv
xdrvd15 dn15 D15 VDD VSS lucem_inv

* OUTPUT BUFFERS
xinvy0 Y0 yn0 VDD VSS lucem_inv
xinvy1 Y1 yn1 VDD VSS lucem_inv
xinvy2 Y2 yn2 VDD VSS lucem_inv
xinvy3 Y3 yn3 VDD VSS lucem_inv
xinvy4 Y4 yn4 VDD VSS lucem_inv
xinvy5 Y5 yn5 VDD VSS lucem_inv
xinvy6 Y6 yn6 VDD VSS lucem_inv
xinvy7 Y7 yn7 VDD VSS lucem_inv
xinvy8 Y8 yn8 VDD VSS lucem_inv
xinvy9 Y9 yn9 VDD VSS lucem_inv
xinvy10 Y10 yn10 VDD VSS lucem_inv
xinvy11 Y11 yn11 VDD VSS lucem_inv
xinvy12 Y12 yn12 VDD VSS lucem_inv
xinvy13 Y13 yn13 VDD VSS lucem_inv
xinvy14 Y14 yn14 VDD VSS lucem_inv
xinvy15 Y15 yn15 VDD VSS lucem_inv
xdrvy0 yn0 DOUT0 VDD VSS lucem_inv_x4
xdrvy1 yn1 DOUT1 VDD VSS lucem_inv_x4
xdrvy2 yn2 DOUT2 VDD VSS lucem_inv_x4
xdrvy3 yn3 DOUT3 VDD VSS lucem_inv_x4
xdrvy4 yn4 DOUT4 VDD VSS lucem_inv_x4
xdrvy5 yn5 DOUT5 VDD VSS lucem_inv_x4
xdrvy6 yn6 DOUT6 VDD VSS lucem_inv_x4
xdrvy7 yn7 DOUT7 VDD VSS lucem_inv_x4
xdrvy8 yn8 DOUT8 VDD VSS lucem_inv_x4
xdrvy9 yn9 DOUT9 VDD VSS lucem_inv_x4
xdrvy10 yn10 DOUT10 VDD VSS lucem_inv_x4
xdrvy11 yn11 DOUT11 VDD VSS lucem_inv_x4
xdrvy12 yn12 DOUT12 VDD VSS lucem_inv_x4
xdrvy13 yn13 DOUT13 VDD VSS lucem_inv_x4
xdrvy14 yn14 DOUT14 VDD VSS lucem_inv_x4
xdrvy15 yn15 DOUT15 VDD VSS lucem_inv_x4

.ends lucem_io
