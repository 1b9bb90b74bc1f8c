* LUCEM address decoder and write strobe

.subckt lucem_decoder A0 A1 A2 A3 WE WCLK
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ ADDR0 ADDR1 ADDR2 ADDR3 ADDRN1 ADDRN3 PB0 PB1 PB2 PB3 VDD VSS

* ADDRESS BUFFERS
xinva0 A0 addrn0 VDD VSS lucem_inv
xinva1 A1 ADDRN1 VDD VSS lucem_inv
xinva2 A2 addrn2 VDD VSS lucem_inv
xinva3 A3 ADDRN3 VDD VSS lucem_inv
xbufa0 addrn0 ADDR0 VDD VSS lucem_inv_x4
xbufa1 ADDRN1 ADDR1 VDD VSS lucem_inv_x4
xbufa2 addrn2 ADDR2 VDD VSS lucem_inv_x4
xbufa3 ADDRN3 ADDR3 VDD VSS lucem_inv_x4

* PREDECODER A (A1 A0)
xpa0 ADDRN1 addrn0 pan0 VDD VSS lucem_nand2
xpa1 ADDRN1 ADDR0 pan1 VDD VSS lucem_nand2
xpa2 ADDR1 addrn0 pan2 VDD VSS lucem_nand2
xpa3 ADDR1 ADDR0 pan3 VDD VSS lucem_nand2

* PREDECODER B (A3 A2)
xpb0 ADDRN3 addrn2 pbn0 VDD VSS lucem_nand2
xpb1 ADDRN3 ADDR2 pbn1 VDD VSS lucem_nand2
xpb2 ADDR3 addrn2 pbn2 VDD VSS lucem_nand2
xpb3 ADDR3 ADDR2 pbn3 VDD VSS lucem_nand2
xpbp0 pbn0 PB0 VDD VSS lucem_inv
xpbp1 pbn1 PB1 VDD VSS lucem_inv
xpbp2 pbn2 PB2 VDD VSS lucem_inv
xpbp3 pbn3 PB3 VDD VSS lucem_inv

* WRITE STROBE
* Keep the buffered copies off the names wclk and we, which SPICE would join to the pins
* because it ignores case
xinvclk WCLK wclkn VDD VSS lucem_inv
xbufclk wclkn write_clock VDD VSS lucem_inv
xinvwe WE wen VDD VSS lucem_inv
xbufwe wen write_enable VDD VSS lucem_inv
xstrobe write_clock write_enable strobe_n VDD VSS lucem_nand2
xbufstrobe strobe_n strobe VDD VSS lucem_inv_x4

* WORD GATES
* word 4j+i selects on pan(i) and pbn(j)
xsel0 pan0 pbn0 word0 VDD VSS lucem_nor2
xsel1 pan1 pbn0 word1 VDD VSS lucem_nor2
xsel2 pan2 pbn0 word2 VDD VSS lucem_nor2
xsel3 pan3 pbn0 word3 VDD VSS lucem_nor2
xsel4 pan0 pbn1 word4 VDD VSS lucem_nor2
xsel5 pan1 pbn1 word5 VDD VSS lucem_nor2
xsel6 pan2 pbn1 word6 VDD VSS lucem_nor2
xsel7 pan3 pbn1 word7 VDD VSS lucem_nor2
xsel8 pan0 pbn2 word8 VDD VSS lucem_nor2
xsel9 pan1 pbn2 word9 VDD VSS lucem_nor2
xsel10 pan2 pbn2 word10 VDD VSS lucem_nor2
xsel11 pan3 pbn2 word11 VDD VSS lucem_nor2
xsel12 pan0 pbn3 word12 VDD VSS lucem_nor2
xsel13 pan1 pbn3 word13 VDD VSS lucem_nor2
xsel14 pan2 pbn3 word14 VDD VSS lucem_nor2
xsel15 pan3 pbn3 word15 VDD VSS lucem_nor2

