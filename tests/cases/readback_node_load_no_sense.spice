* readback_node_load_no_sense.spice  node_load1 without its sense diode

.subckt node_load1 OUTP OUTN VCM VBC VDD VSS

* load sources
XMLP OUTP G SP VDD sg13_hv_pmos w=81u l=2u ng=8
XMLN OUTN G SN VDD sg13_hv_pmos w=81u l=2u ng=8
XRLP SP VDD VSS rppd w=2u l=86.06u
XRLN SN VDD VSS rppd w=2u l=86.06u

* gate replica
XMR G G SR VDD sg13_hv_pmos w=155.84u l=2u ng=16
XRR SR VDD VSS rppd w=2u l=44.75u

* differential-difference pair
XM1 X OUTP S1 VSS sg13_hv_nmos w=80u l=1u ng=16
XM2 G VCM S1 VSS sg13_hv_nmos w=80u l=1u ng=16
XM3 X OUTN S2 VSS sg13_hv_nmos w=80u l=1u ng=16
XM4 G VCM S2 VSS sg13_hv_nmos w=80u l=1u ng=16

* tails on VBC
XMT1 S1 VBC T1 VSS sg13_hv_nmos w=50u l=1u ng=10
XMT2 S2 VBC T2 VSS sg13_hv_nmos w=50u l=1u ng=10
XRT1 T1 VSS VSS rppd w=2u l=30.86u
XRT2 T2 VSS VSS rppd w=2u l=30.86u

.ends node_load1
