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
* VIP and VIN break the node at the load's ports: in common mode for the loop
* gain, antisymmetric for the differential output resistance. IIP and IIN
* inject the loop-gain current, ISP and ISN step the common-mode current.
XNODE np nn cmi vbn b0 b1 b2 b3 b4 0 node_drive
VIP   cp np dc 0 ac 0
VIN   cn nn dc 0 ac 0
IIP   0 np dc 0 ac 0
IIN   0 nn dc 0 ac 0
ISP   np 0 dc 0 pulse(0 {istep} {tstep} 1n 1n 1 2)
ISN   nn 0 dc 0 pulse(0 {istep} {tstep} 1n 1n 1 2)

XDUT  cp cn vcm vbc vdd 0 %DUT%

.nodeset v(np)={vcm} v(nn)={vcm} v(cp)={vcm} v(cn)={vcm} v(xdut.%GATE%)={vdd-1.27}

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
ac dec 40 10k 1g
let tv = -(v(np) + v(nn)) / (v(cp) + v(cn))
let tv_mag = abs(tv)
let tv_ph = cph(tv)
let c_side = imag((i(vip) + i(vin)) / (v(np) + v(nn))) / (2 * pi * frequency)
meas ac c_node find c_side at=1meg
wrdata loop.txt tv_mag tv_ph
alter @vip[acmag] = 0
alter @vin[acmag] = 0

* loop gain, current injected in common mode
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 40 10k 1g
let ti = -(i(vip) + i(vin)) / (2 + i(vip) + i(vin))
let ti_mag = abs(ti)
let ti_ph = cph(ti)
wrdata loop_i.txt ti_mag ti_ph
alter @iip[acmag] = 0
alter @iin[acmag] = 0

* differential output resistance of the load
alter @vip[acmag] = 0.5
alter @vin[acmag] = -0.5
ac lin 1 100 100
let rd = -(v(cp) - v(cn)) / ((i(vip) - i(vin)) / 2)
let rout_diff = real(rd)
echo "rout_diff = $&rout_diff"
alter @vip[acmag] = 0
alter @vin[acmag] = 0

* common-mode current step
tran 1n 2.2u
let vstep = (v(np) + v(nn)) / 2
wrdata step.txt vstep
.endc
.end
