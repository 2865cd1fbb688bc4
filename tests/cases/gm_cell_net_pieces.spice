* gm_cell_net_pieces.spice  test case: tail nets in pieces, as Magic's resistance extraction writes them
.subckt gm_cell INP INN OUTP OUTN VBN VSS
Rw0 VBN VBN__label4xt0 5.1465
Rw5 VSS VSS__label5xt0 32.8189
X0 mid__a_n452_n9826t1 VBN__label4xt0 st__a_n720_n9826t0 VSS__label5xt0 sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u
X1 st__a_n720_n9826t1 VBN__label4xt0 mid__a_n452_n9826t1 VSS__label5xt0 sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u
X3 mid en__emitter2xt0 VSS__label5xt1 rppd l=60.18u w=2u b=0 postsim=1
X4 ep__emitter0xt0 mid__a_n452_n9826t3 VSS__label5xt1 rppd l=60.18u w=2u b=0 postsim=1
X6 VSS__label5xt3 st VSS__label5xt2 rppd l=19.35u w=1u b=0 postsim=1
X8 OUTP INP ep VSS npn13g2 nx=1
X9 OUTN INN en VSS npn13g2 nx=1
.ends
