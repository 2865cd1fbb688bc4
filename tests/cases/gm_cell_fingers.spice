* gm_cell_fingers.spice  test case: tail split into fingers, as Magic extracts it
.subckt gm_cell INP INN OUTP OUTN VBN VSS
X0 mid VBN st VSS sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u
X1 VSS st VSS rppd l=12u w=1u b=0
X2 mid en VSS rppd l=47.85u w=2u b=0
X3 ep mid VSS rppd l=47.85u w=2u b=0
X4 st VBN mid VSS sg13_hv_nmos ad=0.95p pd=5.38u
+ as=0.95p ps=5.38u w=5u l=1u
X7 OUTN INN en VSS npn13g2 nx=1
X8 OUTP INP ep VSS npn13g2 nx=1
C0 OUTP OUTN 31f
.ends
