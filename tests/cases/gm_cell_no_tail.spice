* gm_cell_no_tail.spice  test case: a cell without a tail transistor
.subckt gm_cell INP INN OUTP OUTN VBN VSS
XREP EP MID VSS rppd w=2u l=47.85u
XREN EN MID VSS rppd w=2u l=47.85u
.ends gm_cell
