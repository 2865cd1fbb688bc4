* test case: a bias cell with seven devices in the core
.subckt bias VBN VBI VBC VCM VDD VSS
XQ1 S1 S1 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ81 C8 C8 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ82 C8 C8 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ83 C8 C8 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ84 C8 C8 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ85 C8 C8 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ86 C8 C8 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ87 C8 C8 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRP S1 C8 VSS rppd w=1u l=42.6u
.ends bias
