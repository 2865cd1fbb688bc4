* gm_cell_split_tail.spice  test case: one tail at each emitter
* The rejected topology of the design review: each side has its own tail of
* It, so the tails' noise reaches the differential output. Written for the
* tail-share measurement, which must see it.

.subckt gm_cell INP INN OUTP OUTN VBN VSS
XQA1 OUTP INP EP VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA2 OUTP INP EP VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA3 OUTP INP EP VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA4 OUTP INP EP VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB1 OUTN INN EN VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB2 OUTN INN EN VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB3 OUTN INN EN VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB4 OUTN INN EN VSS npn13G2 Nx=1 le=0.9u we=0.07u
XREP EP MID VSS rppd w=2u l=47.85u
XREN EN MID VSS rppd w=2u l=47.85u
XMT EP VBN ST VSS sg13_hv_nmos w=10u l=1u ng=2
XRT ST VSS VSS rppd w=1u l=6u
XMT2 EN VBN ST2 VSS sg13_hv_nmos w=10u l=1u ng=2
XRT2 ST2 VSS VSS rppd w=1u l=6u
.ends gm_cell
