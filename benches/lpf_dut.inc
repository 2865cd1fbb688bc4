* lpf_dut.inc  lpf_iq under the interface conditions of every block bench
* ==============================================================================
* The deck gives VDD, the code source and the differential source VDI (node di);
* this file adds the trim levels, the balanced inputs at 1.45 V, the 1 pF loads
* and the block.
VT4   t4 0 {vdd*trim_b4}
VT3   t3 0 {vdd*trim_b3}
VT2   t2 0 {vdd*trim_b2}
VT1   t1 0 {vdd*trim_b1}
VT0   t0 0 {vdd*trim_b0}

VCMI  cmi 0 1.45
EPI   inp_i cmi di 0 0.5
ENI   inn_i cmi di 0 -0.5
EPQ   inp_q cmi di 0 0.5
ENQ   inn_q cmi di 0 -0.5

CLPI  outp_i 0 1p
CLNI  outn_i 0 1p
CLPQ  outp_q 0 1p
CLNQ  outn_q 0 1p

XDUT  vdd 0 inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q t4 t3 t2 t1 t0 lpf_iq
