# cap_array Datasheet

## 1 Description

The four arrays `cap_array_a1`, `cap_array_a2`, `cap_array_b1` and
`cap_array_b2` are the integrating capacitors of nodes A1, A2, B1 and B2.
Each array is built from one cap_cmim unit size, C_u = 2·LSB, where the LSB
is `lsb_scale` times the node's array value in `design/lpf.json`. The fixed
part holds 8 floating units between the outputs and 29 units from each
output to VSS. Five binary trim units follow. Bit k is 2^k units on each
side, each from its output to an inner node that an sg13_hv_nmos switch
pulls to VSS when the bit is high.

This section is a draft. The common-mode capacitance in section 3 is from
the schematic bench and is final for the schematic view.

## 2 Ports

| Port | Direction | Function |
|---|---|---|
| OUTP, OUTN | inout | integrator node, at the output common mode (1.45 V) |
| B0 to B4 | input | trim bits, B4 the MSB, high at VDD (CMOS levels at 2.5 V) |
| VSS | ground | switch sources, grounded units, dummies, guard ring |

## 3 Common-mode capacitance

The common-mode capacitance per side, from each output to VSS with both
outputs driven together, is listed below in pF for the schematic view at
codes 0, 16 and 31. It rises about 2.06 times from code 0 to code 31.

| Array | tt, 0 | tt, 16 | tt, 31 | ss, 0 | ss, 16 | ss, 31 | ff, 0 | ff, 16 | ff, 31 |
|---|---|---|---|---|---|---|---|---|---|
| cap_array_a1 | 2.618 | 4.053 | 5.396 | 2.876 | 4.453 | 5.930 | 2.360 | 3.652 | 4.863 |
| cap_array_a2 | 11.81 | 18.29 | 24.36 | 12.99 | 20.12 | 26.79 | 10.64 | 16.47 | 21.94 |
| cap_array_b1 | 4.796 | 7.427 | 9.891 | 5.271 | 8.163 | 10.87 | 4.321 | 6.691 | 8.910 |
| cap_array_b2 | 6.225 | 9.639 | 12.84 | 6.842 | 10.60 | 14.11 | 5.608 | 8.683 | 11.56 |

The figures were made by `coast-sizer bench cap_array_NAME --jobs 1` on
`cells/cap_array_NAME.spice`.
