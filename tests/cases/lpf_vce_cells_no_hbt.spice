* lpf_vce_cells_no_hbt.spice  test case: a stage without npn13G2
.subckt stage OUTP OUTN INP INN VDD VSS
XRLP VDD OUTP VSS rppd w=1u l=20u
XRLN VDD OUTN VSS rppd w=1u l=30u
RIN INP INN 10k
.ends stage
