* a small block in the form of signoff's cells.spice

.subckt gm_cell INP INN OUTP OUTN VBN VSS
XQA1 OUTP INP EP VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
XQB1 OUTN INN EN VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
XREP EP MID VSS rppd w=2u l=60.18u
XREN EN MID VSS rppd w=2u l=60.18u
XMT MID VBN ST VSS sg13_hv_nmos w=25u l=1u ng=5
XRT ST VSS VSS rppd w=1u l=19.35u
.ends gm_cell

.subckt lpf_channel INP INN OUTP OUTN VBN VSS
XINA INP INN A1N A1P VBN VSS gm_cell
XFBA A1P A1N OUTP OUTN VBN VSS gm_cell
XRQA A1P A1N VSS rppd w=2u l=223.5u
.ends lpf_channel

.subckt bias VBN VSS
XMRN VBN VBN SRN VSS sg13_hv_nmos w=25u l=1u ng=5
XRRN SRN VSS VSS rppd w=1u l=19.35u
.ends bias

.subckt lpf_iq VSS INP_I INN_I OUTP_I OUTN_I INP_Q INN_Q OUTP_Q OUTN_Q
XI INP_I INN_I OUTP_I OUTN_I VBN VSS lpf_channel
XQ INP_Q INN_Q OUTP_Q OUTN_Q VBN VSS lpf_channel
XB VBN VSS bias
.ends lpf_iq
