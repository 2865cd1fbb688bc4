* readback_gm_cell_no_vbn.spice  gm_cell whose tail gate is not a port
.subckt gm_cell INP INN OUTP OUTN VSS
XQA1 OUTP INP EP VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
XQB1 OUTN INN EN VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
XREP EP MID VSS rppd w=2u l=60.18u
XREN EN MID VSS rppd w=2u l=60.18u
XMT MID VBN ST VSS sg13_hv_nmos w=25u l=1u ng=5
XRT ST VSS VSS rppd w=1u l=19.35u
.ends gm_cell