xgate0 word0 strobe WWLB0 VDD VSS lucem_nand2
xgate1 word1 strobe WWLB1 VDD VSS lucem_nand2
xgate2 word2 strobe WWLB2 VDD VSS lucem_nand2
xgate3 word3 strobe WWLB3 VDD VSS lucem_nand2
xgate4 word4 strobe WWLB4 VDD VSS lucem_nand2
xgate5 word5 strobe WWLB5 VDD VSS lucem_nand2
xgate6 word6 strobe WWLB6 VDD VSS lucem_nand2
xgate7 word7 strobe WWLB7 VDD VSS lucem_nand2
xgate8 word8 strobe WWLB8 VDD VSS lucem_nand2
xgate9 word9 strobe WWLB9 VDD VSS lucem_nand2
xgate10 word10 strobe WWLB10 VDD VSS lucem_nand2
xgate11 word11 strobe WWLB11 VDD VSS lucem_nand2
xgate12 word12 strobe WWLB12 VDD VSS lucem_nand2
xgate13 word13 strobe WWLB13 VDD VSS lucem_nand2
xgate14 word14 strobe WWLB14 VDD VSS lucem_nand2
xgate15 word15 strobe WWLB15 VDD VSS lucem_nand2

xwl0 WWLB0 WWL0 VDD VSS lucem_inv_x4
xwl1 WWLB1 WWL1 VDD VSS lucem_inv_x4
xwl2 WWLB2 WWL2 VDD VSS lucem_inv_x4
xwl3 WWLB3 WWL3 VDD VSS lucem_inv_x4
xwl4 WWLB4 WWL4 VDD VSS lucem_inv_x4
xwl5 WWLB5 WWL5 VDD VSS lucem_inv_x4
xwl6 WWLB6 WWL6 VDD VSS lucem_inv_x4
xwl7 WWLB7 WWL7 VDD VSS lucem_inv_x4
xwl8 WWLB8 WWL8 VDD VSS lucem_inv_x4
xwl9 WWLB9 WWL9 VDD VSS lucem_inv_x4
xwl10 WWLB10 WWL10 VDD VSS lucem_inv_x4
xwl11 WWLB11 WWL11 VDD VSS lucem_inv_x4
xwl12 WWLB12 WWL12 VDD VSS lucem_inv_x4
xwl13 WWLB13 WWL13 VDD VSS lucem_inv_x4
xwl14 WWLB14 WWL14 VDD VSS lucem_inv_x4
xwl15 WWLB15 WWL15 VDD VSS lucem_inv_x4

* ESTIMATED WIRE LOADS
* 0.1 fF/um: strobe and address lines run the decoder's height. Each word
* line crosses 16 columns at 19.7 um, of which the drawn column holds 5.75 um
* and the rest, 13.95 um a column, is lumped here
cstrobe strobe VSS 6f
caddr0 ADDR0 VSS 10f
caddr1 ADDR1 VSS 10f
caddr2 ADDR2 VSS 10f
caddr3 ADDR3 VSS 10f
cwl0 WWL0 VSS 22f
cwl1 WWL1 VSS 22f
cwl2 WWL2 VSS 22f
cwl3 WWL3 VSS 22f
cwl4 WWL4 VSS 22f
cwl5 WWL5 VSS 22f
cwl6 WWL6 VSS 22f
cwl7 WWL7 VSS 22f
cwl8 WWL8 VSS 22f
cwl9 WWL9 VSS 22f
cwl10 WWL10 VSS 22f
cwl11 WWL11 VSS 22f
cwl12 WWL12 VSS 22f
cwl13 WWL13 VSS 22f
cwl14 WWL14 VSS 22f
cwl15 WWL15 VSS 22f
cwlb0 WWLB0 VSS 22f
cwlb1 WWLB1 VSS 22f
cwlb2 WWLB2 VSS 22f
cwlb3 WWLB3 VSS 22f
cwlb4 WWLB4 VSS 22f
cwlb5 WWLB5 VSS 22f
cwlb6 WWLB6 VSS 22f
cwlb7 WWLB7 VSS 22f
cwlb8 WWLB8 VSS 22f
cwlb9 WWLB9 VSS 22f
cwlb10 WWLB10 VSS 22f
cwlb11 WWLB11 VSS 22f
cwlb12 WWLB12 VSS 22f
cwlb13 WWLB13 VSS 22f
cwlb14 WWLB14 VSS 22f
cwlb15 WWLB15 VSS 22f

.ends lucem_decoder
