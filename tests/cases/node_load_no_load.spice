* node_load_no_load.spice  node load without its load sources, for a failing probe
.subckt node_load1 OUTP OUTN VCM VBC VDD VSS
XMR G G SR VDD sg13_hv_pmos w=162u l=2u ng=16
XRR SR VDD VSS rppd w=2u l=43.03u
XM1 X OUTP S1 VSS sg13_hv_nmos w=80u l=1u ng=16
XMT1 S1 VBC T1 VSS sg13_hv_nmos w=50u l=1u ng=10
XRT1 T1 VSS VSS rppd w=2u l=29.67u
.ends node_load1
