* lpf_vce_cells.spice  test case: two levels of npn13G2 under one stage
.SUBCKT PAIR OUTP OUTN INP INN VSS
XQA OUTP INP EP VSS npn13G2 nx=1 le=0.9u we=0.07u selft=0
XQB OUTN INN EP VSS npn13G2 nx=1 le=0.9u we=0.07u selft=0
RT EP VSS 2k
.ENDS PAIR

.subckt stage OUTP OUTN INP INN VDD VSS
XP1 OUTP OUTN INP INN VSS pair
XRLP VDD OUTP VSS rppd w=1u
+ l=20u
XRLN VDD OUTN VSS rppd w=1u l=30u
XQD DIODE DIODE VSS VSS npn13G2 nx=1 le=0.9u we=0.07u selft=0
RD VDD DIODE 20k
.ends stage
