* lpf_vce_cells_undefined.spice  test case: a stage that calls an undefined subcircuit
.SUBCKT PAIR OUTP OUTN INP INN VSS
XQA OUTP INP EP VSS npn13G2 nx=1 le=0.9u we=0.07u selft=0
XQB OUTN INN EP VSS npn13G2 nx=1 le=0.9u we=0.07u selft=0
RT EP VSS 2k
.ENDS PAIR

.subckt stage OUTP OUTN INP INN VDD VSS
XP1 OUTP OUTN INP INN VSS pair2
XRLP VDD OUTP VSS rppd w=1u
+ l=20u
XRLN VDD OUTN VSS rppd w=1u l=30u
XQD DIODE DIODE VSS VSS npn13G2 nx=1 le=0.9u we=0.07u selft=0
RD VDD DIODE 20k
.ends stage
