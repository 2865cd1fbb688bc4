* node_load_loop.sp  node load in its integrator node at one trim code
* ==============================================================================
* The runner adds the corner's models, .temp, vdd, the node load, the
* subcircuit node_drive (drivers, damping and capacitor array of the node) and
* the parameters below, and names the cell and its probed devices in place of
* the %NAME% tokens.
*   itail, tail_w, tail_l, tail_ng, tail_rs_w, tail_rs_l   CMFB tail replica
*   it, drv_w, drv_l, drv_ng, drv_rs_w, drv_rs_l           driver tail replica
*   vcm, vcmi, b0 to b4, istep, tstep                      levels and code

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
VDD   vdd 0 {vdd}
VCM   vcm 0 {vcm}
VCMI  cmi 0 {vcmi}

ICMFB vdd vbc {itail}
XMC   vbc vbc sc 0 sg13_hv_nmos w={tail_w} l={tail_l} ng={tail_ng}
XRC   sc 0 0 rppd w={tail_rs_w} l={tail_rs_l}

IDRV  vdd vbn {2*it}
XMD   vbn vbn sd 0 sg13_hv_nmos w={drv_w} l={drv_l} ng={drv_ng}
XRD   sd 0 0 rppd w={drv_rs_w} l={drv_rs_l}

* ------------------------------------------------------------------------------
* Trim code
* ------------------------------------------------------------------------------
VB0   b0 0 {b0*vdd}
VB1   b1 0 {b1*vdd}
VB2   b2 0 {b2*vdd}
VB3   b3 0 {b3*vdd}
VB4   b4 0 {b4*vdd}

* ------------------------------------------------------------------------------
* Node on np/nn, load on cp/cn
* ------------------------------------------------------------------------------
* The drivers' inputs are tied, so only the damping resistor of node 1 sets
* the node's differential DC, and at node 2 a nanoampere of imbalance in an
* extracted cell would move it by 0.1 V. RDC holds it near zero, as the
* filter's loop does. It carries no common-mode current, and the load's own
* resistance is measured at its ports.
*
* VIP and VIN break the node at the load's ports and inject the loop-gain
* voltage in common mode; ISP and ISN step the common-mode current.
XNODE np nn cmi vbn b0 b1 b2 b3 b4 0 node_drive
RDC   np nn 1meg
VIP   cp np dc 0 ac 0
VIN   cn nn dc 0 ac 0
ISP   np 0 dc 0 pulse(0 {istep} {tstep} 1n 1n 1 2)
ISN   nn 0 dc 0 pulse(0 {istep} {tstep} 1n 1n 1 2)

XDUT  cp cn vcm vbc vdd 0 %DUT%

* The operating point starts from the levels of a balanced node. With the
* default gmin of ngspice, dynamic gmin stepping fails on some extracted runs and
* ngspice falls back to true gmin stepping, which the runner counts as a
* failure. The dummy HBTs of the drivers and the inner nodes of the switched-off
* trim units still left the extracted node_load1 singular at ff with the
* schematic arrays, so every node also gets 1 TOhm to ground (rshunt). It
* moves the differential Rout of node_load1 at tt by 0.007 %. The replica
* gates start from the fitted models' VGS, without which the sized
* node_load1 fell back to gmin stepping at ff.
.nodeset v(np)={vcm} v(nn)={vcm} v(cp)={vcm} v(cn)={vcm} v(xdut.%GATE%)={vdd-1.27}
.nodeset v(vbc)={vbc_set} v(vbn)={vbn_set}
.options gmin=1e-13 rshunt=1e12

.control
set units=degrees
set wr_singlescale
set wr_vecnames
option numdgt=10

* operating point
op
let vout_cm = (v(np) + v(nn)) / 2
let vsd_p = v(xdut.%SRC_P%) - v(cp)
let vsd_n = v(xdut.%SRC_N%) - v(cn)
let vdsat_p = abs(%LOAD_P%[vdss])
let vdsat_n = abs(%LOAD_N%[vdss])
let gm_pair = %PAIR%[gm] * %PAIR_COUNT%
let i_load = abs(%LOAD_P%[ids]) * %LOAD_COUNT%
let i_rep = abs(%REPLICA%[ids]) * %REPLICA_COUNT%
let gm_rep = %REPLICA%[gm] * %REPLICA_COUNT%
let cg_load = %LOAD_P%[cgg] * %LOAD_COUNT%
let cg_rep = %REPLICA%[cgg] * %REPLICA_COUNT%
echo "vout_cm = $&vout_cm"
echo "vsd_p = $&vsd_p"
echo "vsd_n = $&vsd_n"
echo "vdsat_p = $&vdsat_p"
echo "vdsat_n = $&vdsat_n"
echo "gm_pair = $&gm_pair"
echo "i_load = $&i_load"
echo "i_rep = $&i_rep"
echo "gm_rep = $&gm_rep"
echo "cg_load = $&cg_load"
echo "cg_rep = $&cg_rep"

* loop gain, voltage injected in common mode
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10k 1g
let tv = -(v(np) + v(nn)) / (v(cp) + v(cn))
let tv_mag = abs(tv)
let tv_ph = cph(tv)
let c_side = imag((i(vip) + i(vin)) / (v(np) + v(nn))) / (2 * pi * frequency)
meas ac c_node find c_side at=1meg
wrdata loop.txt tv_mag tv_ph
alter @vip[acmag] = 0
alter @vin[acmag] = 0

* common-mode current step
tran 4n 1.4u
let vstep = (v(np) + v(nn)) / 2
wrdata step.txt vstep
.endc
.end
